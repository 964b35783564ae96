v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: enable gate, four current-starved cells and buffered taps} 0 -1300 0 0 0.3 0.3 {}
T {The starved chain c1..c5 carries light loads so that the trim current sets each step. Each tap is buffered by two} 0 -1270 0 0 0.25 0.25 {}
T {inverters of one size into its formers, so the buffer delay is common to all taps and the formers see sharp edges.} 0 -1245 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -1180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1120 0 0 {name=p3 lab=sq}
C {devices/ipin.sym} 40 -1090 0 0 {name=p4 lab=fire_en}
C {devices/ipin.sym} 40 -1060 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} 40 -1030 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} 40 -1000 0 0 {name=p7 lab=trim0}
C {devices/opin.sym} 40 -970 0 0 {name=p8 lab=sw1}
C {devices/opin.sym} 40 -940 0 0 {name=p9 lab=sw2}
C {devices/opin.sym} 40 -910 0 0 {name=p10 lab=sw3}
C {devices/opin.sym} 40 -880 0 0 {name=p11 lab=sw4}
C {devices/opin.sym} 40 -850 0 0 {name=p12 lab=sw5}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1150 0 0 {name=R1
L=48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 -1120 0 1 {name=l2 lab=ref}
C {devices/lab_pin.sym} 380 -1150 0 0 {name=l3 lab=vss}
T {0.35 x 48 um, about 52 kohm: 20 uA of reference, and the whole bias idles at about 0.14 mW} 460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1030 0 0 {name=MREF
W=7
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -1030 0 0 {name=l4 lab=ref}
C {devices/lab_pin.sym} 420 -1060 0 1 {name=l5 lab=ref}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l7 lab=vss}
T {7/1: reference diode, seven units for the fixed leg ratio} 460 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -940 0 0 {name=MLEG7
W=7
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l8 lab=ref}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 -910 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -940 0 1 {name=l11 lab=vss}
T {7/1: fixed leg, I0 at code 0} 460 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -850 0 0 {name=MLEG4
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -850 0 0 {name=l12 lab=ref}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l13 lab=leg4}
C {devices/lab_pin.sym} 420 -820 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l15 lab=vss}
T {4/1: trim2 leg, 4 I0/7} 460 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -760 0 0 {name=MSW4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l16 lab=trim2}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l18 lab=leg4}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l19 lab=vss}
T {2/0.15: switch, drop under 10 mV} 460 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -670 0 0 {name=MLEG2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -670 0 0 {name=l20 lab=ref}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l21 lab=leg2}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l23 lab=vss}
T {2/1: trim1 leg, 2 I0/7} 460 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -580 0 0 {name=MSW2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l24 lab=trim1}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l26 lab=leg2}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l27 lab=vss}
T {1/0.15: switch} 460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -490 0 0 {name=MLEG1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -490 0 0 {name=l28 lab=ref}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l29 lab=leg1}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l31 lab=vss}
T {1/1: trim0 leg, I0/7} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MSW1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l32 lab=trim0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l34 lab=leg1}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l35 lab=vss}
T {1/0.15: switch} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -310 0 0 {name=MBIASP
W=6
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -310 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l39 lab=vdd}
T {6/1: PMOS starving reference; long channel for matching} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=MCOPY
W=6
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l43 lab=vdd}
T {6/1: copies the trimmed current into the NMOS diode} 460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=MBIASN
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l47 lab=vss}
T {2/1: NMOS starving reference} 460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MDECN
W=4
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l51 lab=vss}
T {4/4: holds vbn against the cells' switching kicks} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=MDECP
W=4
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 50 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 420 80 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 420 20 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 50 0 1 {name=l55 lab=vdd}
T {4/4: holds vbp against the cells' switching kicks} 460 40 0 0 0.2 0.2 {}
T {Enable gate: c1 = NAND(sq, fire_en). Its pull-up is starved like an even cell, so c1 rises with the slope of the chain.} 1100 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1150 0 0 {name=MGATES
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -1150 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 1120 -1120 0 1 {name=l57 lab=gate_p}
C {devices/lab_pin.sym} 1120 -1180 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1120 -1150 0 1 {name=l59 lab=vdd}
T {6.85/1: same starving device as the cells} 1160 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1060 0 0 {name=MGATESQ
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -1060 0 0 {name=l60 lab=sq}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l61 lab=c1}
C {devices/lab_pin.sym} 1120 -1090 0 1 {name=l62 lab=gate_p}
C {devices/lab_pin.sym} 1120 -1060 0 1 {name=l63 lab=vdd}
T {2/0.15: firing pull-up, as a cell switch} 1160 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -970 0 0 {name=MGATEEN
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -970 0 0 {name=l64 lab=fire_en}
C {devices/lab_pin.sym} 1120 -940 0 1 {name=l65 lab=c1}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l66 lab=gate_p}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l67 lab=vdd}
T {2/0.15: holds c1 high with firing off} 1160 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -880 0 0 {name=MGATESQN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -880 0 0 {name=l68 lab=sq}
C {devices/lab_pin.sym} 1120 -910 0 1 {name=l69 lab=c1}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l70 lab=gate_n}
C {devices/lab_pin.sym} 1120 -880 0 1 {name=l71 lab=vss}
T {2/0.15: idle edge only, not starved} 1160 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -790 0 0 {name=MGATEENN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -790 0 0 {name=l72 lab=fire_en}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l73 lab=gate_n}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l75 lab=vss}
T {2/0.15: series pull-down} 1160 -800 0 0 0.2 0.2 {}
T {Starved cells: each step is set by the starving current into the next cell and one tap buffer.} 1800 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1150 0 0 {name=MPS1
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -1150 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 1820 -1120 0 1 {name=l77 lab=ps1}
C {devices/lab_pin.sym} 1820 -1180 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1820 -1150 0 1 {name=l79 lab=vdd}
T {6.85/1: sets the rising step (cells 2, 4)} 1860 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1060 0 0 {name=MPW1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -1060 0 0 {name=l80 lab=c1}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l81 lab=c2}
C {devices/lab_pin.sym} 1820 -1090 0 1 {name=l82 lab=ps1}
C {devices/lab_pin.sym} 1820 -1060 0 1 {name=l83 lab=vdd}
T {2/0.15: switch, well above the starving current} 1860 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -970 0 0 {name=MNW1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -970 0 0 {name=l84 lab=c1}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l85 lab=c2}
C {devices/lab_pin.sym} 1820 -940 0 1 {name=l86 lab=ns1}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l87 lab=vss}
T {1/0.15: switch} 1860 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -880 0 0 {name=MNS1
W=3.35
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -880 0 0 {name=l88 lab=vbn}
C {devices/lab_pin.sym} 1820 -910 0 1 {name=l89 lab=ns1}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l91 lab=vss}
T {3.35/1: sets the falling step (cells 1, 3); balanced against MPS} 1860 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1150 0 0 {name=MPS2
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -1150 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 2320 -1120 0 1 {name=l93 lab=ps2}
C {devices/lab_pin.sym} 2320 -1180 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2320 -1150 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1060 0 0 {name=MPW2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -1060 0 0 {name=l96 lab=c2}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l97 lab=c3}
C {devices/lab_pin.sym} 2320 -1090 0 1 {name=l98 lab=ps2}
C {devices/lab_pin.sym} 2320 -1060 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -970 0 0 {name=MNW2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -970 0 0 {name=l100 lab=c2}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l101 lab=c3}
C {devices/lab_pin.sym} 2320 -940 0 1 {name=l102 lab=ns2}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -880 0 0 {name=MNS2
W=3.35
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -880 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} 2320 -910 0 1 {name=l105 lab=ns2}
C {devices/lab_pin.sym} 2320 -850 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2320 -880 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1150 0 0 {name=MPS3
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -1150 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 2820 -1120 0 1 {name=l109 lab=ps3}
C {devices/lab_pin.sym} 2820 -1180 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2820 -1150 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1060 0 0 {name=MPW3
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -1060 0 0 {name=l112 lab=c3}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l113 lab=c4}
C {devices/lab_pin.sym} 2820 -1090 0 1 {name=l114 lab=ps3}
C {devices/lab_pin.sym} 2820 -1060 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -970 0 0 {name=MNW3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -970 0 0 {name=l116 lab=c3}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l117 lab=c4}
C {devices/lab_pin.sym} 2820 -940 0 1 {name=l118 lab=ns3}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -880 0 0 {name=MNS3
W=3.35
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -880 0 0 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 2820 -910 0 1 {name=l121 lab=ns3}
C {devices/lab_pin.sym} 2820 -850 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2820 -880 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1150 0 0 {name=MPS4
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -1150 0 0 {name=l124 lab=vbp}
C {devices/lab_pin.sym} 3320 -1120 0 1 {name=l125 lab=ps4}
C {devices/lab_pin.sym} 3320 -1180 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 3320 -1150 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1060 0 0 {name=MPW4
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -1060 0 0 {name=l128 lab=c4}
C {devices/lab_pin.sym} 3320 -1030 0 1 {name=l129 lab=c5}
C {devices/lab_pin.sym} 3320 -1090 0 1 {name=l130 lab=ps4}
C {devices/lab_pin.sym} 3320 -1060 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -970 0 0 {name=MNW4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -970 0 0 {name=l132 lab=c4}
C {devices/lab_pin.sym} 3320 -1000 0 1 {name=l133 lab=c5}
C {devices/lab_pin.sym} 3320 -940 0 1 {name=l134 lab=ns4}
C {devices/lab_pin.sym} 3320 -970 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -880 0 0 {name=MNS4
W=3.35
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -880 0 0 {name=l136 lab=vbn}
C {devices/lab_pin.sym} 3320 -910 0 1 {name=l137 lab=ns4}
C {devices/lab_pin.sym} 3320 -850 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 3320 -880 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1150 0 0 {name=MPSD
W=6.85
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -1150 0 0 {name=l140 lab=vbp}
C {devices/lab_pin.sym} 3820 -1120 0 1 {name=l141 lab=psD}
C {devices/lab_pin.sym} 3820 -1180 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3820 -1150 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1060 0 0 {name=MPWD
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -1060 0 0 {name=l144 lab=c5}
C {devices/lab_pin.sym} 3820 -1030 0 1 {name=l145 lab=dummy}
C {devices/lab_pin.sym} 3820 -1090 0 1 {name=l146 lab=psD}
C {devices/lab_pin.sym} 3820 -1060 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -970 0 0 {name=MNWD
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -970 0 0 {name=l148 lab=c5}
C {devices/lab_pin.sym} 3820 -1000 0 1 {name=l149 lab=dummy}
C {devices/lab_pin.sym} 3820 -940 0 1 {name=l150 lab=nsD}
C {devices/lab_pin.sym} 3820 -970 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -880 0 0 {name=MNSD
W=3.35
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -880 0 0 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 3820 -910 0 1 {name=l153 lab=nsD}
C {devices/lab_pin.sym} 3820 -850 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 3820 -880 0 1 {name=l155 lab=vss}
T {Cell D is a dummy: c5 sees the same next-cell load as c1 to c4} 3800 -800 0 0 0.2 0.2 {}
T {Tap buffers, all alike: 1/0.5 then 4/2, about 180 ps from the starved mid-crossing into the formers} 1800 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -660 0 0 {name=MB1P1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l156 lab=c1}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l157 lab=tapm1}
C {devices/lab_pin.sym} 1820 -690 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1820 -660 0 1 {name=l159 lab=vdd}
T {1/0.15: small, to keep c light} 1860 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -570 0 0 {name=MB1N1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -570 0 0 {name=l160 lab=c1}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l161 lab=tapm1}
C {devices/lab_pin.sym} 1820 -540 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l163 lab=vss}
T {0.5/0.15: trip point near mid-rail} 1860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -480 0 0 {name=MB2P1
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l164 lab=tapm1}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l165 lab=sw1}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l167 lab=vdd}
T {4/0.15: drives two former inputs and wire} 1860 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -390 0 0 {name=MB2N1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -390 0 0 {name=l168 lab=tapm1}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l169 lab=sw1}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l171 lab=vss}
T {2/0.15: same ratio} 1860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -660 0 0 {name=MB1P2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -660 0 0 {name=l172 lab=c2}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l173 lab=tapm2}
C {devices/lab_pin.sym} 2320 -690 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 2320 -660 0 1 {name=l175 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -570 0 0 {name=MB1N2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -570 0 0 {name=l176 lab=c2}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l177 lab=tapm2}
C {devices/lab_pin.sym} 2320 -540 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=MB2P2
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -480 0 0 {name=l180 lab=tapm2}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l181 lab=sw2}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -390 0 0 {name=MB2N2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -390 0 0 {name=l184 lab=tapm2}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l185 lab=sw2}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -660 0 0 {name=MB1P3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -660 0 0 {name=l188 lab=c3}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l189 lab=tapm3}
C {devices/lab_pin.sym} 2820 -690 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 2820 -660 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -570 0 0 {name=MB1N3
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -570 0 0 {name=l192 lab=c3}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l193 lab=tapm3}
C {devices/lab_pin.sym} 2820 -540 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -480 0 0 {name=MB2P3
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -480 0 0 {name=l196 lab=tapm3}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=l197 lab=sw3}
C {devices/lab_pin.sym} 2820 -510 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 2820 -480 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -390 0 0 {name=MB2N3
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -390 0 0 {name=l200 lab=tapm3}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l201 lab=sw3}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2820 -390 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -660 0 0 {name=MB1P4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -660 0 0 {name=l204 lab=c4}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l205 lab=tapm4}
C {devices/lab_pin.sym} 3320 -690 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 3320 -660 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -570 0 0 {name=MB1N4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -570 0 0 {name=l208 lab=c4}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l209 lab=tapm4}
C {devices/lab_pin.sym} 3320 -540 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -480 0 0 {name=MB2P4
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -480 0 0 {name=l212 lab=tapm4}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l213 lab=sw4}
C {devices/lab_pin.sym} 3320 -510 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l215 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -390 0 0 {name=MB2N4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -390 0 0 {name=l216 lab=tapm4}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l217 lab=sw4}
C {devices/lab_pin.sym} 3320 -360 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3320 -390 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -660 0 0 {name=MB1P5
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -660 0 0 {name=l220 lab=c5}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l221 lab=tapm5}
C {devices/lab_pin.sym} 3820 -690 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 3820 -660 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -570 0 0 {name=MB1N5
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -570 0 0 {name=l224 lab=c5}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l225 lab=tapm5}
C {devices/lab_pin.sym} 3820 -540 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -480 0 0 {name=MB2P5
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -480 0 0 {name=l228 lab=tapm5}
C {devices/lab_pin.sym} 3820 -450 0 1 {name=l229 lab=sw5}
C {devices/lab_pin.sym} 3820 -510 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 3820 -480 0 1 {name=l231 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -390 0 0 {name=MB2N5
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -390 0 0 {name=l232 lab=tapm5}
C {devices/lab_pin.sym} 3820 -420 0 1 {name=l233 lab=sw5}
C {devices/lab_pin.sym} 3820 -360 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 3820 -390 0 1 {name=l235 lab=vss}
T {End-tap dummies: sw1 gets a former_nor input and sw5 a former_nand input, so every buffer drives one load} 1800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -220 0 0 {name=MDUM1P
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l236 lab=sw1}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l239 lab=vdd}
T {5/0.15: as former_nor M4} 1860 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -130 0 0 {name=MDUM1N
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l240 lab=sw1}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l243 lab=vss}
T {0.6/0.15: as former_nor M1} 1860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -220 0 0 {name=MDUM5P
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -220 0 0 {name=l244 lab=sw5}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l247 lab=vdd}
T {1.5/0.15: as former_nand M4} 2360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -130 0 0 {name=MDUM5N
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -130 0 0 {name=l248 lab=sw5}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l251 lab=vss}
T {2/0.15: as former_nand M2} 2360 -140 0 0 0.2 0.2 {}
