* Betuwa pulse generator

* fire_n and the trim code come straight from the pins until the control logic exists
.subckt betuwa vdd vss clk_in out fire_n trim2 trim1 trim0
xsq vdd vss clk_in sq clk_sq squarer
xcore vdd vss sq fire_n trim2 trim1 trim0 out pulse_core
.ends betuwa
