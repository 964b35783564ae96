Squarer loop gain

* The loop is opened at the self-biased inverter without a break in the squarer.
* A 1 F capacitor from an AC source holds one node at a time: xsq.in in the first
* run gives the forward gain to xsq.out1, and xsq.out1 in the second gives the return
* to xsq.in, each with every load in place, and the loop gain is minus their product.
* The capacitors are open at DC, so the self-biased operating point is kept. The
* figure is small-signal at the quiescent point with the sine at rest, so it neglects
* the large-signal operation of a running clock and any mismatch, and because each
* half is taken with the other node held, the margin can differ by a few degrees from
* a single-point injection (the closed-loop poles are the same).

* supply and clock source
vdd vdd 0 {vdd}
vclk source 0 dc 0 sin(0 0.3 100meg)
rsource source clk_in 50

* squarer with the enable gate and wire on sq
xsq vdd 0 clk_in sq clk_sq squarer
cload sq 0 10f

* node holders, one connected per run
vhold_in drive_in 0 dc 0 ac 1
chold_in drive_in xsq.in 1
vhold_out drive_out 0 dc 0 ac 1
chold_out drive_out xsq.out1 1e-18

.control
save v(xsq.in) v(xsq.out1)

* forward gain with the gate node held
ac dec 50 1k 10g
let forward = v(xsq.out1)

* return with the first-stage output held
alter chold_in = 1e-18
alter chold_out = 1
ac dec 50 1k 10g
let feedback = v(xsq.in)

* loop gain and margin
let loop = -ac1.forward*feedback
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac unity_phase_deg find loop_deg at=unity_gain_hz
let unity_gain_mhz = unity_gain_hz/1e6
let phase_margin_deg = 180 + unity_phase_deg
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
