v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -100 110 -100 {}
L 4 110 -100 110 100 {}
L 4 110 100 -110 100 {}
L 4 -110 100 -110 -100 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=gate dir=inout}
L 7 -130 -60 -110 -60 {}
T {gate} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=source dir=inout}
L 7 -130 -20 -110 -20 {}
T {source} -105 -26 0 0 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=drain dir=inout}
L 7 110 -60 130 -60 {}
T {drain} 105 -66 0 1 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=ib dir=in}
L 7 -130 20 -110 20 {}
T {ib} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=en dir=in}
L 7 -130 60 -110 60 {}
T {en} -105 54 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 115 -125 0 0 0.2 0.2 {}
