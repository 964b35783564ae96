Core alone

* trim code, replaced by benches/core.tcl with the code of the corner
.param code=5

* supply, firing on, trim code
vdd vdd 0 {vdd}
vfire fire_n 0 0
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* sq as the squarer drives it, 80 ps edges through 100 ohm, falling every 10 ns from 7.5 ns
vsq sq_source 0 pulse({vdd} 0 7.5n 80p 80p 4.92n 10n)
rsq sq_source sq 100

xcore vdd 0 sq fire_n trim2 trim1 trim0 out pulse_core

* antenna port
rload out 0 50
cpad out 0 250f

* Measure the taps of the third firing edge, at 27.5 ns, and stop before the next.
.save v(out) v(xcore.sw1) v(xcore.sw2) v(xcore.sw3) v(xcore.sw4) v(xcore.sw5)
.tran 1p 31n

.meas tran cross_sw1 when v(xcore.sw1)={vdd/2} rise=1 from=27.4n
.meas tran cross_sw2 when v(xcore.sw2)={vdd/2} fall=1 from=27.4n
.meas tran cross_sw3 when v(xcore.sw3)={vdd/2} rise=1 from=27.4n
.meas tran cross_sw4 when v(xcore.sw4)={vdd/2} fall=1 from=27.4n
.meas tran cross_sw5 when v(xcore.sw5)={vdd/2} rise=1 from=27.4n
.meas tran step1_ps param='(cross_sw2-cross_sw1)*1e12'
.meas tran step2_ps param='(cross_sw3-cross_sw2)*1e12'
.meas tran step3_ps param='(cross_sw4-cross_sw3)*1e12'
.meas tran step4_ps param='(cross_sw5-cross_sw4)*1e12'
.meas tran mean_step_ps param='(cross_sw5-cross_sw1)*0.25e12'
.meas tran step_spread_pct param='max(max(abs(cross_sw2-cross_sw1-mean_step_ps*1e-12),abs(cross_sw3-cross_sw2-mean_step_ps*1e-12)),max(abs(cross_sw4-cross_sw3-mean_step_ps*1e-12),abs(cross_sw5-cross_sw4-mean_step_ps*1e-12)))/(mean_step_ps*1e-12)*100'
.meas tran out_max max v(out) from=27.5n to=31n
.meas tran out_min min v(out) from=27.5n to=31n
.meas tran vpp_mv param='(out_max-out_min)*1e3'

.end
