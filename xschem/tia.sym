v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 130 -120 130 120 {}
L 4 130 120 -130 120 {}
L 4 -130 120 -130 -120 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp dir=in}
L 7 -150 -80 -130 -80 {}
T {inp} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inn dir=in}
L 7 -150 -40 -130 -40 {}
T {inn} -125 -46 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
L 7 130 -20 150 -20 {}
T {outp} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
L 7 130 20 150 20 {}
T {outn} 125 14 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vcmo dir=in}
L 7 -150 0 -130 0 {}
T {vcmo} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ib dir=inout}
L 7 -150 40 -130 40 {}
T {ib} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=en dir=in}
L 7 -150 80 -130 80 {}
T {en} -125 74 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 7 0 -140 0 -120 {}
T {vdd} -10 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 120 0 140 {}
T {vss} -10 100 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.3 0.3 {}
T {@name} 135 -145 0 0 0.2 0.2 {}
