v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=gate}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=source}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=drain}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=ib}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=en}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29p ad=27.84p ps=22.5u pd=13.92u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=drain}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=cascode}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {same size as M1; source 0.36 to 0.41 V} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29p ad=27.84p ps=22.5u pd=13.92u}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {4.7 mA at gm/id 10; sets gm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l9 lab=gate}
C {lab_pin.sym} -200 130 0 1 {name=l10 lab=source}
T {cex 1.4 pF; sets omega_T,eff for 80 mS} -160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.13u w=12.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.378p ad=2.378p ps=5.26u pd=5.26u}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=replica_mid}
C {lab_pin.sym} 480 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 520 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=vss}
T {replica of M1, diode through M9; three 4.1u fingers, 1/15.6 of M1 centres 4.7 mA from 300 uA; 4.5% sigma at slow_cold} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M9 l=0.13u w=12.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.378p ad=2.378p ps=5.26u pd=5.26u}
C {lab_pin.sym} 520 -230 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 480 -200 0 0 {name=l48 lab=cascode}
C {lab_pin.sym} 520 -170 0 1 {name=l49 lab=replica_mid}
C {lab_pin.sym} 520 -200 0 1 {name=l50 lab=vss}
T {replica of M2, same ratio; holds the replica drain at mid} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l15 lab=ib}
C {lab_pin.sym} 400 -370 0 1 {name=l16 lab=gate}
T {10 kohm; isolates the gate at RF} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 700 90 0 1 {name=l18 lab=vss}
T {filters replica and ib noise} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.48p ad=2.32p ps=9.74u pd=1.16u}
C {lab_pin.sym} 920 -230 0 1 {name=l51 lab=cascode}
C {lab_pin.sym} 880 -200 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 920 -170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l54 lab=cascode}
T {follower; cascode gates one pmos vgs above ib, so M9 holds the replica drain near mid at fast_hot; 16u in 4u fingers for a low vgs} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} -380 270 0 1 {name=l19 lab=gate}
C {lab_pin.sym} -420 300 0 0 {name=l20 lab=enb}
C {lab_pin.sym} -380 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l22 lab=vss}
T {gate pull-down} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=cascode}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=vss}
T {cascode gate pull-down} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=cascode}
C {lab_pin.sym} 320 160 0 1 {name=l30 lab=vdd}
T {follower load, 0.3 to 24 uA; pulls the cascode gates near vdd at slow_cold, where the follower is off} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l31 lab=cascode}
C {lab_pin.sym} 600 330 0 1 {name=l32 lab=vss}
T {2 pF; rf ground for the cascode gates} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} -380 570 0 1 {name=l33 lab=enb}
C {lab_pin.sym} -420 600 0 0 {name=l34 lab=en}
C {lab_pin.sym} -380 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=l36 lab=vss}
T {minimum size, no load but two gates} -340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 460 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} -380 430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -420 460 0 0 {name=l38 lab=en}
C {lab_pin.sym} -380 490 0 1 {name=l39 lab=enb}
C {lab_pin.sym} -380 460 0 1 {name=l40 lab=vdd}
T {enable inverter} -340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -320 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 -350 0 1 {name=l41 lab=drain}
C {lab_pin.sym} 200 -290 0 1 {name=l42 lab=vss}
T {estimated wire loads} 240 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -80 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -110 0 1 {name=l43 lab=gate}
C {lab_pin.sym} -300 -50 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 100 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l45 lab=source}
C {lab_pin.sym} 200 130 0 1 {name=l46 lab=vss}
