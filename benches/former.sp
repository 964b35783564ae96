* Pulse-former pair bench

* supplies and the branch drains held at mid-rail
vdd vdd 0 {vdd}
vdrain_p drain_p 0 {vdd/2}
vdrain_n drain_n 0 {vdd/2}

* three phases one step apart, through inverters sized like a delay tap
va a_src 0 pulse({vdd} 0 1n 60p 60p 3n 10n)
vb b_src 0 pulse(0 {vdd} 1.1n 60p 60p 3n 10n)
vc c_src 0 pulse({vdd} 0 1.2n 60p 60p 3n 10n)
xia a_src tap1 vdd tap_driver
xib b_src tap2 vdd tap_driver
xic c_src tap3 vdd tap_driver

.subckt tap_driver in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the pair: a positive window from tap 1 to tap 2, a negative one from tap 2 to tap 3
xpos vdd 0 tap1 tap2 gate_p former_nand
xneg vdd 0 tap2 tap3 gate_n former_nor
cwire_p gate_p 0 5f
cwire_n gate_n 0 5f

* each former loaded by its branch: five unit fingers, drains at mid-rail
xbp1 drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbp2 drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbp3 drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbp4 drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbp5 drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbn1 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xbn2 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xbn3 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xbn4 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xbn5 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.control
set num_threads=1
save v(vdd) v(gate_p) v(gate_n) v(tap1) v(tap2) v(tap3) i(vdrain_p) i(vdrain_n)
tran 0.5p 1.7n 0.8n

* lobe currents into the drain node, positive out of the PMOS and into the NMOS
let lobe_p = i(vdrain_p)
let lobe_n = -i(vdrain_n)
meas tran peak_p max lobe_p
meas tran peak_n max lobe_n
let norm_p = lobe_p/peak_p
let norm_n = lobe_n/peak_n

* edge sigma from the 10% and 90% points of a Gaussian step (2.563 sigma apart)
meas tran p_r10 when norm_p=0.1 rise=1
meas tran p_r90 when norm_p=0.9 rise=1
meas tran p_f90 when norm_p=0.9 fall=1
meas tran p_f10 when norm_p=0.1 fall=1
meas tran p_r50 when norm_p=0.5 rise=1
meas tran p_f50 when norm_p=0.5 fall=1
meas tran n_r10 when norm_n=0.1 rise=1
meas tran n_r90 when norm_n=0.9 rise=1
meas tran n_f90 when norm_n=0.9 fall=1
meas tran n_f10 when norm_n=0.1 fall=1
meas tran n_r50 when norm_n=0.5 rise=1
meas tran n_f50 when norm_n=0.5 fall=1
meas tran charge_p integ lobe_p from=0.8n to=1.7n
meas tran charge_n integ lobe_n from=0.8n to=1.7n

* window timing against the taps
let half = v(vdd)[0]/2
meas tran tap1_rise when v(tap1)=$&half rise=1
meas tran tap2_fall when v(tap2)=$&half fall=1
meas tran tap3_rise when v(tap3)=$&half rise=1

let peak_p_ma = peak_p*1e3
let peak_n_ma = peak_n*1e3
let sigma_rise_p_ps = (p_r90 - p_r10)/2.563*1e12
let sigma_fall_p_ps = (p_f10 - p_f90)/2.563*1e12
let sigma_rise_n_ps = (n_r90 - n_r10)/2.563*1e12
let sigma_fall_n_ps = (n_f10 - n_f90)/2.563*1e12
let width_p_ps = (p_f50 - p_r50)*1e12
let width_n_ps = (n_f50 - n_r50)*1e12
let window_p_ps = (tap2_fall - tap1_rise)*1e12
let window_n_ps = (tap3_rise - tap2_fall)*1e12
let charge_p_fc = charge_p*1e15
let charge_n_fc = charge_n*1e15
let balance_pct = 200*(charge_p - charge_n)/(charge_p + charge_n)
print peak_p_ma peak_n_ma sigma_rise_p_ps sigma_fall_p_ps sigma_rise_n_ps sigma_fall_n_ps
print width_p_ps width_n_ps window_p_ps window_n_ps charge_p_fc charge_n_fc balance_pct
.endc
.end
