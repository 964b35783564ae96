* Betuwa estimated wire loads inside the core

* Only pulse_core_schematic carries these. The drawn core has its own wiring,
* so no bench on the extracted core includes this file.

* delay taps, the length of the cell row and down to the buffers, then on into the formers
cw_t0 xtop.xcore.xdelay.t0 0 9f
cw_t1 xtop.xcore.xdelay.t1 0 9f
cw_t2 xtop.xcore.xdelay.t2 0 9f
cw_t3 xtop.xcore.xdelay.t3 0 9f
cw_t4 xtop.xcore.xdelay.t4 0 9f
cw_sw1 xtop.xcore.sw1 0 6f
cw_sw2 xtop.xcore.sw2 0 6f
cw_sw3 xtop.xcore.sw3 0 6f
cw_sw4 xtop.xcore.sw4 0 6f
cw_sw5 xtop.xcore.sw5 0 6f

* starved nodes, local to each half cell
cw_x1a xtop.xcore.xdelay.x1a 0 1.2f
cw_x1b xtop.xcore.xdelay.x1b 0 1.2f
cw_x2a xtop.xcore.xdelay.x2a 0 1.2f
cw_x2b xtop.xcore.xdelay.x2b 0 1.2f
cw_x3a xtop.xcore.xdelay.x3a 0 1.2f
cw_x3b xtop.xcore.xdelay.x3b 0 1.2f
cw_x4a xtop.xcore.xdelay.x4a 0 1.2f
cw_x4b xtop.xcore.xdelay.x4b 0 1.2f
cw_m1a xtop.xcore.xdelay.m1a 0 1.1f
cw_m1b xtop.xcore.xdelay.m1b 0 1.1f
cw_m2a xtop.xcore.xdelay.m2a 0 1.1f
cw_m2b xtop.xcore.xdelay.m2b 0 1.1f
cw_m3a xtop.xcore.xdelay.m3a 0 1.1f
cw_m3b xtop.xcore.xdelay.m3b 0 1.1f
cw_m4a xtop.xcore.xdelay.m4a 0 1.1f
cw_m4b xtop.xcore.xdelay.m4b 0 1.1f

* former outputs to the branch gates, equal in length
cw_p1 xtop.xcore.p1 0 14f
cw_n2 xtop.xcore.n2 0 14f
cw_p3 xtop.xcore.p3 0 14f
cw_n4 xtop.xcore.n4 0 14f

* joined branch drains
cw_drain xtop.xcore.xcomb.drain 0 20f
