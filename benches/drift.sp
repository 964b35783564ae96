Delay line drift

* trim code, set per run with --at code=N
.param code=5

* supply, firing on, trim code
vdd vdd 0 {vdd}
vfire fire_n 0 0
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* sq as the squarer drives it, falling every 10 ns from 7.5 ns
vsq sq_source 0 pulse({vdd} 0 7.5n 80p 80p 4.92n 10n)
rsq sq_source sq 100

xcore vdd 0 sq fire_n trim2 trim1 trim0 out pulse_core

* antenna port
rload out 0 50
cpad out 0 250f

* Copy the reference resistor across the same voltage to read its current
* The resistor sits inside the drawn core, so a replica of the same model and length
* carries the same current without a meter in the core.
bvbn vbn_copy 0 v=v(xcore.xdelay.vbn)
vref_meter vdd ref_top 0
xr1 ref_top ref_mid 0 sky130_fd_pr__res_high_po_0p69 l=6.35
xr2 ref_mid vbn_copy 0 sky130_fd_pr__res_high_po_0p69 l=6.35

* Read the third firing edge, at 27.5 ns
.save v(xcore.sw1) v(xcore.sw5) v(xcore.x2a) v(xcore.xdelay.t1) v(xcore.xdelay.t2) i(vref_meter)
.tran 2p 29n

* mean step over the four taps
.meas tran cross_sw1 when v(xcore.sw1)={vdd/2} rise=1 from=27.4n
.meas tran cross_sw5 when v(xcore.sw5)={vdd/2} rise=1 from=27.4n
.meas tran mean_step_ps param='(cross_sw5-cross_sw1)*0.25e12'

* second cell: switch-on delay, then the ramp of x down to where t crosses mid-rail
.meas tran t1_cross when v(xcore.xdelay.t1)={vdd/2} rise=1 from=27.4n
.meas tran t2_cross when v(xcore.xdelay.t2)={vdd/2} rise=1 from=27.4n
.meas tran x_start when v(xcore.x2a)={vdd-0.05} fall=1 from=27.4n
.meas tran cell_ps param='(t2_cross-t1_cross)*1e12'
.meas tran x_trip find v(xcore.x2a) when v(xcore.xdelay.t2)={vdd/2} rise=1 from=27.4n
.meas tran swing_mv param='(vdd-x_trip)*1e3'
.meas tran ramp_ps param='(t2_cross-x_start)*1e12'
.meas tran fixed_ps param='cell_ps-ramp_ps'

* reference current before the edge
.meas tran ref_avg avg i(vref_meter) from=25n to=27n
.meas tran ref_ua param='ref_avg*1e6'

.end
