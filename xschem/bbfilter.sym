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
B 5 -132.5 -62.5 -127.5 -57.5 {name=bb0 dir=inout}
L 7 -130 -60 -110 -60 {}
T {bb0} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=bb90 dir=inout}
L 7 -130 -20 -110 -20 {}
T {bb90} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=bb180 dir=inout}
L 7 -130 20 -110 20 {}
T {bb180} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=bb270 dir=inout}
L 7 -130 60 -110 60 {}
T {bb270} -105 54 0 0 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=ti0 dir=inout}
L 7 110 -60 130 -60 {}
T {ti0} 105 -66 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=ti90 dir=inout}
L 7 110 -20 130 -20 {}
T {ti90} 105 -26 0 1 0.2 0.2 {}
B 5 127.5 17.5 132.5 22.5 {name=ti180 dir=inout}
L 7 110 20 130 20 {}
T {ti180} 105 14 0 1 0.2 0.2 {}
B 5 127.5 57.5 132.5 62.5 {name=ti270 dir=inout}
L 7 110 60 130 60 {}
T {ti270} 105 54 0 1 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 115 -125 0 0 0.2 0.2 {}
