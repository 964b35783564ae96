* Betuwa pulse generator

.subckt betuwa vdd vss clk_in out tx_en trim_in2 trim_in1 trim_in0 rst_n
xsq vdd vss clk_in sq clk_sq squarer
xcontrol vdd vss clk_sq rst_n tx_en trim_in2 trim_in1 trim_in0 fire_n trim2 trim1 trim0 tx_control
xcore vdd vss sq fire_n trim2 trim1 trim0 out pulse_core
.ends betuwa
