v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: enable stage, four NMOS-starved cells with restoring inverters, tap buffers} 0 -1400 0 0 0.3 0.3 {}
T {Every cell passes a rising edge: its nodes x fall at the starving current and its output t rises, so all four steps} 0 -1370 0 0 0.25 0.25 {}
T {hold the same starved fall and restoring rise at every corner. Taps t0 to t4 all rise, and the buffers alternate in sense.} 0 -1345 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -1280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1250 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1220 0 0 {name=p3 lab=sq}
C {devices/ipin.sym} 40 -1190 0 0 {name=p4 lab=fire_n}
C {devices/ipin.sym} 40 -1160 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} 40 -1130 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} 40 -1100 0 0 {name=p7 lab=trim0}
C {devices/opin.sym} 40 -1070 0 0 {name=p8 lab=sw1}
C {devices/opin.sym} 40 -1040 0 0 {name=p9 lab=sw2}
C {devices/opin.sym} 40 -1010 0 0 {name=p10 lab=sw3}
C {devices/opin.sym} 40 -980 0 0 {name=p11 lab=sw4}
C {devices/opin.sym} 40 -950 0 0 {name=p12 lab=sw5}
T {Bias: vdd through the reference resistor into a diode of 2.5 um plus three switched fingers} 380 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -1250 0 0 {name=RREF
L=12.7
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1280 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 -1220 0 1 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 380 -1250 0 0 {name=l3 lab=vss}
T {12.7 um of 0.69 um poly, 6 kohm: sets the steps of the trim table} 460 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1140 0 0 {name=MD0
W=2.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -1140 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 420 -1110 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -1140 0 1 {name=l7 lab=vss}
T {2.5/0.5: fixed diode finger, one unit of the starving device} 460 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1030 0 0 {name=MTN0
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -1030 0 0 {name=l8 lab=trim0}
C {devices/lab_pin.sym} 420 -1060 0 1 {name=l9 lab=trimb0}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l11 lab=vss}
T {inverts the trim bit} 460 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -940 0 0 {name=MTP0
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l12 lab=trim0}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -910 0 1 {name=l14 lab=trimb0}
C {devices/lab_pin.sym} 420 -940 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -850 0 0 {name=MDL0
W=5
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -850 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l17 lab=leg0}
C {devices/lab_pin.sym} 420 -820 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l19 lab=vss}
T {5/0.5 in 2 unit fingers: diode leg, on while trim0 is low} 460 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -760 0 0 {name=MDS0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l20 lab=trimb0}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l22 lab=leg0}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l23 lab=vss}
T {2/0.15: leg switch, under 20 mV drop} 460 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MTN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l24 lab=trim1}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l25 lab=trimb1}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l27 lab=vss}
T {inverts the trim bit} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MTP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l28 lab=trim1}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l30 lab=trimb1}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -470 0 0 {name=MDL1
W=15
L=0.5
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -470 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l33 lab=leg1}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l35 lab=vss}
T {15/0.5 in 6 unit fingers: diode leg, on while trim1 is low} 460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MDS1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l36 lab=trimb1}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l38 lab=leg1}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l39 lab=vss}
T {2/0.15: leg switch, under 20 mV drop} 460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -270 0 0 {name=MTN2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l40 lab=trim2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l41 lab=trimb2}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l43 lab=vss}
T {inverts the trim bit} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MTP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l44 lab=trim2}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l46 lab=trimb2}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -90 0 0 {name=MDL2
W=30
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l49 lab=leg2}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l51 lab=vss}
T {30/0.5 in 12 unit fingers: diode leg, on while trim2 is low} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDS2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l52 lab=trimb2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l54 lab=leg2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l55 lab=vss}
T {2/0.15: leg switch, under 20 mV drop} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 110 0 0 {name=MDEC
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 110 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 420 80 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 420 140 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 110 0 1 {name=l59 lab=vss}
T {10/10: holds vbn against the cells' switching kicks} 460 100 0 0 0.2 0.2 {}
T {Enable: c1 = NOR(sq, fire_n), built as a starved NAND of the inverted inputs and a restoring inverter (t0 = c1)} 1280 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1250 0 0 {name=MSQN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1250 0 0 {name=l60 lab=sq}
C {devices/lab_pin.sym} 1320 -1280 0 1 {name=l61 lab=sqb}
C {devices/lab_pin.sym} 1320 -1220 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1320 -1250 0 1 {name=l63 lab=vss}
T {sq inverter} 1360 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1160 0 0 {name=MSQP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1160 0 0 {name=l64 lab=sq}
C {devices/lab_pin.sym} 1320 -1190 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1320 -1130 0 1 {name=l66 lab=sqb}
C {devices/lab_pin.sym} 1320 -1160 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1070 0 0 {name=MFN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1070 0 0 {name=l68 lab=fire_n}
C {devices/lab_pin.sym} 1320 -1100 0 1 {name=l69 lab=fire}
C {devices/lab_pin.sym} 1320 -1040 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1320 -1070 0 1 {name=l71 lab=vss}
T {fire_n inverter, static} 1360 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -980 0 0 {name=MFP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -980 0 0 {name=l72 lab=fire_n}
C {devices/lab_pin.sym} 1320 -1010 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1320 -950 0 1 {name=l74 lab=fire}
C {devices/lab_pin.sym} 1320 -980 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -890 0 0 {name=MEP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -890 0 0 {name=l76 lab=sqb}
C {devices/lab_pin.sym} 1320 -920 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1320 -860 0 1 {name=l78 lab=x0}
C {devices/lab_pin.sym} 1320 -890 0 1 {name=l79 lab=vdd}
T {0.42/0.15: reset pull-up, as a cell's} 1360 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MEP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l80 lab=fire}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l82 lab=x0}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l83 lab=vdd}
T {0.42/0.15: holds x0 high with firing off} 1360 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -710 0 0 {name=MEW1
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -710 0 0 {name=l84 lab=sqb}
C {devices/lab_pin.sym} 1320 -740 0 1 {name=l85 lab=x0}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l86 lab=me}
C {devices/lab_pin.sym} 1320 -710 0 1 {name=l87 lab=vss}
T {4/0.15: two switches in series act as one cell switch} 1360 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -620 0 0 {name=MEW2
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -620 0 0 {name=l88 lab=fire}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l89 lab=me}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l90 lab=m0}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -530 0 0 {name=MES
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -530 0 0 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l93 lab=m0}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l95 lab=vss}
T {10/0.5: the cells' starving device} 1360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=MEC
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l96 lab=x0}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l99 lab=vss}
T {0.5/0.5: the cells' node capacitor} 1360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=MERN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l100 lab=x0}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l101 lab=t0}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l103 lab=vss}
T {restoring inverter, as the two halves of a cell} 1360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=MERP
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l104 lab=x0}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l106 lab=t0}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l107 lab=vdd}
T {Cell 1, half A} 1980 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1250 0 0 {name=MP1A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1250 0 0 {name=l108 lab=t0}
C {devices/lab_pin.sym} 2020 -1280 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2020 -1220 0 1 {name=l110 lab=x1a}
C {devices/lab_pin.sym} 2020 -1250 0 1 {name=l111 lab=vdd}
T {0.42/0.15: resets x on the idle edge} 2060 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1160 0 0 {name=MW1A
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1160 0 0 {name=l112 lab=t0}
C {devices/lab_pin.sym} 2020 -1190 0 1 {name=l113 lab=x1a}
C {devices/lab_pin.sym} 2020 -1130 0 1 {name=l114 lab=m1a}
C {devices/lab_pin.sym} 2020 -1160 0 1 {name=l115 lab=vss}
T {1.5/0.15: switch, small drop at the starving current} 2060 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1070 0 0 {name=MS1A
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1070 0 0 {name=l116 lab=vbn}
C {devices/lab_pin.sym} 2020 -1100 0 1 {name=l117 lab=m1a}
C {devices/lab_pin.sym} 2020 -1040 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2020 -1070 0 1 {name=l119 lab=vss}
T {10/0.5 in four unit fingers: 4 units over the diode} 2060 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -980 0 0 {name=MC1A
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -980 0 0 {name=l120 lab=x1a}
C {devices/lab_pin.sym} 2020 -1010 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2020 -950 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2020 -980 0 1 {name=l123 lab=vss}
T {0.5/0.5: sets the ramp of x with the inverter input} 2060 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -890 0 0 {name=MRN1A
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -890 0 0 {name=l124 lab=x1a}
C {devices/lab_pin.sym} 2020 -920 0 1 {name=l125 lab=t1}
C {devices/lab_pin.sym} 2020 -860 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2020 -890 0 1 {name=l127 lab=vss}
T {0.5/0.15: weak, so that t rises early in the ramp of x} 2060 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MRP1A
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l128 lab=x1a}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l130 lab=t1}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l131 lab=vdd}
T {4/0.15: senses the ramp and drives t with its wiring sharply} 2060 -810 0 0 0.2 0.2 {}
T {Cell 1, half B} 2310 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -1250 0 0 {name=MP1B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -1250 0 0 {name=l132 lab=t0}
C {devices/lab_pin.sym} 2350 -1280 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2350 -1220 0 1 {name=l134 lab=x1b}
C {devices/lab_pin.sym} 2350 -1250 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -1160 0 0 {name=MW1B
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -1160 0 0 {name=l136 lab=t0}
C {devices/lab_pin.sym} 2350 -1190 0 1 {name=l137 lab=x1b}
C {devices/lab_pin.sym} 2350 -1130 0 1 {name=l138 lab=m1b}
C {devices/lab_pin.sym} 2350 -1160 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -1070 0 0 {name=MS1B
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -1070 0 0 {name=l140 lab=vbn}
C {devices/lab_pin.sym} 2350 -1100 0 1 {name=l141 lab=m1b}
C {devices/lab_pin.sym} 2350 -1040 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2350 -1070 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -980 0 0 {name=MC1B
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -980 0 0 {name=l144 lab=x1b}
C {devices/lab_pin.sym} 2350 -1010 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2350 -950 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2350 -980 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -890 0 0 {name=MRN1B
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -890 0 0 {name=l148 lab=x1b}
C {devices/lab_pin.sym} 2350 -920 0 1 {name=l149 lab=t1}
C {devices/lab_pin.sym} 2350 -860 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2350 -890 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -800 0 0 {name=MRP1B
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -800 0 0 {name=l152 lab=x1b}
C {devices/lab_pin.sym} 2350 -830 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2350 -770 0 1 {name=l154 lab=t1}
C {devices/lab_pin.sym} 2350 -800 0 1 {name=l155 lab=vdd}
T {Cell 2, half A} 2680 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1250 0 0 {name=MP2A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -1250 0 0 {name=l156 lab=t1}
C {devices/lab_pin.sym} 2720 -1280 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2720 -1220 0 1 {name=l158 lab=x2a}
C {devices/lab_pin.sym} 2720 -1250 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1160 0 0 {name=MW2A
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -1160 0 0 {name=l160 lab=t1}
C {devices/lab_pin.sym} 2720 -1190 0 1 {name=l161 lab=x2a}
C {devices/lab_pin.sym} 2720 -1130 0 1 {name=l162 lab=m2a}
C {devices/lab_pin.sym} 2720 -1160 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1070 0 0 {name=MS2A
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -1070 0 0 {name=l164 lab=vbn}
C {devices/lab_pin.sym} 2720 -1100 0 1 {name=l165 lab=m2a}
C {devices/lab_pin.sym} 2720 -1040 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2720 -1070 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -980 0 0 {name=MC2A
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -980 0 0 {name=l168 lab=x2a}
C {devices/lab_pin.sym} 2720 -1010 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2720 -950 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2720 -980 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -890 0 0 {name=MRN2A
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -890 0 0 {name=l172 lab=x2a}
C {devices/lab_pin.sym} 2720 -920 0 1 {name=l173 lab=t2}
C {devices/lab_pin.sym} 2720 -860 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2720 -890 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=MRP2A
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l176 lab=x2a}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l178 lab=t2}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l179 lab=vdd}
T {Cell 2, half B} 3010 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3030 -1250 0 0 {name=MP2B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -1250 0 0 {name=l180 lab=t1}
C {devices/lab_pin.sym} 3050 -1280 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3050 -1220 0 1 {name=l182 lab=x2b}
C {devices/lab_pin.sym} 3050 -1250 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -1160 0 0 {name=MW2B
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -1160 0 0 {name=l184 lab=t1}
C {devices/lab_pin.sym} 3050 -1190 0 1 {name=l185 lab=x2b}
C {devices/lab_pin.sym} 3050 -1130 0 1 {name=l186 lab=m2b}
C {devices/lab_pin.sym} 3050 -1160 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -1070 0 0 {name=MS2B
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -1070 0 0 {name=l188 lab=vbn}
C {devices/lab_pin.sym} 3050 -1100 0 1 {name=l189 lab=m2b}
C {devices/lab_pin.sym} 3050 -1040 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 3050 -1070 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -980 0 0 {name=MC2B
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -980 0 0 {name=l192 lab=x2b}
C {devices/lab_pin.sym} 3050 -1010 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 3050 -950 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 3050 -980 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -890 0 0 {name=MRN2B
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -890 0 0 {name=l196 lab=x2b}
C {devices/lab_pin.sym} 3050 -920 0 1 {name=l197 lab=t2}
C {devices/lab_pin.sym} 3050 -860 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 3050 -890 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3030 -800 0 0 {name=MRP2B
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3010 -800 0 0 {name=l200 lab=x2b}
C {devices/lab_pin.sym} 3050 -830 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 3050 -770 0 1 {name=l202 lab=t2}
C {devices/lab_pin.sym} 3050 -800 0 1 {name=l203 lab=vdd}
T {Cell 3, half A} 3380 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1250 0 0 {name=MP3A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -1250 0 0 {name=l204 lab=t2}
C {devices/lab_pin.sym} 3420 -1280 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 3420 -1220 0 1 {name=l206 lab=x3a}
C {devices/lab_pin.sym} 3420 -1250 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1160 0 0 {name=MW3A
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -1160 0 0 {name=l208 lab=t2}
C {devices/lab_pin.sym} 3420 -1190 0 1 {name=l209 lab=x3a}
C {devices/lab_pin.sym} 3420 -1130 0 1 {name=l210 lab=m3a}
C {devices/lab_pin.sym} 3420 -1160 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1070 0 0 {name=MS3A
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -1070 0 0 {name=l212 lab=vbn}
C {devices/lab_pin.sym} 3420 -1100 0 1 {name=l213 lab=m3a}
C {devices/lab_pin.sym} 3420 -1040 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 3420 -1070 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -980 0 0 {name=MC3A
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -980 0 0 {name=l216 lab=x3a}
C {devices/lab_pin.sym} 3420 -1010 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 3420 -950 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3420 -980 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -890 0 0 {name=MRN3A
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -890 0 0 {name=l220 lab=x3a}
C {devices/lab_pin.sym} 3420 -920 0 1 {name=l221 lab=t3}
C {devices/lab_pin.sym} 3420 -860 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 3420 -890 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -800 0 0 {name=MRP3A
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l224 lab=x3a}
C {devices/lab_pin.sym} 3420 -830 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 3420 -770 0 1 {name=l226 lab=t3}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=l227 lab=vdd}
T {Cell 3, half B} 3710 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3730 -1250 0 0 {name=MP3B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -1250 0 0 {name=l228 lab=t2}
C {devices/lab_pin.sym} 3750 -1280 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 3750 -1220 0 1 {name=l230 lab=x3b}
C {devices/lab_pin.sym} 3750 -1250 0 1 {name=l231 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3730 -1160 0 0 {name=MW3B
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -1160 0 0 {name=l232 lab=t2}
C {devices/lab_pin.sym} 3750 -1190 0 1 {name=l233 lab=x3b}
C {devices/lab_pin.sym} 3750 -1130 0 1 {name=l234 lab=m3b}
C {devices/lab_pin.sym} 3750 -1160 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3730 -1070 0 0 {name=MS3B
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -1070 0 0 {name=l236 lab=vbn}
C {devices/lab_pin.sym} 3750 -1100 0 1 {name=l237 lab=m3b}
C {devices/lab_pin.sym} 3750 -1040 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 3750 -1070 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3730 -980 0 0 {name=MC3B
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -980 0 0 {name=l240 lab=x3b}
C {devices/lab_pin.sym} 3750 -1010 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 3750 -950 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 3750 -980 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3730 -890 0 0 {name=MRN3B
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -890 0 0 {name=l244 lab=x3b}
C {devices/lab_pin.sym} 3750 -920 0 1 {name=l245 lab=t3}
C {devices/lab_pin.sym} 3750 -860 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3750 -890 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3730 -800 0 0 {name=MRP3B
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3710 -800 0 0 {name=l248 lab=x3b}
C {devices/lab_pin.sym} 3750 -830 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3750 -770 0 1 {name=l250 lab=t3}
C {devices/lab_pin.sym} 3750 -800 0 1 {name=l251 lab=vdd}
T {Cell 4, half A} 4080 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1250 0 0 {name=MP4A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -1250 0 0 {name=l252 lab=t3}
C {devices/lab_pin.sym} 4120 -1280 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 4120 -1220 0 1 {name=l254 lab=x4a}
C {devices/lab_pin.sym} 4120 -1250 0 1 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1160 0 0 {name=MW4A
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -1160 0 0 {name=l256 lab=t3}
C {devices/lab_pin.sym} 4120 -1190 0 1 {name=l257 lab=x4a}
C {devices/lab_pin.sym} 4120 -1130 0 1 {name=l258 lab=m4a}
C {devices/lab_pin.sym} 4120 -1160 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1070 0 0 {name=MS4A
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -1070 0 0 {name=l260 lab=vbn}
C {devices/lab_pin.sym} 4120 -1100 0 1 {name=l261 lab=m4a}
C {devices/lab_pin.sym} 4120 -1040 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 4120 -1070 0 1 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -980 0 0 {name=MC4A
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -980 0 0 {name=l264 lab=x4a}
C {devices/lab_pin.sym} 4120 -1010 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 4120 -950 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 4120 -980 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -890 0 0 {name=MRN4A
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -890 0 0 {name=l268 lab=x4a}
C {devices/lab_pin.sym} 4120 -920 0 1 {name=l269 lab=t4}
C {devices/lab_pin.sym} 4120 -860 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 4120 -890 0 1 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -800 0 0 {name=MRP4A
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -800 0 0 {name=l272 lab=x4a}
C {devices/lab_pin.sym} 4120 -830 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 4120 -770 0 1 {name=l274 lab=t4}
C {devices/lab_pin.sym} 4120 -800 0 1 {name=l275 lab=vdd}
T {Cell 4, half B} 4410 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4430 -1250 0 0 {name=MP4B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -1250 0 0 {name=l276 lab=t3}
C {devices/lab_pin.sym} 4450 -1280 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 4450 -1220 0 1 {name=l278 lab=x4b}
C {devices/lab_pin.sym} 4450 -1250 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4430 -1160 0 0 {name=MW4B
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -1160 0 0 {name=l280 lab=t3}
C {devices/lab_pin.sym} 4450 -1190 0 1 {name=l281 lab=x4b}
C {devices/lab_pin.sym} 4450 -1130 0 1 {name=l282 lab=m4b}
C {devices/lab_pin.sym} 4450 -1160 0 1 {name=l283 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4430 -1070 0 0 {name=MS4B
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -1070 0 0 {name=l284 lab=vbn}
C {devices/lab_pin.sym} 4450 -1100 0 1 {name=l285 lab=m4b}
C {devices/lab_pin.sym} 4450 -1040 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 4450 -1070 0 1 {name=l287 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4430 -980 0 0 {name=MC4B
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -980 0 0 {name=l288 lab=x4b}
C {devices/lab_pin.sym} 4450 -1010 0 1 {name=l289 lab=vss}
C {devices/lab_pin.sym} 4450 -950 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 4450 -980 0 1 {name=l291 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4430 -890 0 0 {name=MRN4B
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -890 0 0 {name=l292 lab=x4b}
C {devices/lab_pin.sym} 4450 -920 0 1 {name=l293 lab=t4}
C {devices/lab_pin.sym} 4450 -860 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 4450 -890 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4430 -800 0 0 {name=MRP4B
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4410 -800 0 0 {name=l296 lab=x4b}
C {devices/lab_pin.sym} 4450 -830 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 4450 -770 0 1 {name=l298 lab=t4}
C {devices/lab_pin.sym} 4450 -800 0 1 {name=l299 lab=vdd}
T {Dummy stage: t4 sees the load of a next cell} 4780 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1250 0 0 {name=MPDA
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 -1250 0 0 {name=l300 lab=t4}
C {devices/lab_pin.sym} 4820 -1280 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 4820 -1220 0 1 {name=l302 lab=xda}
C {devices/lab_pin.sym} 4820 -1250 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1160 0 0 {name=MWDA
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 -1160 0 0 {name=l304 lab=t4}
C {devices/lab_pin.sym} 4820 -1190 0 1 {name=l305 lab=xda}
C {devices/lab_pin.sym} 4820 -1130 0 1 {name=l306 lab=mda}
C {devices/lab_pin.sym} 4820 -1160 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1070 0 0 {name=MSDA
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 -1070 0 0 {name=l308 lab=vbn}
C {devices/lab_pin.sym} 4820 -1100 0 1 {name=l309 lab=mda}
C {devices/lab_pin.sym} 4820 -1040 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 4820 -1070 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5130 -1250 0 0 {name=MPDB
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5110 -1250 0 0 {name=l312 lab=t4}
C {devices/lab_pin.sym} 5150 -1280 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 5150 -1220 0 1 {name=l314 lab=xdb}
C {devices/lab_pin.sym} 5150 -1250 0 1 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5130 -1160 0 0 {name=MWDB
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5110 -1160 0 0 {name=l316 lab=t4}
C {devices/lab_pin.sym} 5150 -1190 0 1 {name=l317 lab=xdb}
C {devices/lab_pin.sym} 5150 -1130 0 1 {name=l318 lab=mdb}
C {devices/lab_pin.sym} 5150 -1160 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5130 -1070 0 0 {name=MSDB
W=10
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5110 -1070 0 0 {name=l320 lab=vbn}
C {devices/lab_pin.sym} 5150 -1100 0 1 {name=l321 lab=mdb}
C {devices/lab_pin.sym} 5150 -1040 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 5150 -1070 0 1 {name=l323 lab=vss}
T {Tap 1: t0 to sw1, two inverters} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MBAN1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l324 lab=t0}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l325 lab=ba1}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l327 lab=vss}
T {2/1: skewed to the rising t; 3 um of gate is all that t can carry} 1360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 390 0 0 {name=MBAP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l328 lab=t0}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l330 lab=ba1}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l331 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MBDN1
W=1.28
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l332 lab=ba1}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l333 lab=bd1}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l335 lab=vss}
T {1.28/2.56: dummy load, matches this tap to the three-inverter ones} 1360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 570 0 0 {name=MBDP1
W=2.56
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l336 lab=ba1}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l338 lab=bd1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l339 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MBBN1
W=2.4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l340 lab=ba1}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l341 lab=sw1}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l343 lab=vss}
T {2.4/10.5: rising output into one NAND and one NOR input} 1360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 750 0 0 {name=MBBP1
W=10.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l344 lab=ba1}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l346 lab=sw1}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l347 lab=vdd}
T {Tap 2: t1 to sw2, three inverters} 1980 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MBAN2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l348 lab=t1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l349 lab=ba2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l351 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 390 0 0 {name=MBAP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 390 0 0 {name=l352 lab=t1}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l354 lab=ba2}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l355 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MBCN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l356 lab=ba2}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l357 lab=bc2}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l358 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l359 lab=vss}
T {1/2.9: middle stage, skewed to its rising edge} 2060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 570 0 0 {name=MBCP2
W=2.9
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l360 lab=ba2}
C {devices/lab_pin.sym} 2020 540 0 1 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l362 lab=bc2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l363 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MBBN2
W=3.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l364 lab=bc2}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l365 lab=sw2}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l366 lab=vss}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l367 lab=vss}
T {3.2/2.3: falling output, skewed to it} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MBBP2
W=2.3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l368 lab=bc2}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l370 lab=sw2}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l371 lab=vdd}
T {Tap 3: t2 to sw3, two inverters} 2680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MBAN3
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l372 lab=t2}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l373 lab=ba3}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l374 lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l375 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 390 0 0 {name=MBAP3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 390 0 0 {name=l376 lab=t2}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 2720 420 0 1 {name=l378 lab=ba3}
C {devices/lab_pin.sym} 2720 390 0 1 {name=l379 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MBDN3
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l380 lab=ba3}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l381 lab=bd3}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l382 lab=vss}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l383 lab=vss}
T {2.5/5: dummy load, matches this tap to the three-inverter ones} 2760 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 570 0 0 {name=MBDP3
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 570 0 0 {name=l384 lab=ba3}
C {devices/lab_pin.sym} 2720 540 0 1 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l386 lab=bd3}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l387 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=MBBN3
W=2.4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l388 lab=ba3}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l389 lab=sw3}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l390 lab=vss}
C {devices/lab_pin.sym} 2720 660 0 1 {name=l391 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 750 0 0 {name=MBBP3
W=10.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l392 lab=ba3}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 2720 780 0 1 {name=l394 lab=sw3}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l395 lab=vdd}
T {Tap 4: t3 to sw4, three inverters} 3380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MBAN4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l396 lab=t3}
C {devices/lab_pin.sym} 3420 270 0 1 {name=l397 lab=ba4}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l398 lab=vss}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l399 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 390 0 0 {name=MBAP4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 390 0 0 {name=l400 lab=t3}
C {devices/lab_pin.sym} 3420 360 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 3420 420 0 1 {name=l402 lab=ba4}
C {devices/lab_pin.sym} 3420 390 0 1 {name=l403 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 480 0 0 {name=MBCN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 480 0 0 {name=l404 lab=ba4}
C {devices/lab_pin.sym} 3420 450 0 1 {name=l405 lab=bc4}
C {devices/lab_pin.sym} 3420 510 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 3420 480 0 1 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 570 0 0 {name=MBCP4
W=2.9
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 570 0 0 {name=l408 lab=ba4}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 3420 600 0 1 {name=l410 lab=bc4}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l411 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 660 0 0 {name=MBBN4
W=3.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 660 0 0 {name=l412 lab=bc4}
C {devices/lab_pin.sym} 3420 630 0 1 {name=l413 lab=sw4}
C {devices/lab_pin.sym} 3420 690 0 1 {name=l414 lab=vss}
C {devices/lab_pin.sym} 3420 660 0 1 {name=l415 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 750 0 0 {name=MBBP4
W=2.3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 750 0 0 {name=l416 lab=bc4}
C {devices/lab_pin.sym} 3420 720 0 1 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 3420 780 0 1 {name=l418 lab=sw4}
C {devices/lab_pin.sym} 3420 750 0 1 {name=l419 lab=vdd}
T {Tap 5: t4 to sw5, two inverters} 4080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=MBAN5
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l420 lab=t4}
C {devices/lab_pin.sym} 4120 270 0 1 {name=l421 lab=ba5}
C {devices/lab_pin.sym} 4120 330 0 1 {name=l422 lab=vss}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l423 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 390 0 0 {name=MBAP5
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 390 0 0 {name=l424 lab=t4}
C {devices/lab_pin.sym} 4120 360 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 4120 420 0 1 {name=l426 lab=ba5}
C {devices/lab_pin.sym} 4120 390 0 1 {name=l427 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 480 0 0 {name=MBDN5
W=2.7
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 480 0 0 {name=l428 lab=ba5}
C {devices/lab_pin.sym} 4120 450 0 1 {name=l429 lab=bd5}
C {devices/lab_pin.sym} 4120 510 0 1 {name=l430 lab=vss}
C {devices/lab_pin.sym} 4120 480 0 1 {name=l431 lab=vss}
T {2.7/5.4: dummy load, matches this tap to the three-inverter ones} 4160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 570 0 0 {name=MBDP5
W=5.4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 570 0 0 {name=l432 lab=ba5}
C {devices/lab_pin.sym} 4120 540 0 1 {name=l433 lab=vdd}
C {devices/lab_pin.sym} 4120 600 0 1 {name=l434 lab=bd5}
C {devices/lab_pin.sym} 4120 570 0 1 {name=l435 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 660 0 0 {name=MBBN5
W=2.4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 660 0 0 {name=l436 lab=ba5}
C {devices/lab_pin.sym} 4120 630 0 1 {name=l437 lab=sw5}
C {devices/lab_pin.sym} 4120 690 0 1 {name=l438 lab=vss}
C {devices/lab_pin.sym} 4120 660 0 1 {name=l439 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 750 0 0 {name=MBBP5
W=10.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 750 0 0 {name=l440 lab=ba5}
C {devices/lab_pin.sym} 4120 720 0 1 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 4120 780 0 1 {name=l442 lab=sw5}
C {devices/lab_pin.sym} 4120 750 0 1 {name=l443 lab=vdd}
T {End taps: former inputs that sw1 and sw5 lack} 5480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 300 0 0 {name=MDUM1P
W=24
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 300 0 0 {name=l444 lab=sw1}
C {devices/lab_pin.sym} 5520 270 0 1 {name=l445 lab=vdd}
C {devices/lab_pin.sym} 5520 330 0 1 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 5520 300 0 1 {name=l447 lab=vdd}
T {24/0.15: as the NOR former's series PMOS} 5560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 390 0 0 {name=MDUM1N
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 390 0 0 {name=l448 lab=sw1}
C {devices/lab_pin.sym} 5520 360 0 1 {name=l449 lab=vss}
C {devices/lab_pin.sym} 5520 420 0 1 {name=l450 lab=vss}
C {devices/lab_pin.sym} 5520 390 0 1 {name=l451 lab=vss}
T {4/0.15: with the PMOS, the load of a NOR input on sw1} 5560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 480 0 0 {name=MDUM5P
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 480 0 0 {name=l452 lab=sw5}
C {devices/lab_pin.sym} 5520 450 0 1 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 5520 510 0 1 {name=l454 lab=vdd}
C {devices/lab_pin.sym} 5520 480 0 1 {name=l455 lab=vdd}
T {0.42/0.15: smallest, sw5 is already as slow as sw3} 5560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 570 0 0 {name=MDUM5N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 570 0 0 {name=l456 lab=sw5}
C {devices/lab_pin.sym} 5520 540 0 1 {name=l457 lab=vss}
C {devices/lab_pin.sym} 5520 600 0 1 {name=l458 lab=vss}
C {devices/lab_pin.sym} 5520 570 0 1 {name=l459 lab=vss}
