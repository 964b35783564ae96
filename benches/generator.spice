* Squarer and core with static control pins

* Corner, mismatch and block benches drive fire_n and the trim code from the
* pins, in place of tx_control, which only the typical runs include.
.subckt generator vdd vss clk_in out fire_n trim2 trim1 trim0
xsq vdd vss clk_in sq clk_sq squarer
xcore vdd vss sq fire_n trim2 trim1 trim0 out pulse_core
.ends generator
