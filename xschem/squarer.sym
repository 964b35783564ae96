v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk_in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=sq dir=out}
B 5 77.5 17.5 82.5 22.5 {name=clk_sq dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
