v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk_tile dir=in}
T {clk_tile} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=az dir=in}
T {az} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=dcc_high dir=out}
T {dcc_high} 75 -6 0 1 0.2 0.2 {}
L 4 -20 -40 -20 -20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
T {vdd} -16 -16 0 0 0.2 0.2 {}
L 4 20 -40 20 -20 {}
B 5 17.5 -42.5 22.5 -37.5 {name=vss dir=inout}
T {vss} 24 -16 0 0 0.2 0.2 {}
T {dcc_detect} -75 65 0 0 0.25 0.25 {}
T {@name} -75 -36 0 0 0.2 0.2 {}
