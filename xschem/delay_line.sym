v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
T {vdd} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
T {vss} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sq dir=in}
T {sq} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fire_n dir=in}
T {fire_n} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
T {trim2} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim1 dir=in}
T {trim1} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=trim0 dir=in}
T {trim0} -75 114 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=sw1 dir=out}
T {sw1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=sw2 dir=out}
T {sw2} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sw3 dir=out}
T {sw3} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sw4 dir=out}
T {sw4} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=sw5 dir=out}
T {sw5} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 120 0 0 0.2 0.2 {hcenter=true}
