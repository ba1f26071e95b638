v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -180 40 -180 {}
L 4 40 -180 40 180 {}
L 4 40 180 -40 180 {}
L 4 -40 180 -40 -180 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=VDD dir=inout}
T {VDD} -35 -166 0 0 0.15 0.15 {}
L 4 -60 -160 -40 -160 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=VSS dir=inout}
T {VSS} -35 -146 0 0 0.15 0.15 {}
L 4 -60 -140 -40 -140 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=tia dir=in}
T {tia} -35 -126 0 0 0.15 0.15 {}
L 4 -60 -120 -40 -120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=hold dir=inout}
T {hold} -35 -106 0 0 0.15 0.15 {}
L 4 -60 -100 -40 -100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vtrip dir=inout}
T {vtrip} -35 -86 0 0 0.15 0.15 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vstep dir=inout}
T {vstep} -35 -66 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=clk dir=in}
T {clk} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=done dir=in}
T {done} -35 -26 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=dec dir=in}
T {dec} -35 -6 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=decb dir=in}
T {decb} -35 14 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 37.5 -57.5 42.5 {name=preset dir=in}
T {preset} -35 34 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 57.5 -57.5 62.5 {name=coarse dir=in}
T {coarse} -35 54 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 77.5 -57.5 82.5 {name=fine dir=in}
T {fine} -35 74 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vbn dir=in}
T {vbn} -35 94 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vrefn dir=in}
T {vrefn} -35 114 0 0 0.15 0.15 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vrefp dir=in}
T {vrefp} -35 134 0 0 0.15 0.15 {}
L 4 -60 140 -40 140 {}
B 5 -62.5 157.5 -57.5 162.5 {name=dfb dir=in}
T {dfb} -35 154 0 0 0.15 0.15 {}
L 4 -60 160 -40 160 {}
B 5 57.5 -162.5 62.5 -157.5 {name=dump dir=out}
T {dump} 35 -166 0 1 0.15 0.15 {}
L 4 60 -160 40 -160 {}
T {@name} -35 -200 0 0 0.2 0.2 {}
T {@symname} -35 185 0 0 0.2 0.2 {}
