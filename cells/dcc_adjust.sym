v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ring4 dir=in}
L 4 -100 0 -80 0 {}
T {ring4} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ring1 dir=in}
L 4 -100 20 -80 20 {}
T {ring1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=duty0 dir=in}
L 4 -100 40 -80 40 {}
T {duty0} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=duty1 dir=in}
L 4 -100 60 -80 60 {}
T {duty1} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=duty2 dir=in}
L 4 -100 80 -80 80 {}
T {duty2} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=duty3 dir=in}
L 4 -100 100 -80 100 {}
T {duty3} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=duty4 dir=in}
L 4 -100 120 -80 120 {}
T {duty4} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=duty5 dir=in}
L 4 -100 140 -80 140 {}
T {duty5} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=band0 dir=in}
L 4 -100 160 -80 160 {}
T {band0} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=band1 dir=in}
L 4 -100 180 -80 180 {}
T {band1} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=band2 dir=in}
L 4 -100 200 -80 200 {}
T {band2} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=band3 dir=in}
L 4 -100 220 -80 220 {}
T {band3} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=band4 dir=in}
L 4 -100 240 -80 240 {}
T {band4} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=band5 dir=in}
L 4 -100 260 -80 260 {}
T {band5} -75 254 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=clk_out dir=out}
L 4 80 0 100 0 {}
T {clk_out} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 285 0 0 0.2 0.2 {}
