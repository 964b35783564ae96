v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Combiner: four weighted branches into the joined drains, mid-rail bias and DC block to the pad} 0 -700 0 0 0.3 0.3 {}
T {Every branch has five unit fingers, so formers of one polarity see one gate load. Weight = fingers on drain.} 0 -670 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=n2}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=p3}
C {devices/ipin.sym} 40 -450 0 0 {name=p6 lab=n4}
C {devices/opin.sym} 40 -420 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MP1A
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l1 lab=p1}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l2 lab=drain}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -560 0 0 {name=MP1B
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l6 lab=drain}
C {devices/lab_pin.sym} 440 -590 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 -560 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 -560 0 0 {name=MP1C
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 -590 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -560 0 0 {name=MP1D
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 680 -530 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 680 -590 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 680 -560 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -560 0 0 {name=MP1E
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l20 lab=vdd}
T {MP1A-B on drain, MP1C-E dummies (drain on vdd): outer weight 2/5 puts the 1 GHz null of the four-tap sum near its minimum} 300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MP3A
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l21 lab=p3}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l22 lab=drain}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 0 {name=MP3B
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l25 lab=p3}
C {devices/lab_pin.sym} 440 -390 0 1 {name=l26 lab=drain}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 -420 0 0 {name=MP3C
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l29 lab=p3}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l30 lab=drain}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -420 0 0 {name=MP3D
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -420 0 0 {name=l33 lab=p3}
C {devices/lab_pin.sym} 680 -390 0 1 {name=l34 lab=drain}
C {devices/lab_pin.sym} 680 -450 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 680 -420 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -420 0 0 {name=MP3E
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -420 0 0 {name=l37 lab=p3}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l38 lab=drain}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l40 lab=vdd}
T {3.5/0.15 unit: sets P against N lobe charge on the drawn core (-2.8% net at tt). 8 mV threshold sigma, outer branch about 0.9% charge sigma} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MN2A
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l42 lab=drain}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=MN2B
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l45 lab=n2}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l46 lab=drain}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -240 0 0 {name=MN2C
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 560 -270 0 1 {name=l50 lab=drain}
C {devices/lab_pin.sym} 560 -210 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -240 0 0 {name=MN2D
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l53 lab=n2}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l54 lab=drain}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -240 0 0 {name=MN2E
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l57 lab=n2}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l58 lab=drain}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l60 lab=vss}
T {1.3/0.28 unit: long for matching. 9 mV threshold sigma per finger keeps the outer branch at 1.4% charge sigma (1.7% at ss)} 300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN4A
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l61 lab=n4}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l62 lab=drain}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN4B
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l65 lab=n4}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l66 lab=drain}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 0 {name=MN4C
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l69 lab=n4}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -100 0 0 {name=MN4D
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l73 lab=n4}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MN4E
W=1.3
L=0.28
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l77 lab=n4}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l80 lab=vss}
T {MN4A-B on drain, MN4C-E dummies (drain on vss): outer weight 2/5} 300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -500 0 0 {name=R1
L=18.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l82 lab=drain}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -380 0 0 {name=R2
L=18.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l84 lab=drain}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l86 lab=vss}
T {R1, R2: 20 kohm each, so the drains idle at mid-rail and the block settles in 10 ns with the 1 pF} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -220 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l87 lab=drain}
C {devices/lab_pin.sym} 1000 -190 0 1 {name=l88 lab=out}
T {C1: 23 x 23 um, about 1.07 pF. Top plate (c0) on drain, bottom plate on the pad to keep its parasitic off drain} 1040 -230 0 0 0.2 0.2 {}
