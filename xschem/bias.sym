v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 130 -100 130 100 {}
L 4 130 100 -130 100 {}
L 4 -130 100 -130 -100 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=iref dir=in}
L 7 -150 -50 -130 -50 {}
T {iref} -125 -56 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=bias_en dir=in}
L 7 -150 -10 -130 -10 {}
T {bias_en} -125 -16 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcmo dir=out}
L 7 130 -60 150 -60 {}
T {vcmo} 125 -66 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=ib_lnta dir=out}
L 7 130 -20 150 -20 {}
T {ib_lnta} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_tia_i dir=out}
L 7 130 20 150 20 {}
T {ib_tia_i} 125 14 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=ib_tia_q dir=out}
L 7 130 60 150 60 {}
T {ib_tia_q} 125 54 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 135 -125 0 0 0.2 0.2 {}
