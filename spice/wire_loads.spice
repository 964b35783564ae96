* Betuwa estimated wire loads outside the core

* Included by every bench that instantiates betuwa or the static generator as xtop.

* squared clock into the core
cw_sq xtop.sq 0 5f

* squared clock to the control logic
cw_clk_sq xtop.clk_sq 0 5f
