v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative-lobe former: out is high from the fall of a to the rise of b} 0 -420 0 0 0.3 0.3 {}
T {Load: one NMOS branch of the combiner (5 fingers, 6.5 um of 0.28 um gate) and 5 fF of wire} 0 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -290 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 40 -210 0 0 {name=p4 lab=b}
C {devices/opin.sym} 40 -170 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=M3
W=24
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=stack}
T {24/0.15: held on through the window, equal to M4 for a symmetric stack} 360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M4
W=24
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l6 lab=stack}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l8 lab=out}
T {24/0.15: opening input next to the output. The pair must still swing the gate near vdd at ss, or the N lobes fall behind} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M1
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l12 lab=vss}
T {0.8/0.15: only holds out low before the window, kept small so it barely fights the opening} 360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 20 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 20 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 50 0 1 {name=l16 lab=vss}
T {2/0.15: closing edge. An NMOS closes an NMOS lobe, so its tail tracks the branch over corners} 360 10 0 0 0.2 0.2 {}
