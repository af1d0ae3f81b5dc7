v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vcmo}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ib}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=en}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=head}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {20 uA diode from ib; unit of every pmos mirror} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=head}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {wide header, small drop at 20 uA} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {pulls the mirror gates to vdd when disabled} 910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1220 270 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 1180 300 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l20 lab=vss}
T {enable inverter} 1310 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MB2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {20 uA into the nmos bias diode} 1710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=vss}
T {nmos bias diode} 2110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2420 -30 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 2420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l32 lab=vss}
T {pulls nb low when disabled} 2510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M0 l=0.5u w=8u ng=2 m=15 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {300 uA tail; L = 0.5u keeps vsd near 0.3 V at slow_cold} 110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M1 l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.95p ad=14.5p ps=16.38u pd=5.8u}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=stagep}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 420 570 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=tail}
T {long channel and body tied to source for 0.2 V input} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M2 l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.95p ad=14.5p ps=16.38u pd=5.8u}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=stagen}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 820 570 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=tail}
T {wide for gm at 150 uA a side} 910 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M3 l=1u w=8u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 420 870 0 1 {name=l45 lab=stagep}
C {lab_pin.sym} 380 900 0 0 {name=l46 lab=cmloc}
C {lab_pin.sym} 420 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l48 lab=vss}
T {load holds stage drains near 0.4 V} 510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M4 l=1u w=8u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 820 870 0 1 {name=l49 lab=stagen}
C {lab_pin.sym} 780 900 0 0 {name=l50 lab=cmloc}
C {lab_pin.sym} 820 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=R1 w=1u l=70.47u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l53 lab=stagep}
C {lab_pin.sym} 1200 930 0 1 {name=l54 lab=cmloc}
T {local common mode of the first stage} 1310 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=R2 w=1u l=70.47u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l55 lab=stagen}
C {lab_pin.sym} 1600 930 0 1 {name=l56 lab=cmloc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 870 0 1 {name=l57 lab=stagep}
C {lab_pin.sym} 1980 900 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 2020 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l60 lab=vss}
T {output nmos off when disabled} 2110 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2420 870 0 1 {name=l61 lab=stagen}
C {lab_pin.sym} 2380 900 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 2420 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M5 l=0.3u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 420 1530 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 380 1500 0 0 {name=l66 lab=pcmg}
C {lab_pin.sym} 420 1470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l68 lab=vdd}
T {mirrors the cmfb diode; carries the Rf and Rsh current too} 510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M7 l=0.3u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 1530 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 780 1500 0 0 {name=l70 lab=pcmg}
C {lab_pin.sym} 820 1470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M6 l=1u w=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 420 1770 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 380 1800 0 0 {name=l74 lab=stagep}
C {lab_pin.sym} 420 1830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l76 lab=vss}
T {ratioed to the stage load; sets the output current} 510 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M8 l=1u w=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 820 1770 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 780 1800 0 0 {name=l78 lab=stagen}
C {lab_pin.sym} 820 1830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R3 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l81 lab=stagep}
C {lab_pin.sym} 1200 1530 0 1 {name=l82 lab=zp}
T {nulling resistor moves the zero into the lhp} 1310 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l83 lab=zp}
C {lab_pin.sym} 1200 1830 0 1 {name=l84 lab=outp}
T {miller capacitor} 1310 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R4 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l85 lab=stagen}
C {lab_pin.sym} 1600 1530 0 1 {name=l86 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l87 lab=zn}
C {lab_pin.sym} 1600 1830 0 1 {name=l88 lab=outn}
C {sg13g2_pr/rhigh.sym} 0 2400 0 0 {name=R5 w=1u l=35.18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 0 2430 0 1 {name=l90 lab=cms}
T {output sense, light against the 20 kohm load} 110 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 2400 0 0 {name=R6 w=1u l=35.18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 400 2430 0 1 {name=l92 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=C3 model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 800 2430 0 1 {name=l94 lab=cms}
T {bypass keeps the sense fast} 910 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C4 model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 1200 2430 0 1 {name=l96 lab=cms}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M12 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 3030 0 1 {name=l97 lab=pcmd}
C {lab_pin.sym} -20 3000 0 0 {name=l98 lab=pcmd}
C {lab_pin.sym} 20 2970 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l100 lab=vdd}
T {diode load} 110 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=M13 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 420 3030 0 1 {name=l101 lab=pcm}
C {lab_pin.sym} 380 3000 0 0 {name=l102 lab=pcm}
C {lab_pin.sym} 420 2970 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 3000 0 1 {name=l104 lab=vdd}
T {diode sets the output pmos gates} 510 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M9 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=2.9p ps=11.74u pd=1.16u}
C {lab_pin.sym} 20 3270 0 1 {name=l105 lab=pcmd}
C {lab_pin.sym} -20 3300 0 0 {name=l106 lab=cms}
C {lab_pin.sym} 20 3330 0 1 {name=l107 lab=cmtail}
C {lab_pin.sym} 20 3300 0 1 {name=l108 lab=vss}
T {L = 1u to lower Vt at 0.6 V input} 110 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=M10 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=2.9p ps=11.74u pd=1.16u}
C {lab_pin.sym} 420 3270 0 1 {name=l109 lab=pcm}
C {lab_pin.sym} 380 3300 0 0 {name=l110 lab=vcmo}
C {lab_pin.sym} 420 3330 0 1 {name=l111 lab=cmtail}
C {lab_pin.sym} 420 3300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=M11 l=0.5u w=8u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 420 3570 0 1 {name=l113 lab=cmtail}
C {lab_pin.sym} 380 3600 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 420 3630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l116 lab=vss}
T {60 uA cmfb tail} 510 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 3030 0 1 {name=l117 lab=pcm}
C {lab_pin.sym} 780 3000 0 0 {name=l118 lab=en}
C {lab_pin.sym} 820 2970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 820 3000 0 1 {name=l120 lab=vdd}
T {output pmos off when disabled} 910 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R7 w=2u l=15.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l121 lab=inp}
C {lab_pin.sym} 2000 1530 0 1 {name=l122 lab=fbn}
T {Rf = 2 kohm} 2110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=R8 w=2u l=15.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 1 {name=l123 lab=inn}
C {lab_pin.sym} 2400 1530 0 1 {name=l124 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=C5 model=cap_cmim w=57.68u l=57.68u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l125 lab=inp}
C {lab_pin.sym} 2000 1830 0 1 {name=l126 lab=fbn}
T {Cf = 20 pF for the 4 MHz pole} 2110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=C6 model=cap_cmim w=57.68u l=57.68u m=4 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 2400 1830 0 1 {name=l128 lab=fbp}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=R9 w=2u l=7.445u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l129 lab=inp}
C {lab_pin.sym} 2000 2430 0 1 {name=l130 lab=vss}
T {Rsh = Rf/2 puts the inputs at vcmo/3} 2110 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=R10 w=2u l=7.445u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 1 {name=l131 lab=inn}
C {lab_pin.sym} 2400 2430 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 0 4230 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 4200 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 4170 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 400 4230 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4200 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 4170 0 1 {name=l137 lab=inp}
C {lab_pin.sym} 800 4230 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4200 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 1 {name=l139 lab=inn}
C {lab_pin.sym} 1200 4230 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 4200 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 4170 0 1 {name=l141 lab=stagep}
C {lab_pin.sym} 1600 4230 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 4200 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 4170 0 1 {name=l143 lab=stagen}
C {lab_pin.sym} 2000 4230 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 4200 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 4170 0 1 {name=l145 lab=pcm}
C {lab_pin.sym} 2400 4230 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 4200 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 4170 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 2800 4230 0 1 {name=l148 lab=vss}
C {vsource.sym} 2800 1500 0 0 {name=Vfbp value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 2800 1470 0 1 {name=l201 lab=fbp}
C {lab_pin.sym} 2800 1530 0 1 {name=l202 lab=outp}
C {isource.sym} 3000 1500 0 0 {name=Ifbp value="dc 0 ac 0"}
C {lab_pin.sym} 3000 1470 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3000 1530 0 1 {name=l204 lab=fbp}
C {vsource.sym} 2800 1800 0 0 {name=Vfbn value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 2800 1770 0 1 {name=l205 lab=fbn}
C {lab_pin.sym} 2800 1830 0 1 {name=l206 lab=outn}
C {isource.sym} 3000 1800 0 0 {name=Ifbn value="dc 0 ac 0"}
C {lab_pin.sym} 3000 1770 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3000 1830 0 1 {name=l208 lab=fbn}
C {vsource.sym} 2800 2100 0 0 {name=Vcm value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 2800 2070 0 1 {name=l209 lab=pcmg}
C {lab_pin.sym} 2800 2130 0 1 {name=l210 lab=pcm}
C {isource.sym} 3000 2100 0 0 {name=Icm value="dc 0 ac 0"}
C {lab_pin.sym} 3000 2070 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3000 2130 0 1 {name=l212 lab=pcmg}
T {zero-volt and zero-amp probes where the stability bench breaks the loops;
a short and an open in every other run} 3100 1480 0 0 0.2 0.2 {}
