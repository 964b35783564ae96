v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=p1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=n2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=p3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=n4 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
