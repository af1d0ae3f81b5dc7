v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -600 0 0 {name=p1 lab=gate}
C {iopin.sym} -1400 -560 0 0 {name=p2 lab=source}
C {iopin.sym} -1400 -520 0 0 {name=p3 lab=drain}
C {ipin.sym} -1400 -480 0 0 {name=p4 lab=ib}
C {ipin.sym} -1400 -440 0 0 {name=p5 lab=en}
C {iopin.sym} -1400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1400 -360 0 0 {name=p7 lab=vss}
T {lnta: inductively degenerated cascode, gate bias from a cascoded replica} -1400 -800 0 0 0.4 0.4 {}
T {drawn by tools/lnta_sch.py, which is the source. Edit sizes there.} -1400 -740 0 0 0.25 0.25 {}
T {enable} -1080 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} -980 0 0 1 {name=l1 lab=vdd}
T {enable inverter} -890 -7 0 0 0.2 0.2 {}
N -980 30 -980 50 {}
N -980 50 -980 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} -980 100 0 1 {name=l2 lab=vss}
T {minimum size, enb drives three small gates} -890 93 0 0 0.2 0.2 {}
N -980 -30 -980 -120 {}
C {lab_pin.sym} -980 -120 0 1 {name=l3 lab=vdd}
N -980 130 -980 340 {}
C {lab_pin.sym} -980 340 0 1 {name=l4 lab=vss}
N -1020 0 -1020 50 {}
N -1020 50 -1020 100 {}
N -1020 50 -1080 50 {}
C {lab_pin.sym} -1080 50 0 0 {name=l5 lab=en}
N -980 50 -920 50 {}
C {lab_pin.sym} -920 50 0 1 {name=l6 lab=enb}
T {replica bias} -580 -240 0 0 0.3 0.3 {}
C {lab_pin.sym} -500 0 0 0 {name=l7 lab=ib}
N -500 0 -400 0 {}
N -400 0 -50 0 {}
N -50 0 590 0 {}
N 590 0 670 0 {}
C {sg13g2_pr/cap_cmim.sym} -400 30 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {filters replica and ib noise} -270 23 0 0 0.2 0.2 {}
N -400 60 -400 340 {}
C {lab_pin.sym} -400 340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -50 30 0 0 {name=R1 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, isolates the gate at RF} 120 23 0 0 0.2 0.2 {}
N -50 60 -50 120 {}
C {lab_pin.sym} -50 120 0 1 {name=l9 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 690 50 0 1 {name=M9 l=0.13u w=12.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.378p ad=2.378p ps=5.26u pd=5.26u}
C {lab_pin.sym} 670 50 0 0 {name=l10 lab=vss}
N 670 80 670 100 {}
N 670 100 670 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 150 0 0 {name=M3 l=0.13u w=12.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.378p ad=2.378p ps=5.26u pd=5.26u}
C {lab_pin.sym} 670 150 0 1 {name=l11 lab=vss}
T {replica of M1 at 1/15.6, diode through M9
centres M1 at 4.7 mA from 300 uA
three 4.1u fingers, 4.5% sigma at slow_cold} 760 129 0 0 0.2 0.2 {}
N 670 180 670 340 {}
C {lab_pin.sym} 670 340 0 1 {name=l12 lab=vss}
N 670 20 670 0 {}
C {lab_pin.sym} 670 100 0 1 {name=l13 lab=replica_mid}
N 590 0 590 150 {}
N 590 150 630 150 {}
T {replica of M2 at the same ratio
holds the replica drain at mid} 740 6 0 0 0.2 0.2 {}
T {cascode gates} 1070 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 0 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1130 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1170 0 0 1 {name=l15 lab=vdd}
T {follower load, 0.3 to 24 uA
pulls the cascode gates near vdd at slow_cold,
where the follower is off} 1260 -21 0 0 0.2 0.2 {}
N 1170 30 1170 50 {}
N 1170 50 1170 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 100 0 0 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.48p ad=2.32p ps=9.74u pd=1.16u}
C {lab_pin.sym} 1130 100 0 0 {name=l16 lab=ib}
T {follower, cascode gates one pmos vgs above ib,
so M9 holds the replica drain near mid at fast_hot
16u in 4u fingers for a low vgs} 1260 79 0 0 0.2 0.2 {}
N 1170 -30 1170 -120 {}
C {lab_pin.sym} 1170 -120 0 1 {name=l17 lab=vdd}
N 1170 130 1170 340 {}
C {lab_pin.sym} 1170 340 0 1 {name=l18 lab=vss}
N 1170 100 1210 100 {}
N 1210 100 1210 50 {}
N 710 50 1170 50 {}
N 1170 50 1210 50 {}
N 1210 50 1670 50 {}
N 1670 50 1950 50 {}
N 1950 50 3290 50 {}
N 3290 50 3430 50 {}
N 3290 50 3290 20 {}
C {lab_pin.sym} 3290 20 0 1 {name=l19 lab=cascode}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1630 80 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1670 80 0 1 {name=l21 lab=vss}
T {cascode gate pull-down} 1760 73 0 0 0.2 0.2 {}
N 1670 110 1670 340 {}
C {lab_pin.sym} 1670 340 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 80 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, rf ground for the cascode gates} 2080 73 0 0 0.2 0.2 {}
N 1950 110 1950 340 {}
C {lab_pin.sym} 1950 340 0 1 {name=l23 lab=vss}
T {gate node and cascode stack} 2320 -240 0 0 0.3 0.3 {}
C {lab_pin.sym} 2400 150 0 0 {name=l24 lab=gate}
N 2400 150 2500 150 {}
N 2500 150 2750 150 {}
N 2750 150 3000 150 {}
N 3000 150 3430 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 180 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2460 180 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 2500 180 0 1 {name=l26 lab=vss}
T {gate pull-down} 2590 173 0 0 0.2 0.2 {}
N 2500 210 2500 340 {}
C {lab_pin.sym} 2500 340 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2750 180 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
T {gate route} 2880 173 0 0 0.2 0.2 {}
N 2750 210 2750 340 {}
C {lab_pin.sym} 2750 340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 180 0 0 {name=C1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
T {cex 1.4 pF sets omega_T,eff for 80 mS} 3130 173 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 50 0 0 {name=M2 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29p ad=27.84p ps=22.5u pd=13.92u}
C {lab_pin.sym} 3470 50 0 1 {name=l29 lab=vss}
T {same size as M1, source at 0.36 to 0.41 V} 3560 43 0 0 0.2 0.2 {}
N 3470 80 3470 100 {}
N 3470 100 3470 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 150 0 0 {name=M1 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29p ad=27.84p ps=22.5u pd=13.92u}
C {lab_pin.sym} 3470 150 0 1 {name=l30 lab=vss}
T {4.7 mA at gm/id 10 sets gm} 3560 143 0 0 0.2 0.2 {}
C {lab_pin.sym} 3470 100 0 1 {name=l31 lab=mid}
N 3470 20 3470 0 {}
N 3470 0 4200 0 {}
N 4200 0 4500 0 {}
C {lab_pin.sym} 4500 0 0 1 {name=l32 lab=drain}
C {sg13g2_pr/cap_cpara.sym} 4200 30 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
T {drain route} 4330 23 0 0 0.2 0.2 {}
N 4200 60 4200 340 {}
C {lab_pin.sym} 4200 340 0 1 {name=l33 lab=vss}
N 3470 180 3470 240 {}
N 3470 240 3900 240 {}
N 3900 240 4050 240 {}
N 3000 210 3000 240 {}
N 3000 240 3470 240 {}
C {lab_pin.sym} 4050 240 0 1 {name=l34 lab=source}
C {sg13g2_pr/cap_cpara.sym} 3900 270 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
T {source route} 4030 263 0 0 0.2 0.2 {}
N 3900 300 3900 340 {}
C {lab_pin.sym} 3900 340 0 1 {name=l35 lab=vss}
