v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sine-to-square buffer: AC-coupled self-biased inverter, then two inverters} 0 -520 0 0 0.3 0.3 {}
T {sq and clk_sq are clk_in inverted. sq drives the enable NAND of the delay line (about 10 fF with its wire)} 0 -490 0 0 0.25 0.25 {}
T {With clk_in stopped, every stage rests at mid-rail and the squarer draws about 150 uA} 0 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=clk_in}
C {devices/opin.sym} 40 -330 0 0 {name=p4 lab=sq}
C {devices/opin.sym} 40 -300 0 0 {name=p5 lab=clk_sq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -380 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l1 lab=clk_in}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l2 lab=in}
T {22 x 22 um, about 1 pF: input high-pass near 14 MHz with R1, and only 2% of the sine lost to the gate load} 360 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -260 0 0 {name=R1
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -290 0 1 {name=l3 lab=out1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l4 lab=in}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l5 lab=vss}
T {0.35 x 107 um, about 107 kohm: holds in at the trip point, and with C1 settles the input within about 15 periods} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l9 lab=out1}
T {2/0.15: a long pfet has a 0.96 V threshold and cannot pull the trip point to mid-rail, so this one stays short} 360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=out1}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l13 lab=vss}
T {2/1: long channel holds the crowbar current to 22 uA at the trip point} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M4
W=2.8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 80 0 0 {name=l14 lab=out1}
C {devices/lab_pin.sym} 320 50 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 80 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 320 110 0 1 {name=l17 lab=out2}
T {2.8/0.15: P/N ratio puts the trip point at mid-rail} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 180 0 0 {name=l18 lab=out1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l19 lab=out2}
C {devices/lab_pin.sym} 320 180 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 210 0 1 {name=l21 lab=vss}
T {1/0.15: smallest that keeps the sq edges under 100 ps through the slow out1 ramp} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M6
W=4.2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=out2}
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l25 lab=sq}
T {4.2/0.15: sq rise under 100 ps into 10 fF at ss_1v70_m20c} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=out2}
C {devices/lab_pin.sym} 320 370 0 1 {name=l27 lab=sq}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 320 430 0 1 {name=l29 lab=vss}
T {1.5/0.15: sq fall, same ratio as the stage before} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M8
W=4.2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 lab=out2}
C {devices/lab_pin.sym} 320 490 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 320 550 0 1 {name=l33 lab=clk_sq}
T {4.2/0.15: copy of M6, so the control clock wire never loads sq} 360 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=M7
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 620 0 0 {name=l34 lab=out2}
C {devices/lab_pin.sym} 320 590 0 1 {name=l35 lab=clk_sq}
C {devices/lab_pin.sym} 320 620 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 320 650 0 1 {name=l37 lab=vss}
T {1.5/0.15: copy of M5} 360 610 0 0 0.2 0.2 {}
