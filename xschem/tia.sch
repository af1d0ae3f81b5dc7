v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vcmo}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {tia: Rf-Cf transimpedance amplifier, two-stage Miller with CMFB} -400 -800 0 0 0.4 0.4 {}
T {drawn by tools/tia_sch.py, which is the source} -400 -740 0 0 0.25 0.25 {}
T {enable and bias} 80 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 200 60 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {lab_pin.sym} 200 200 0 1 {name=l2 lab=vss}
T {enable inverter} 230 263 0 0 0.2 0.2 {}
N 200 30 200 0 {}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=vdd}
N 200 230 200 560 {}
C {lab_pin.sym} 200 560 0 1 {name=l4 lab=vss}
N 200 90 200 130 {}
N 200 130 200 170 {}
N 160 60 160 130 {}
N 160 130 160 200 {}
N 100 130 160 130 {}
C {lab_pin.sym} 100 130 0 0 {name=l5 lab=en}
N 200 130 300 130 {}
N 300 130 300 300 {}
N 300 300 400 300 {}
C {lab_pin.sym} 300 130 0 1 {name=l6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 440 300 0 1 {name=l7 lab=vss}
T {pulls nb low
when disabled} 480 376 0 0 0.2 0.2 {}
N 440 330 440 560 {}
C {lab_pin.sym} 440 560 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 1 {name=MB2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 700 60 0 0 {name=l9 lab=vdd}
T {20 uA into the
nmos bias diode} 532 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MB3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 700 200 0 1 {name=l10 lab=vss}
T {nmos bias diode} 710 263 0 0 0.2 0.2 {}
N 700 30 700 0 {}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=vdd}
N 700 230 700 560 {}
C {lab_pin.sym} 700 560 0 1 {name=l12 lab=vss}
N 700 90 700 130 {}
N 700 130 700 170 {}
N 440 270 440 130 {}
N 440 130 660 130 {}
N 660 130 700 130 {}
N 660 130 660 200 {}
C {lab_pin.sym} 440 130 0 0 {name=l13 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 60 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 960 60 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1000 60 0 1 {name=l15 lab=vdd}
T {wide header, small
drop at 20 uA} 1090 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=MB1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=vdd}
T {20 uA diode from ib,
unit of every pmos mirror} 1090 186 0 0 0.2 0.2 {}
N 1000 30 1000 0 {}
C {lab_pin.sym} 1000 0 0 1 {name=l17 lab=vdd}
N 1000 90 1000 110 {}
N 1000 110 1000 170 {}
C {lab_pin.sym} 1000 110 0 1 {name=l18 lab=head}
N 1000 230 1000 260 {}
N 960 200 960 260 {}
N 740 60 860 60 {}
N 860 60 860 260 {}
N 860 260 960 260 {}
N 960 260 1000 260 {}
C {lab_pin.sym} 860 260 0 0 {name=l19 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 60 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1260 60 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1300 60 0 1 {name=l21 lab=vdd}
T {pulls the mirror
gates to vdd
when disabled} 1390 39 0 0 0.2 0.2 {}
N 1300 30 1300 0 {}
C {lab_pin.sym} 1300 0 0 1 {name=l22 lab=vdd}
N 1300 90 1300 260 {}
N 1000 260 1300 260 {}
N 1300 260 1500 260 {}
N 1500 260 1500 60 {}
T {input pair and first stage} 1600 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 60 0 0 {name=M0 l=0.5u w=8u ng=2 m=15 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 2100 60 0 1 {name=l23 lab=vdd}
T {300 uA tail, 15 units, L = 0.5u
keeps vsd near 0.3 V at slow_cold} 2190 46 0 0 0.2 0.2 {}
N 2100 30 2100 0 {}
C {lab_pin.sym} 2100 0 0 1 {name=l24 lab=vdd}
N 1500 60 2060 60 {}
N 2100 90 2100 110 {}
N 2100 110 2100 130 {}
N 2100 130 2100 170 {}
C {lab_pin.sym} 2100 110 0 0 {name=l25 lab=tail}
N 2100 130 2180 130 {}
N 2180 130 2450 130 {}
N 2450 130 2720 130 {}
N 2720 130 2800 130 {}
N 2800 130 2800 170 {}
N 2450 130 2450 150 {}
C {sg13g2_pr/cap_cpara.sym} 2450 180 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2450 210 0 1 {name=l26 lab=vss}
T {wire load} 2465 213 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=M1 l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.95p ad=14.5p ps=16.38u pd=5.8u}
T {long channel, body tied to
the source for the 0.2 V input} 2200 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 200 0 1 {name=M2 l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.95p ad=14.5p ps=16.38u pd=5.8u}
T {as M1, wide for gm
at 150 uA a side} 2600 186 0 0 0.2 0.2 {}
N 2100 200 2180 200 {}
N 2180 200 2180 130 {}
N 2800 200 2720 200 {}
N 2720 200 2720 130 {}
N 1600 200 1700 200 {}
N 1700 200 1800 200 {}
N 1800 200 1920 200 {}
N 1920 200 2060 200 {}
C {lab_pin.sym} 1600 200 0 0 {name=l27 lab=inp}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=R9 w=2u l=7.445u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rsh = Rf/2 puts the
inputs at vcmo/3} 1660 336 0 0 0.2 0.2 {}
N 1700 200 1700 230 {}
C {lab_pin.sym} 1700 290 0 1 {name=l28 lab=vss}
N 1920 200 1920 220 {}
C {sg13g2_pr/cap_cpara.sym} 1920 250 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l29 lab=vss}
T {wire load} 1935 283 0 0 0.2 0.2 {}
N 2840 200 2940 200 {}
N 2940 200 3060 200 {}
N 3060 200 3180 200 {}
N 3180 200 3260 200 {}
C {lab_pin.sym} 3260 200 0 1 {name=l30 lab=inn}
C {sg13g2_pr/rppd.sym} 3060 260 0 0 {name=R10 w=2u l=7.445u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R9} 2990 253 0 0 0.2 0.2 {}
N 3060 200 3060 230 {}
C {lab_pin.sym} 3060 290 0 1 {name=l31 lab=vss}
N 3180 200 3180 220 {}
C {sg13g2_pr/cap_cpara.sym} 3180 250 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3180 280 0 1 {name=l32 lab=vss}
T {wire load} 3195 283 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 440 0 1 {name=M3 l=1u w=8u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2100 440 0 0 {name=l33 lab=vss}
T {load holds the stage
drains near 0.4 V} 2160 496 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 440 0 0 {name=M4 l=1u w=8u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2800 440 0 1 {name=l34 lab=vss}
T {as M3} 2890 433 0 0 0.2 0.2 {}
N 2100 230 2100 310 {}
N 2100 310 2100 340 {}
N 2100 340 2100 390 {}
N 2100 390 2100 410 {}
N 2800 230 2800 340 {}
N 2800 340 2800 390 {}
N 2800 390 2800 410 {}
C {sg13g2_pr/rhigh.sym} 2220 400 0 0 {name=R1 w=1u l=70.47u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {local common mode
of the first stage} 2350 386 0 0 0.2 0.2 {}
N 2100 340 2220 340 {}
N 2220 340 2220 370 {}
N 2220 430 2220 440 {}
N 2100 470 2100 560 {}
C {lab_pin.sym} 2100 560 0 1 {name=l35 lab=vss}
C {sg13g2_pr/rhigh.sym} 2680 400 0 0 {name=R2 w=1u l=70.47u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as R1} 2614 393 0 0 0.2 0.2 {}
N 2800 340 2680 340 {}
N 2680 340 2680 370 {}
N 2680 430 2680 440 {}
N 2800 470 2800 560 {}
C {lab_pin.sym} 2800 560 0 1 {name=l36 lab=vss}
N 2140 440 2220 440 {}
N 2220 440 2450 440 {}
N 2450 440 2680 440 {}
N 2680 440 2760 440 {}
N 2450 440 2450 480 {}
C {lab_pin.sym} 2450 480 0 1 {name=l37 lab=cmloc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 440 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1720 440 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1760 440 0 1 {name=l39 lab=vss}
T {turns the output
nmos off when disabled} 1790 516 0 0 0.2 0.2 {}
N 1760 410 1760 390 {}
N 1760 390 1920 390 {}
N 1920 390 2100 390 {}
N 1760 470 1760 560 {}
C {lab_pin.sym} 1760 560 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 440 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3100 440 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 3140 440 0 1 {name=l42 lab=vss}
T {as MS5} 3170 523 0 0 0.2 0.2 {}
N 3140 410 3140 390 {}
N 3140 390 2980 390 {}
N 2980 390 2800 390 {}
N 3140 470 3140 560 {}
C {lab_pin.sym} 3140 560 0 1 {name=l43 lab=vss}
N 1920 390 1920 410 {}
C {sg13g2_pr/cap_cpara.sym} 1920 440 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l44 lab=vss}
T {wire load} 1935 473 0 0 0.2 0.2 {}
N 2980 390 2980 410 {}
C {sg13g2_pr/cap_cpara.sym} 2980 440 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2980 470 0 1 {name=l45 lab=vss}
T {wire load} 2995 473 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 390 0 0 {name=l46 lab=stagep}
T {output stage} 3500 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 60 0 0 {name=M5 l=0.3u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 3900 60 0 1 {name=l47 lab=vdd}
T {mirrors the cmfb diode, carries
the Rf and Rsh current too} 3990 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 60 0 0 {name=M7 l=0.3u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 4600 60 0 1 {name=l48 lab=vdd}
T {as M5} 4690 53 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 440 0 0 {name=M6 l=1u w=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 3900 440 0 1 {name=l49 lab=vss}
T {ratioed to the stage load,
sets the output current} 3990 426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 440 0 1 {name=M8 l=1u w=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=8.58u pd=8.58u}
C {lab_pin.sym} 4600 440 0 0 {name=l50 lab=vss}
T {as M6} 4484 433 0 0 0.2 0.2 {}
N 3900 30 3900 0 {}
C {lab_pin.sym} 3900 0 0 1 {name=l51 lab=vdd}
N 3900 90 3900 120 {}
N 3900 120 3900 160 {}
N 3900 160 3900 270 {}
N 3900 270 3900 410 {}
N 3900 470 3900 490 {}
C {lab_pin.sym} 3900 490 0 1 {name=l52 lab=vss}
N 4600 30 4600 0 {}
C {lab_pin.sym} 4600 0 0 1 {name=l53 lab=vdd}
N 4600 90 4600 120 {}
N 4600 120 4600 160 {}
N 4600 160 4600 270 {}
N 4600 270 4600 410 {}
N 4600 470 4600 490 {}
C {lab_pin.sym} 4600 490 0 1 {name=l54 lab=vss}
N 3860 60 3860 -60 {}
N 3860 -60 4560 -60 {}
N 4560 -60 4560 60 {}
C {lab_pin.sym} 4560 -60 0 1 {name=l55 lab=pcmg}
N 2100 310 3480 310 {}
N 3480 310 3480 440 {}
N 3480 440 3640 440 {}
N 3640 440 3860 440 {}
N 3140 390 3220 390 {}
N 3220 390 3220 480 {}
N 3220 480 3220 520 {}
N 3220 520 5000 520 {}
N 5000 520 5000 440 {}
N 5000 440 4860 440 {}
N 4860 440 4640 440 {}
C {lab_pin.sym} 3220 480 0 1 {name=l56 lab=stagen}
C {sg13g2_pr/rppd.sym} 3640 380 2 1 {name=R3 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor moves
the zero into the lhp} 3486 366 0 0 0.2 0.2 {}
N 3640 410 3640 440 {}
C {sg13g2_pr/cap_cmim.sym} 3640 300 2 1 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {Miller capacitor, 2 pF} 3486 293 0 0 0.2 0.2 {}
N 3640 350 3640 340 {}
N 3640 340 3640 330 {}
N 3640 270 3900 270 {}
C {lab_pin.sym} 3640 340 0 0 {name=l57 lab=zp}
C {sg13g2_pr/rppd.sym} 4860 380 2 1 {name=R4 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R3} 4794 373 0 0 0.2 0.2 {}
N 4860 410 4860 440 {}
C {sg13g2_pr/cap_cmim.sym} 4860 300 2 1 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {as C1} 4794 293 0 0 0.2 0.2 {}
N 4860 350 4860 340 {}
N 4860 340 4860 330 {}
N 4860 270 4600 270 {}
C {lab_pin.sym} 4860 340 0 1 {name=l58 lab=zn}
C {sg13g2_pr/rhigh.sym} 4000 220 0 0 {name=R5 w=1u l=35.18u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 3900 160 4000 160 {}
N 4000 160 4140 160 {}
N 4000 160 4000 190 {}
N 4000 250 4000 280 {}
C {sg13g2_pr/cap_cmim.sym} 4140 220 0 0 {name=C3 model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
N 4140 160 4140 190 {}
N 4140 250 4140 280 {}
T {output sense, light
against the 20 kohm load} 3980 306 0 0 0.2 0.2 {}
T {bypass keeps
the sense fast} 4120 306 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4500 220 0 0 {name=R6 w=1u l=35.18u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 4600 160 4500 160 {}
N 4500 160 4360 160 {}
N 4500 160 4500 190 {}
N 4500 250 4500 280 {}
C {sg13g2_pr/cap_cmim.sym} 4360 220 0 0 {name=C4 model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
N 4360 160 4360 190 {}
N 4360 250 4360 280 {}
T {as R5} 4480 313 0 0 0.2 0.2 {}
T {as C3} 4340 313 0 0 0.2 0.2 {}
N 4000 280 4140 280 {}
N 4140 280 4250 280 {}
N 4250 280 4360 280 {}
N 4360 280 4500 280 {}
N 4250 280 4250 320 {}
C {lab_pin.sym} 4250 320 0 1 {name=l59 lab=cms}
N 3900 120 3760 120 {}
C {lab_pin.sym} 3760 120 0 0 {name=l60 lab=outp}
C {vsource.sym} 3760 20 0 0 {name=Vfbp value="dc 0 ac 0" savecurrent=false}
T {stability bench
breaks the loop here} 3636 6 0 0 0.2 0.2 {}
N 3760 120 3760 50 {}
N 3760 -10 3760 -100 {}
N 3760 -100 3760 -160 {}
N 3760 -100 3660 -100 {}
C {isource.sym} 3660 -70 2 1 {name=Ifbp value="dc 0 ac 0"}
C {lab_pin.sym} 3660 -40 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3660 -100 0 0 {name=l62 lab=fbp}
N 3760 120 3760 140 {}
C {sg13g2_pr/cap_cpara.sym} 3760 170 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3760 200 0 1 {name=l63 lab=vss}
T {wire load} 3775 203 0 0 0.2 0.2 {}
N 3760 -160 2940 -160 {}
N 2940 -160 2940 -140 {}
C {sg13g2_pr/rppd.sym} 2940 -80 2 1 {name=R8 w=2u l=15.16u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 2874 -87 0 0 0.2 0.2 {}
N 2940 -140 2940 -110 {}
N 2940 -50 2940 -20 {}
N 2940 -20 2940 200 {}
C {sg13g2_pr/cap_cmim.sym} 3040 -80 2 1 {name=C6 model=cap_cmim w=57.68u l=57.68u m=4 spiceprefix=X}
T {as C5} 3170 -87 0 0 0.2 0.2 {}
N 2940 -140 3040 -140 {}
N 3040 -140 3040 -110 {}
N 3040 -50 3040 -20 {}
N 3040 -20 2940 -20 {}
T {common-mode feedback} 5200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 60 0 0 {name=M12 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 5300 60 0 1 {name=l64 lab=vdd}
T {diode load} 5390 53 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 60 0 1 {name=M13 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {lab_pin.sym} 5800 60 0 0 {name=l65 lab=vdd}
T {diode, sets the
output pmos gates} 5622 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 200 0 0 {name=M9 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=2.9p ps=11.74u pd=1.16u}
C {lab_pin.sym} 5260 200 0 0 {name=l66 lab=cms}
C {lab_pin.sym} 5300 200 0 1 {name=l67 lab=vss}
T {L = 1u lowers Vt
at the 0.6 V input} 5390 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 200 0 1 {name=M10 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=2.9p ps=11.74u pd=1.16u}
C {lab_pin.sym} 5840 200 0 1 {name=l68 lab=vcmo}
C {lab_pin.sym} 5800 200 0 0 {name=l69 lab=vss}
T {as M9} 5684 193 0 0 0.2 0.2 {}
N 5300 30 5300 0 {}
C {lab_pin.sym} 5300 0 0 1 {name=l70 lab=vdd}
N 5300 90 5300 120 {}
N 5300 120 5300 170 {}
N 5260 60 5260 120 {}
N 5260 120 5300 120 {}
N 5300 230 5300 300 {}
N 5300 300 5550 300 {}
N 5800 30 5800 0 {}
C {lab_pin.sym} 5800 0 0 1 {name=l71 lab=vdd}
N 5800 90 5800 120 {}
N 5800 120 5800 170 {}
N 5840 60 5840 120 {}
N 5840 120 5800 120 {}
N 5800 230 5800 300 {}
N 5800 300 5550 300 {}
C {lab_pin.sym} 5300 120 0 1 {name=l72 lab=pcmd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5530 440 0 0 {name=M11 l=0.5u w=8u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.16p ps=9.16u pd=0.58u}
C {lab_pin.sym} 5510 440 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 5550 440 0 1 {name=l74 lab=vss}
T {60 uA cmfb tail, 3 units} 5640 433 0 0 0.2 0.2 {}
N 5550 300 5550 340 {}
N 5550 340 5550 410 {}
C {lab_pin.sym} 5550 340 0 1 {name=l75 lab=cmtail}
N 5550 470 5550 560 {}
C {lab_pin.sym} 5550 560 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 60 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {lab_pin.sym} 6060 60 0 0 {name=l77 lab=en}
C {lab_pin.sym} 6100 60 0 1 {name=l78 lab=vdd}
T {turns the output
pmos off when disabled} 6190 46 0 0 0.2 0.2 {}
N 6100 30 6100 0 {}
C {lab_pin.sym} 6100 0 0 1 {name=l79 lab=vdd}
N 5840 120 5980 120 {}
N 5980 120 6100 120 {}
N 6100 120 6400 120 {}
N 6100 90 6100 120 {}
N 5980 120 5980 140 {}
C {sg13g2_pr/cap_cpara.sym} 5980 170 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5980 200 0 1 {name=l80 lab=vss}
T {wire load} 5995 203 0 0 0.2 0.2 {}
C {lab_pin.sym} 6400 120 0 1 {name=l81 lab=pcm}
C {vsource.sym} 6400 60 0 0 {name=Vcm value="dc 0 ac 0" savecurrent=false}
N 6400 120 6400 90 {}
N 6400 30 6400 -20 {}
N 6400 -20 6520 -20 {}
C {isource.sym} 6520 10 2 1 {name=Icm value="dc 0 ac 0"}
C {lab_pin.sym} 6520 40 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 6400 -20 0 0 {name=l83 lab=pcmg}
T {zero-volt and zero-amp probes where the stability bench
breaks the loops, a short and an open in every other run} 6440 -114 0 0 0.2 0.2 {}
N 4600 120 4740 120 {}
C {lab_pin.sym} 4740 120 0 1 {name=l84 lab=outn}
C {vsource.sym} 4740 20 0 0 {name=Vfbn value="dc 0 ac 0" savecurrent=false}
T {stability bench
breaks the loop here} 4840 6 0 0 0.2 0.2 {}
N 4740 120 4740 50 {}
N 4740 -10 4740 -100 {}
N 4740 -100 4740 -240 {}
N 4740 -100 4840 -100 {}
C {isource.sym} 4840 -70 2 1 {name=Ifbn value="dc 0 ac 0"}
C {lab_pin.sym} 4840 -40 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 4840 -100 0 1 {name=l86 lab=fbn}
N 4740 120 4740 140 {}
C {sg13g2_pr/cap_cpara.sym} 4740 170 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4740 200 0 1 {name=l87 lab=vss}
T {wire load} 4755 203 0 0 0.2 0.2 {}
N 4740 -240 1800 -240 {}
N 1800 -240 1800 -140 {}
C {sg13g2_pr/rppd.sym} 1800 -80 2 1 {name=R7 w=2u l=15.16u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf = 2 kohm} 1703 -87 0 0 0.2 0.2 {}
N 1800 -140 1800 -110 {}
N 1800 -50 1800 -20 {}
N 1800 -20 1800 200 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -80 2 1 {name=C5 model=cap_cmim w=57.68u l=57.68u m=4 spiceprefix=X}
T {Cf = 20 pF for
the 4 MHz pole} 2030 -94 0 0 0.2 0.2 {}
N 1800 -140 1900 -140 {}
N 1900 -140 1900 -110 {}
N 1900 -50 1900 -20 {}
N 1900 -20 1800 -20 {}
