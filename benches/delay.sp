Delay line steps

.include $ROOT/benches/generator.spice
.include $ROOT/spice/wire_loads.spice

* trim code, set per run with --at code=N; the default is the typical code of trim/codes.csv
.param code=5

* supply, firing on, trim code
vdd vdd 0 {vdd}
vfire fire_n 0 0
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* 100 MHz clock from a 50 ohm source
* Start at the positive peak so that sq sits at a rail when the run begins.
vclk source 0 sin(0 0.3 100meg 0 0 90)
rsource source clk_in 50

xtop vdd 0 clk_in out fire_n trim2 trim1 trim0 generator

* antenna port
rload out 0 50
cpad out 0 250f

* Measure the taps after the third rising clock edge, at 27.5 ns. The run stops
* 5.5 ns later, which holds the slowest corner at code 0 and ends before the
* falling edge's wave reaches the taps.
.save v(clk_in) v(xtop.xcore.sw1) v(xtop.xcore.sw2) v(xtop.xcore.sw3) v(xtop.xcore.sw4) v(xtop.xcore.sw5)
.tran 1p 33n

.meas tran edge when v(clk_in)=0 rise=3
.meas tran cross_sw1 when v(xtop.xcore.sw1)={vdd/2} rise=1 from=27.4n
.meas tran cross_sw2 when v(xtop.xcore.sw2)={vdd/2} fall=1 from=27.4n
.meas tran cross_sw3 when v(xtop.xcore.sw3)={vdd/2} rise=1 from=27.4n
.meas tran cross_sw4 when v(xtop.xcore.sw4)={vdd/2} fall=1 from=27.4n
.meas tran cross_sw5 when v(xtop.xcore.sw5)={vdd/2} rise=1 from=27.4n

.meas tran latency_ns param='(cross_sw1-edge)*1e9'
.meas tran step1_ps param='(cross_sw2-cross_sw1)*1e12'
.meas tran step2_ps param='(cross_sw3-cross_sw2)*1e12'
.meas tran step3_ps param='(cross_sw4-cross_sw3)*1e12'
.meas tran step4_ps param='(cross_sw5-cross_sw4)*1e12'
.meas tran step_ps param='step2_ps'
.meas tran mean_step_ps param='(cross_sw5-cross_sw1)*0.25e12'

.end
