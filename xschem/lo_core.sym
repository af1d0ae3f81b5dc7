v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 130 -140 130 140 {}
L 4 130 140 -130 140 {}
L 4 -130 140 -130 -140 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=lo2x_p dir=in}
L 7 -150 -90 -130 -90 {}
T {lo2x_p} -125 -96 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=lo2x_n dir=in}
L 7 -150 -50 -130 -50 {}
T {lo2x_n} -125 -56 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=bias_en dir=in}
L 7 -150 -10 -130 -10 {}
T {bias_en} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=lo_en dir=in}
L 7 -150 30 -130 30 {}
T {lo_en} -125 24 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=rf dir=inout}
L 7 130 -100 150 -100 {}
T {rf} 125 -106 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=bb0 dir=inout}
L 7 130 -60 150 -60 {}
T {bb0} 125 -66 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bb90 dir=inout}
L 7 130 -20 150 -20 {}
T {bb90} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bb180 dir=inout}
L 7 130 20 150 20 {}
T {bb180} 125 14 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=bb270 dir=inout}
L 7 130 60 150 60 {}
T {bb270} 125 54 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 -160 0 -140 {}
T {vdd} -10 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {vss} -10 120 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 135 -165 0 0 0.2 0.2 {}
