* Betuwa pulse core

.subckt pulse_core vdd vss sq fire_n trim2 trim1 trim0 out

* five phases, one trim-set step apart
xdelay vdd vss sq fire_n trim2 trim1 trim0 sw1 sw2 sw3 sw4 sw5 delay_line

* lobe windows, one step wide
xf1 vdd vss sw1 sw2 p1 former_nand
xf2 vdd vss sw2 sw3 n2 former_nor
xf3 vdd vss sw3 sw4 p3 former_nand
xf4 vdd vss sw4 sw5 n4 former_nor

* weighted sum into the pad
xcomb vdd vss p1 n2 p3 n4 out combiner

.ends pulse_core
