* Betuwa estimated wire loads

* Included by every bench that instantiates betuwa as xtop. The drawn core
* carries its own wiring, so these loads are dropped once it is extracted.

* squared clock into the core
cw_sq xtop.sq 0 5f

* delay taps
cw_sw1 xtop.xcore.sw1 0 5f
cw_sw2 xtop.xcore.sw2 0 5f
cw_sw3 xtop.xcore.sw3 0 5f
cw_sw4 xtop.xcore.sw4 0 5f
cw_sw5 xtop.xcore.sw5 0 5f

* former outputs to the branch gates
cw_p1 xtop.xcore.p1 0 5f
cw_n2 xtop.xcore.n2 0 5f
cw_p3 xtop.xcore.p3 0 5f
cw_n4 xtop.xcore.n4 0 5f

* joined branch drains
cw_drain xtop.xcore.xcomb.drain 0 20f
