Delay line steps

.include $ROOT/spice/betuwa.spice
.include $ROOT/spice/wire_loads.spice

* supply, enable and trim code 3
vdd vdd 0 {vdd}
vfire fire_en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* 100 MHz clock from a 50 ohm source
* Start at the positive peak so that sq sits at a rail when the run begins.
vclk source 0 sin(0 0.3 100meg 0 0 90)
rsource source clk_in 50

xtop vdd 0 clk_in out fire_en trim2 trim1 trim0 betuwa

* antenna port
rload out 0 50
cpad out 0 250f

* measure the third rising clock edge, at 27.5 ns
.save v(xtop.xcore.sw1) v(xtop.xcore.sw2) v(xtop.xcore.sw3) v(xtop.xcore.sw4) v(xtop.xcore.sw5)
.tran 1p 29.5n

.meas tran cross_sw1 when v(xtop.xcore.sw1)={vdd/2} rise=1 from=25n
.meas tran cross_sw2 when v(xtop.xcore.sw2)={vdd/2} fall=1 from=25n
.meas tran cross_sw3 when v(xtop.xcore.sw3)={vdd/2} rise=1 from=25n
.meas tran cross_sw4 when v(xtop.xcore.sw4)={vdd/2} fall=1 from=25n
.meas tran cross_sw5 when v(xtop.xcore.sw5)={vdd/2} rise=1 from=25n

.meas tran step1_ps param='(cross_sw2-cross_sw1)*1e12'
.meas tran step2_ps param='(cross_sw3-cross_sw2)*1e12'
.meas tran step3_ps param='(cross_sw4-cross_sw3)*1e12'
.meas tran step4_ps param='(cross_sw5-cross_sw4)*1e12'
.meas tran step_ps param='step2_ps'

.end
