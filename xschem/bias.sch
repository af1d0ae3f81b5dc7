v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -1400 -560 0 0 {name=p2 lab=bias_en}
C {opin.sym} -1400 -520 0 0 {name=p3 lab=vcmo}
C {opin.sym} -1400 -480 0 0 {name=p4 lab=ib_lnta}
C {opin.sym} -1400 -440 0 0 {name=p5 lab=ib_tia_i}
C {opin.sym} -1400 -400 0 0 {name=p6 lab=ib_tia_q}
C {iopin.sym} -1400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1400 -320 0 0 {name=p8 lab=vss}
T {bias: iref diode, enable pass gate, 20 uA mirrors, vcmo and the block currents} -1400 -800 0 0 0.4 0.4 {}
T {drawn by tools/bias_sch.py, which is the source} -1400 -740 0 0 0.25 0.25 {}
C {lab_pin.sym} -1080 -100 0 1 {name=l1 lab=vdd}
N -1080 -100 -1080 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -50 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} -1080 -50 0 1 {name=l2 lab=vdd}
T {enable inverter, p twice the n} -990 -60 0 0 0.2 0.2 {}
N -1080 -20 -1080 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 30 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} -1080 30 0 1 {name=l3 lab=vss}
T {minimum size} -990 20 0 0 0.2 0.2 {}
N -1080 60 -1080 80 {}
C {lab_pin.sym} -1080 80 0 1 {name=l4 lab=vss}
N -1120 -50 -1120 -20 {}
N -1120 -20 -1120 30 {}
N -1180 -20 -1120 -20 {}
C {lab_pin.sym} -1180 -20 0 0 {name=l5 lab=bias_en}
N -1080 -20 -960 -20 {}
C {lab_pin.sym} -960 -20 0 1 {name=l6 lab=bias_enb}
T {iref diode and enable} -700 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} -580 200 0 1 {name=l7 lab=vss}
T {iref diode, 20 uA, never switched
long and narrow to stay out of weak inversion} -490 190 0 0 0.2 0.2 {}
N -580 230 -580 250 {}
C {lab_pin.sym} -580 250 0 1 {name=l8 lab=vss}
N -720 100 -620 100 {}
N -620 100 -580 100 {}
N -580 100 -580 170 {}
C {lab_pin.sym} -720 100 0 0 {name=l9 lab=iref}
N -620 100 -620 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=2.58u pd=2.58u}
C {lab_pin.sym} -270 0 0 0 {name=l10 lab=bias_enb}
C {lab_pin.sym} -230 0 0 1 {name=l11 lab=vdd}
T {pass gate, the pmos
carries it at slow_cold} -140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 130 0 0 0 {name=l12 lab=bias_en}
C {lab_pin.sym} 170 0 0 1 {name=l13 lab=vss}
T {no dc current,
minimum size} 260 -10 0 0 0.2 0.2 {}
N -580 100 -230 100 {}
N -230 100 170 100 {}
N -230 100 -230 30 {}
N -230 -30 -230 -60 {}
N 170 100 170 30 {}
N 170 -30 170 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=bias_enb}
C {lab_pin.sym} 620 200 0 1 {name=l15 lab=vss}
T {mirror gates to vss
when off} 710 190 0 0 0.2 0.2 {}
N 620 230 620 250 {}
C {lab_pin.sym} 620 250 0 1 {name=l16 lab=vss}
N -230 -60 170 -60 {}
N 170 -60 620 -60 {}
N 620 -60 980 -60 {}
N 620 -60 620 170 {}
C {lab_pin.sym} 980 -60 0 1 {name=l17 lab=nbias}
T {20 uA mirrors} 900 -420 0 0 0.3 0.3 {}
N 980 -60 980 200 {}
N 980 200 980 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 1020 200 0 1 {name=l18 lab=vss}
T {20 uA into the pmos diode} 1110 190 0 0 0.2 0.2 {}
N 1020 230 1020 250 {}
C {lab_pin.sym} 1020 250 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 1520 200 0 1 {name=l20 lab=vss}
T {20 uA sink, 1:1} 1610 190 0 0 0.2 0.2 {}
N 1520 230 1520 250 {}
C {lab_pin.sym} 1520 250 0 1 {name=l21 lab=vss}
N 1480 200 1480 300 {}
N 1520 170 1520 100 {}
C {lab_pin.sym} 1520 100 0 1 {name=l22 lab=ib_tia_i}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.58p ps=5.16u pd=0.58u}
C {lab_pin.sym} 1920 200 0 1 {name=l23 lab=vss}
T {20 uA sink, 1:1} 2010 190 0 0 0.2 0.2 {}
N 1920 230 1920 250 {}
C {lab_pin.sym} 1920 250 0 1 {name=l24 lab=vss}
N 1880 200 1880 300 {}
N 1920 170 1920 100 {}
C {lab_pin.sym} 1920 100 0 1 {name=l25 lab=ib_tia_q}
N 980 300 1230 300 {}
N 1230 300 1480 300 {}
N 1480 300 1880 300 {}
C {sg13g2_pr/cap_cpara.sym} 1230 360 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1230 390 0 1 {name=l26 lab=vss}
T {estimated wire load} 1350 350 0 0 0.2 0.2 {}
N 1230 300 1230 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 1020 -200 0 1 {name=l27 lab=vdd}
T {pmos diode, 20 uA} 1110 -210 0 0 0.2 0.2 {}
N 1020 -230 1020 -250 {}
C {lab_pin.sym} 1020 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 480 -200 0 0 {name=l29 lab=bias_en}
C {lab_pin.sym} 520 -200 0 1 {name=l30 lab=vdd}
T {pmos gates to vdd
when off} 610 -210 0 0 0.2 0.2 {}
N 520 -230 520 -250 {}
C {lab_pin.sym} 520 -250 0 1 {name=l31 lab=vdd}
N 520 -170 520 -120 {}
N 520 -120 940 -120 {}
N 940 -120 1020 -120 {}
N 1020 -170 1020 -120 {}
N 1020 -120 1020 0 {}
N 1020 0 1020 170 {}
N 940 -120 940 -290 {}
N 940 -290 980 -290 {}
N 980 -290 980 -200 {}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=pbias}
T {vcmo and lnta bias} 2300 -420 0 0 0.3 0.3 {}
N 980 -290 1230 -290 {}
N 1230 -290 2380 -290 {}
N 2380 -290 3180 -290 {}
C {sg13g2_pr/cap_cpara.sym} 1230 -230 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1230 -200 0 1 {name=l33 lab=vss}
T {estimated wire load} 1350 -240 0 0 0.2 0.2 {}
N 1230 -290 1230 -260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M10 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 2420 -200 0 1 {name=l34 lab=vdd}
T {20 uA into 30 kohm} 2510 -210 0 0 0.2 0.2 {}
N 2420 -230 2420 -250 {}
C {lab_pin.sym} 2420 -250 0 1 {name=l35 lab=vdd}
N 2380 -200 2380 -290 {}
N 2420 -170 2420 -80 {}
N 2420 -80 2600 -80 {}
N 2600 -80 2760 -80 {}
C {lab_pin.sym} 2760 -80 0 1 {name=l36 lab=vcmo}
N 2420 -80 2420 -10 {}
C {sg13g2_pr/cap_cmim.sym} 2420 20 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l37 lab=vss}
T {2 pF, holds vcmo against
the cmfb gates} 2070 -10 0 0 0.2 0.2 {}
N 2600 -80 2600 -10 {}
C {sg13g2_pr/rppd.sym} 2600 20 0 0 {name=R1 w=1u l=117.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 50 0 1 {name=l38 lab=vss}
T {30.5 kohm sets 0.6 V with 19.6 uA
w = 1u for accuracy} 2640 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=M11 l=2u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.56p ad=17.4p ps=17.28u pd=8.7u}
C {lab_pin.sym} 3220 -200 0 1 {name=l39 lab=vdd}
T {300 uA, ratio 15} 3310 -210 0 0 0.2 0.2 {}
N 3220 -230 3220 -250 {}
C {lab_pin.sym} 3220 -250 0 1 {name=l40 lab=vdd}
N 3180 -200 3180 -290 {}
N 3220 -170 3220 -80 {}
C {lab_pin.sym} 3220 -80 0 1 {name=l41 lab=ib_lnta}
