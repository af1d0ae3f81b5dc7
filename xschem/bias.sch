v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=bias_en}
C {opin.sym} -600 -520 0 0 {name=p3 lab=vcmo}
C {opin.sym} -600 -480 0 0 {name=p4 lab=ib_lnta}
C {opin.sym} -600 -440 0 0 {name=p5 lab=ib_tia_i}
C {opin.sym} -600 -400 0 0 {name=p6 lab=ib_tia_q}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
T {iref diode; 20 uA, long and narrow to stay out of weak inversion; never switched} -240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {no dc current; minimum size} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=bias_enb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdd}
T {pass gate; the pmos carries it at slow_cold} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=bias_enb}
C {lab_pin.sym} 320 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l16 lab=vss}
T {mirror gates to vss when off} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {20 uA into the pmos diode} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M6 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=ib_tia_i}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vss}
T {20 uA sink, 1:1} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=ib_tia_q}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
T {20 uA sink, 1:1} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
T {pmos diode, 20 uA} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=bias_en}
C {lab_pin.sym} 320 -170 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 320 -200 0 1 {name=l36 lab=vdd}
T {pmos gates to vdd when off} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M10 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=vcmo}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=vdd}
T {20 uA into 30 kohm} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M11 l=2u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.56p ad=17.4p ps=17.28u pd=8.7u}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=ib_lnta}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
T {300 uA, ratio 15} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1u l=117.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l45 lab=vcmo}
C {lab_pin.sym} 900 30 0 1 {name=l46 lab=vss}
T {30.5 kohm sets 0.6 V with 19.6 uA; w = 1u for accuracy} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l47 lab=vcmo}
C {lab_pin.sym} 1100 30 0 1 {name=l48 lab=vss}
T {2 pF; holds vcmo against the cmfb gates} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} -280 370 0 1 {name=l49 lab=bias_enb}
C {lab_pin.sym} -320 400 0 0 {name=l50 lab=bias_en}
C {lab_pin.sym} -280 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -280 400 0 1 {name=l52 lab=vss}
T {minimum size} -240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 260 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} -280 230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -320 260 0 0 {name=l54 lab=bias_en}
C {lab_pin.sym} -280 290 0 1 {name=l55 lab=bias_enb}
C {lab_pin.sym} -280 260 0 1 {name=l56 lab=vdd}
T {enable inverter} -240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 270 0 1 {name=l57 lab=nbias}
C {lab_pin.sym} -100 330 0 1 {name=l58 lab=vss}
T {estimated wire loads} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -350 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -380 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 400 -320 0 1 {name=l60 lab=vss}
