v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=lo2x_p}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=lo2x_n}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=lo_en}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=rf}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=bb0}
C {iopin.sym} -1200 -360 0 0 {name=p7 lab=bb90}
C {iopin.sym} -1200 -320 0 0 {name=p8 lab=bb180}
C {iopin.sym} -1200 -280 0 0 {name=p9 lab=bb270}
C {iopin.sym} -1200 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1200 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -500 0 0 {name=MPinp l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l2 lab=lo2x_p}
C {lab_pin.sym} -780 -470 0 1 {name=l3 lab=clkb_p}
C {lab_pin.sym} -780 -500 0 1 {name=l4 lab=vdd}
T {6u first gate, bias_en low blocks the 2xLO and parks both clocks high} -690 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -370 0 0 {name=MPenp l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 -400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -820 -370 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} -780 -340 0 1 {name=l7 lab=clkb_p}
C {lab_pin.sym} -780 -370 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -240 0 0 {name=MNinp l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 -270 0 1 {name=l9 lab=clkb_p}
C {lab_pin.sym} -820 -240 0 0 {name=l10 lab=lo2x_p}
C {lab_pin.sym} -780 -210 0 1 {name=l11 lab=nand_p}
C {lab_pin.sym} -780 -240 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -110 0 0 {name=MNenp l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 -140 0 1 {name=l13 lab=nand_p}
C {lab_pin.sym} -820 -110 0 0 {name=l14 lab=bias_en}
C {lab_pin.sym} -780 -80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -780 -110 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 20 0 0 {name=MPinn l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 -10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -820 20 0 0 {name=l18 lab=lo2x_n}
C {lab_pin.sym} -780 50 0 1 {name=l19 lab=clkb_n}
C {lab_pin.sym} -780 20 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 150 0 0 {name=MPenn l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -820 150 0 0 {name=l22 lab=bias_en}
C {lab_pin.sym} -780 180 0 1 {name=l23 lab=clkb_n}
C {lab_pin.sym} -780 150 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 280 0 0 {name=MNinn l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 250 0 1 {name=l25 lab=clkb_n}
C {lab_pin.sym} -820 280 0 0 {name=l26 lab=lo2x_n}
C {lab_pin.sym} -780 310 0 1 {name=l27 lab=nand_n}
C {lab_pin.sym} -780 280 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 410 0 0 {name=MNenn l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.34p ad=1.34p ps=9.34u pd=9.34u}
C {lab_pin.sym} -780 380 0 1 {name=l29 lab=nand_n}
C {lab_pin.sym} -820 410 0 0 {name=l30 lab=bias_en}
C {lab_pin.sym} -780 440 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -780 410 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MPbias l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} -80 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -120 -500 0 0 {name=l34 lab=bias_en}
C {lab_pin.sym} -80 -470 0 1 {name=l35 lab=bias_en_b}
C {lab_pin.sym} -80 -500 0 1 {name=l36 lab=vdd}
T {drives the header and the power-down clears} 10 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -370 0 0 {name=MNbias l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -80 -400 0 1 {name=l37 lab=bias_en_b}
C {lab_pin.sym} -120 -370 0 0 {name=l38 lab=bias_en}
C {lab_pin.sym} -80 -340 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -80 -370 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -240 0 0 {name=MPsyncd l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.9p ad=2.9p ps=20.58u pd=20.58u}
C {lab_pin.sym} -80 -270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -120 -240 0 0 {name=l42 lab=lo_en}
C {lab_pin.sym} -80 -210 0 1 {name=l43 lab=sync_p}
C {lab_pin.sym} -80 -240 0 1 {name=l44 lab=vdd}
T {4u/10u, retimes lo_en to the 2xLO} 10 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -110 0 0 {name=MPsyncc l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.9p ad=2.9p ps=20.58u pd=20.58u}
C {lab_pin.sym} -80 -140 0 1 {name=l45 lab=sync_p}
C {lab_pin.sym} -120 -110 0 0 {name=l46 lab=clkb_n}
C {lab_pin.sym} -80 -80 0 1 {name=l47 lab=sync}
C {lab_pin.sym} -80 -110 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MNsyncc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} -80 -10 0 1 {name=l49 lab=sync}
C {lab_pin.sym} -120 20 0 0 {name=l50 lab=clkb_p}
C {lab_pin.sym} -80 50 0 1 {name=l51 lab=sync_n}
C {lab_pin.sym} -80 20 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=MNsyncd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} -80 120 0 1 {name=l53 lab=sync_n}
C {lab_pin.sym} -120 150 0 0 {name=l54 lab=lo_en}
C {lab_pin.sym} -80 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -80 150 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 280 0 0 {name=MPsync l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} -80 250 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -120 280 0 0 {name=l58 lab=sync}
C {lab_pin.sym} -80 310 0 1 {name=l59 lab=sync_b}
C {lab_pin.sym} -80 280 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 410 0 0 {name=MNsync l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -80 380 0 1 {name=l61 lab=sync_b}
C {lab_pin.sym} -120 410 0 0 {name=l62 lab=sync}
C {lab_pin.sym} -80 440 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -80 410 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 540 0 0 {name=MPkeepsd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} -80 510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -120 540 0 0 {name=l66 lab=sync_b}
C {lab_pin.sym} -80 570 0 1 {name=l67 lab=keeps_p}
C {lab_pin.sym} -80 540 0 1 {name=l68 lab=vdd}
T {1u/2u keeper so a late lo_en resolves within a half period} 10 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 670 0 0 {name=MPkeepsc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} -80 640 0 1 {name=l69 lab=keeps_p}
C {lab_pin.sym} -120 670 0 0 {name=l70 lab=clkb_p}
C {lab_pin.sym} -80 700 0 1 {name=l71 lab=sync}
C {lab_pin.sym} -80 670 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=MNkeepsc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -80 770 0 1 {name=l73 lab=sync}
C {lab_pin.sym} -120 800 0 0 {name=l74 lab=clkb_n}
C {lab_pin.sym} -80 830 0 1 {name=l75 lab=keeps_n}
C {lab_pin.sym} -80 800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 930 0 0 {name=MNkeepsd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -80 900 0 1 {name=l77 lab=keeps_n}
C {lab_pin.sym} -120 930 0 0 {name=l78 lab=sync_b}
C {lab_pin.sym} -80 960 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -80 930 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1060 0 0 {name=MNsyncpd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} -80 1030 0 1 {name=l81 lab=sync}
C {lab_pin.sym} -120 1060 0 0 {name=l82 lab=bias_en_b}
C {lab_pin.sym} -80 1090 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -80 1060 0 1 {name=l84 lab=vss}
T {clears sync in power-down, where the clocks stop} 10 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPholdd l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.9p ad=2.9p ps=20.58u pd=20.58u}
C {lab_pin.sym} 620 -530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l86 lab=sync}
C {lab_pin.sym} 620 -470 0 1 {name=l87 lab=hold_p}
C {lab_pin.sym} 620 -500 0 1 {name=l88 lab=vdd}
T {4u/10u, releases the gates early in a 2xLO half period} 710 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -370 0 0 {name=MPholdc l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.9p ad=2.9p ps=20.58u pd=20.58u}
C {lab_pin.sym} 620 -400 0 1 {name=l89 lab=hold_p}
C {lab_pin.sym} 580 -370 0 0 {name=l90 lab=clkb_p}
C {lab_pin.sym} 620 -340 0 1 {name=l91 lab=hold_b}
C {lab_pin.sym} 620 -370 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MNholdc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 620 -270 0 1 {name=l93 lab=hold_b}
C {lab_pin.sym} 580 -240 0 0 {name=l94 lab=clkb_n}
C {lab_pin.sym} 620 -210 0 1 {name=l95 lab=hold_n}
C {lab_pin.sym} 620 -240 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -110 0 0 {name=MNholdd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 620 -140 0 1 {name=l97 lab=hold_n}
C {lab_pin.sym} 580 -110 0 0 {name=l98 lab=sync}
C {lab_pin.sym} 620 -80 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 -110 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MPholdpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 -10 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 20 0 0 {name=l102 lab=bias_en}
C {lab_pin.sym} 620 50 0 1 {name=l103 lab=hold_b}
C {lab_pin.sym} 620 20 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPdivad l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {lab_pin.sym} 1320 -530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1320 -470 0 1 {name=l107 lab=diva_p}
C {lab_pin.sym} 1320 -500 0 1 {name=l108 lab=vdd}
T {4u/6u, toggles at 1.92 GHz at slow_cold} 1410 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -370 0 0 {name=MPdivac l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {lab_pin.sym} 1320 -400 0 1 {name=l109 lab=diva_p}
C {lab_pin.sym} 1280 -370 0 0 {name=l110 lab=clkb_p}
C {lab_pin.sym} 1320 -340 0 1 {name=l111 lab=a}
C {lab_pin.sym} 1320 -370 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=MNdivac l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1320 -270 0 1 {name=l113 lab=a}
C {lab_pin.sym} 1280 -240 0 0 {name=l114 lab=clkb_n}
C {lab_pin.sym} 1320 -210 0 1 {name=l115 lab=diva_n}
C {lab_pin.sym} 1320 -240 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -110 0 0 {name=MNdivad l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1320 -140 0 1 {name=l117 lab=diva_n}
C {lab_pin.sym} 1280 -110 0 0 {name=l118 lab=b}
C {lab_pin.sym} 1320 -80 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 -110 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20 0 0 {name=MPdiva l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.14p ps=13.16u pd=6.76u}
C {lab_pin.sym} 1320 -10 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 20 0 0 {name=l122 lab=a}
C {lab_pin.sym} 1320 50 0 1 {name=l123 lab=a_b}
C {lab_pin.sym} 1320 20 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNdiva l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} 1320 120 0 1 {name=l125 lab=a_b}
C {lab_pin.sym} 1280 150 0 0 {name=l126 lab=a}
C {lab_pin.sym} 1320 180 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 280 0 0 {name=MPkeepad l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1280 280 0 0 {name=l130 lab=a_b}
C {lab_pin.sym} 1320 310 0 1 {name=l131 lab=keepa_p}
C {lab_pin.sym} 1320 280 0 1 {name=l132 lab=vdd}
T {0.5u keeper, loses to the forward inverter} 1410 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 410 0 0 {name=MPkeepac l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 380 0 1 {name=l133 lab=keepa_p}
C {lab_pin.sym} 1280 410 0 0 {name=l134 lab=clkb_n}
C {lab_pin.sym} 1320 440 0 1 {name=l135 lab=a}
C {lab_pin.sym} 1320 410 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=MNkeepac l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 510 0 1 {name=l137 lab=a}
C {lab_pin.sym} 1280 540 0 0 {name=l138 lab=clkb_p}
C {lab_pin.sym} 1320 570 0 1 {name=l139 lab=keepa_n}
C {lab_pin.sym} 1320 540 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 670 0 0 {name=MNkeepad l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 640 0 1 {name=l141 lab=keepa_n}
C {lab_pin.sym} 1280 670 0 0 {name=l142 lab=a_b}
C {lab_pin.sym} 1320 700 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 670 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNreset l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1320 770 0 1 {name=l145 lab=a}
C {lab_pin.sym} 1280 800 0 0 {name=l146 lab=sync}
C {lab_pin.sym} 1320 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l148 lab=vss}
T {4u, beats the 6u pmos stack while the gates are held} 1410 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPdivbd l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {lab_pin.sym} 2020 -530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l150 lab=a}
C {lab_pin.sym} 2020 -470 0 1 {name=l151 lab=divb_p}
C {lab_pin.sym} 2020 -500 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -370 0 0 {name=MPdivbc l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {lab_pin.sym} 2020 -400 0 1 {name=l153 lab=divb_p}
C {lab_pin.sym} 1980 -370 0 0 {name=l154 lab=clkb_n}
C {lab_pin.sym} 2020 -340 0 1 {name=l155 lab=b_b}
C {lab_pin.sym} 2020 -370 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -240 0 0 {name=MNdivbc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2020 -270 0 1 {name=l157 lab=b_b}
C {lab_pin.sym} 1980 -240 0 0 {name=l158 lab=clkb_p}
C {lab_pin.sym} 2020 -210 0 1 {name=l159 lab=divb_n}
C {lab_pin.sym} 2020 -240 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -110 0 0 {name=MNdivbd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2020 -140 0 1 {name=l161 lab=divb_n}
C {lab_pin.sym} 1980 -110 0 0 {name=l162 lab=a}
C {lab_pin.sym} 2020 -80 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2020 -110 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 20 0 0 {name=MPdivb l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.14p ps=13.16u pd=6.76u}
C {lab_pin.sym} 2020 -10 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1980 20 0 0 {name=l166 lab=b_b}
C {lab_pin.sym} 2020 50 0 1 {name=l167 lab=b}
C {lab_pin.sym} 2020 20 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNdivb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} 2020 120 0 1 {name=l169 lab=b}
C {lab_pin.sym} 1980 150 0 0 {name=l170 lab=b_b}
C {lab_pin.sym} 2020 180 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=MPkeepbd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 250 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1980 280 0 0 {name=l174 lab=b}
C {lab_pin.sym} 2020 310 0 1 {name=l175 lab=keepb_p}
C {lab_pin.sym} 2020 280 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 410 0 0 {name=MPkeepbc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 380 0 1 {name=l177 lab=keepb_p}
C {lab_pin.sym} 1980 410 0 0 {name=l178 lab=clkb_p}
C {lab_pin.sym} 2020 440 0 1 {name=l179 lab=b_b}
C {lab_pin.sym} 2020 410 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 540 0 0 {name=MNkeepbc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 510 0 1 {name=l181 lab=b_b}
C {lab_pin.sym} 1980 540 0 0 {name=l182 lab=clkb_n}
C {lab_pin.sym} 2020 570 0 1 {name=l183 lab=keepb_n}
C {lab_pin.sym} 2020 540 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 670 0 0 {name=MNkeepbd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 640 0 1 {name=l185 lab=keepb_n}
C {lab_pin.sym} 1980 670 0 0 {name=l186 lab=b}
C {lab_pin.sym} 2020 700 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2020 670 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNpd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2020 770 0 1 {name=l189 lab=b_b}
C {lab_pin.sym} 1980 800 0 0 {name=l190 lab=bias_en_b}
C {lab_pin.sym} 2020 830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l192 lab=vss}
T {clears b_b in power-down only} 2110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MPst0 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 2720 -530 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l194 lab=a_b}
C {lab_pin.sym} 2720 -470 0 1 {name=l195 lab=oai0_p}
C {lab_pin.sym} 2720 -500 0 1 {name=l196 lab=vdd}
T {7u pmos in series slows the rise for a gap between phases} 2810 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -370 0 0 {name=MPck0 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 2720 -400 0 1 {name=l197 lab=oai0_p}
C {lab_pin.sym} 2680 -370 0 0 {name=l198 lab=clkb_n}
C {lab_pin.sym} 2720 -340 0 1 {name=l199 lab=pre0}
C {lab_pin.sym} 2720 -370 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -240 0 0 {name=MPho0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2720 -270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2680 -240 0 0 {name=l202 lab=hold_b}
C {lab_pin.sym} 2720 -210 0 1 {name=l203 lab=pre0}
C {lab_pin.sym} 2720 -240 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -110 0 0 {name=MNck0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 2720 -140 0 1 {name=l205 lab=pre0}
C {lab_pin.sym} 2680 -110 0 0 {name=l206 lab=clkb_n}
C {lab_pin.sym} 2720 -80 0 1 {name=l207 lab=oai0_n}
C {lab_pin.sym} 2720 -110 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 20 0 0 {name=MNst0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 2720 -10 0 1 {name=l209 lab=pre0}
C {lab_pin.sym} 2680 20 0 0 {name=l210 lab=a_b}
C {lab_pin.sym} 2720 50 0 1 {name=l211 lab=oai0_n}
C {lab_pin.sym} 2720 20 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MNho0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.92p ad=1.52p ps=13.92u pd=9.52u}
C {lab_pin.sym} 2720 120 0 1 {name=l213 lab=oai0_n}
C {lab_pin.sym} 2680 150 0 0 {name=l214 lab=hold_b}
C {lab_pin.sym} 2720 180 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2720 150 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 280 0 0 {name=MPmid0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.68p ad=2.28p ps=18.68u pd=14.28u}
C {lab_pin.sym} 2720 250 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2680 280 0 0 {name=l218 lab=pre0}
C {lab_pin.sym} 2720 310 0 1 {name=l219 lab=mid0}
C {lab_pin.sym} 2720 280 0 1 {name=l220 lab=vdd}
T {5u/12u, skewed for a fast fall at the gate} 2810 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 410 0 0 {name=MNmid0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 2720 380 0 1 {name=l221 lab=mid0}
C {lab_pin.sym} 2680 410 0 0 {name=l222 lab=pre0}
C {lab_pin.sym} 2720 440 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2720 410 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 540 0 0 {name=MPg0 l=0.13u w=46u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.94p ad=8.94p ps=56.94u pd=56.94u}
C {lab_pin.sym} 2720 510 0 1 {name=l225 lab=vdd_drv}
C {lab_pin.sym} 2680 540 0 0 {name=l226 lab=mid0}
C {lab_pin.sym} 2720 570 0 1 {name=l227 lab=g0}
C {lab_pin.sym} 2720 540 0 1 {name=l228 lab=vdd}
T {28u/46u, falls faster than it rises to leave a gap between phases} 2810 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 670 0 0 {name=MNg0 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.72p ad=5.32p ps=37.72u pd=33.32u}
C {lab_pin.sym} 2720 640 0 1 {name=l229 lab=g0}
C {lab_pin.sym} 2680 670 0 0 {name=l230 lab=mid0}
C {lab_pin.sym} 2720 700 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2720 670 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 800 0 0 {name=Cg0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 770 0 1 {name=l233 lab=g0}
C {lab_pin.sym} 2700 830 0 1 {name=l234 lab=vss}
T {estimated gate route} 2810 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 930 0 0 {name=MS0 l=0.13u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.84p ad=33.44p ps=213.8u pd=209.4u}
C {lab_pin.sym} 2720 900 0 1 {name=l235 lab=rf}
C {lab_pin.sym} 2680 930 0 0 {name=l236 lab=g0}
C {lab_pin.sym} 2720 960 0 1 {name=l237 lab=bb0}
C {lab_pin.sym} 2720 930 0 1 {name=l238 lab=vss}
T {176u, 8.9 ohm at slow_cold with 0.2 V on both sides} 2810 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -500 0 0 {name=MPst90 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 3420 -530 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3380 -500 0 0 {name=l240 lab=b_b}
C {lab_pin.sym} 3420 -470 0 1 {name=l241 lab=oai90_p}
C {lab_pin.sym} 3420 -500 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -370 0 0 {name=MPck90 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 3420 -400 0 1 {name=l243 lab=oai90_p}
C {lab_pin.sym} 3380 -370 0 0 {name=l244 lab=clkb_p}
C {lab_pin.sym} 3420 -340 0 1 {name=l245 lab=pre90}
C {lab_pin.sym} 3420 -370 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -240 0 0 {name=MPho90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 3420 -270 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 3380 -240 0 0 {name=l248 lab=hold_b}
C {lab_pin.sym} 3420 -210 0 1 {name=l249 lab=pre90}
C {lab_pin.sym} 3420 -240 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -110 0 0 {name=MNck90 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 3420 -140 0 1 {name=l251 lab=pre90}
C {lab_pin.sym} 3380 -110 0 0 {name=l252 lab=clkb_p}
C {lab_pin.sym} 3420 -80 0 1 {name=l253 lab=oai90_n}
C {lab_pin.sym} 3420 -110 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 20 0 0 {name=MNst90 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 3420 -10 0 1 {name=l255 lab=pre90}
C {lab_pin.sym} 3380 20 0 0 {name=l256 lab=b_b}
C {lab_pin.sym} 3420 50 0 1 {name=l257 lab=oai90_n}
C {lab_pin.sym} 3420 20 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=MNho90 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.92p ad=1.52p ps=13.92u pd=9.52u}
C {lab_pin.sym} 3420 120 0 1 {name=l259 lab=oai90_n}
C {lab_pin.sym} 3380 150 0 0 {name=l260 lab=hold_b}
C {lab_pin.sym} 3420 180 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3420 150 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 280 0 0 {name=MPmid90 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.68p ad=2.28p ps=18.68u pd=14.28u}
C {lab_pin.sym} 3420 250 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3380 280 0 0 {name=l264 lab=pre90}
C {lab_pin.sym} 3420 310 0 1 {name=l265 lab=mid90}
C {lab_pin.sym} 3420 280 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 410 0 0 {name=MNmid90 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 3420 380 0 1 {name=l267 lab=mid90}
C {lab_pin.sym} 3380 410 0 0 {name=l268 lab=pre90}
C {lab_pin.sym} 3420 440 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3420 410 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 540 0 0 {name=MPg90 l=0.13u w=46u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.94p ad=8.94p ps=56.94u pd=56.94u}
C {lab_pin.sym} 3420 510 0 1 {name=l271 lab=vdd_drv}
C {lab_pin.sym} 3380 540 0 0 {name=l272 lab=mid90}
C {lab_pin.sym} 3420 570 0 1 {name=l273 lab=g90}
C {lab_pin.sym} 3420 540 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 670 0 0 {name=MNg90 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.72p ad=5.32p ps=37.72u pd=33.32u}
C {lab_pin.sym} 3420 640 0 1 {name=l275 lab=g90}
C {lab_pin.sym} 3380 670 0 0 {name=l276 lab=mid90}
C {lab_pin.sym} 3420 700 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3420 670 0 1 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 800 0 0 {name=Cg90 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 770 0 1 {name=l279 lab=g90}
C {lab_pin.sym} 3400 830 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 930 0 0 {name=MS90 l=0.13u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.84p ad=33.44p ps=213.8u pd=209.4u}
C {lab_pin.sym} 3420 900 0 1 {name=l281 lab=rf}
C {lab_pin.sym} 3380 930 0 0 {name=l282 lab=g90}
C {lab_pin.sym} 3420 960 0 1 {name=l283 lab=bb90}
C {lab_pin.sym} 3420 930 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -500 0 0 {name=MPst180 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 4120 -530 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 4080 -500 0 0 {name=l286 lab=a}
C {lab_pin.sym} 4120 -470 0 1 {name=l287 lab=oai180_p}
C {lab_pin.sym} 4120 -500 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -370 0 0 {name=MPck180 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 4120 -400 0 1 {name=l289 lab=oai180_p}
C {lab_pin.sym} 4080 -370 0 0 {name=l290 lab=clkb_n}
C {lab_pin.sym} 4120 -340 0 1 {name=l291 lab=pre180}
C {lab_pin.sym} 4120 -370 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -240 0 0 {name=MPho180 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 4120 -270 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 4080 -240 0 0 {name=l294 lab=hold_b}
C {lab_pin.sym} 4120 -210 0 1 {name=l295 lab=pre180}
C {lab_pin.sym} 4120 -240 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -110 0 0 {name=MNck180 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4120 -140 0 1 {name=l297 lab=pre180}
C {lab_pin.sym} 4080 -110 0 0 {name=l298 lab=clkb_n}
C {lab_pin.sym} 4120 -80 0 1 {name=l299 lab=oai180_n}
C {lab_pin.sym} 4120 -110 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 20 0 0 {name=MNst180 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4120 -10 0 1 {name=l301 lab=pre180}
C {lab_pin.sym} 4080 20 0 0 {name=l302 lab=a}
C {lab_pin.sym} 4120 50 0 1 {name=l303 lab=oai180_n}
C {lab_pin.sym} 4120 20 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 150 0 0 {name=MNho180 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.92p ad=1.52p ps=13.92u pd=9.52u}
C {lab_pin.sym} 4120 120 0 1 {name=l305 lab=oai180_n}
C {lab_pin.sym} 4080 150 0 0 {name=l306 lab=hold_b}
C {lab_pin.sym} 4120 180 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4120 150 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 280 0 0 {name=MPmid180 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.68p ad=2.28p ps=18.68u pd=14.28u}
C {lab_pin.sym} 4120 250 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 4080 280 0 0 {name=l310 lab=pre180}
C {lab_pin.sym} 4120 310 0 1 {name=l311 lab=mid180}
C {lab_pin.sym} 4120 280 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 410 0 0 {name=MNmid180 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4120 380 0 1 {name=l313 lab=mid180}
C {lab_pin.sym} 4080 410 0 0 {name=l314 lab=pre180}
C {lab_pin.sym} 4120 440 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 4120 410 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 540 0 0 {name=MPg180 l=0.13u w=46u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.94p ad=8.94p ps=56.94u pd=56.94u}
C {lab_pin.sym} 4120 510 0 1 {name=l317 lab=vdd_drv}
C {lab_pin.sym} 4080 540 0 0 {name=l318 lab=mid180}
C {lab_pin.sym} 4120 570 0 1 {name=l319 lab=g180}
C {lab_pin.sym} 4120 540 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 670 0 0 {name=MNg180 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.72p ad=5.32p ps=37.72u pd=33.32u}
C {lab_pin.sym} 4120 640 0 1 {name=l321 lab=g180}
C {lab_pin.sym} 4080 670 0 0 {name=l322 lab=mid180}
C {lab_pin.sym} 4120 700 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 4120 670 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 800 0 0 {name=Cg180 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4100 770 0 1 {name=l325 lab=g180}
C {lab_pin.sym} 4100 830 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 930 0 0 {name=MS180 l=0.13u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.84p ad=33.44p ps=213.8u pd=209.4u}
C {lab_pin.sym} 4120 900 0 1 {name=l327 lab=rf}
C {lab_pin.sym} 4080 930 0 0 {name=l328 lab=g180}
C {lab_pin.sym} 4120 960 0 1 {name=l329 lab=bb180}
C {lab_pin.sym} 4120 930 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -500 0 0 {name=MPst270 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 4820 -530 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 4780 -500 0 0 {name=l332 lab=b}
C {lab_pin.sym} 4820 -470 0 1 {name=l333 lab=oai270_p}
C {lab_pin.sym} 4820 -500 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -370 0 0 {name=MPck270 l=0.13u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.43p ad=1.43p ps=10.86u pd=10.86u}
C {lab_pin.sym} 4820 -400 0 1 {name=l335 lab=oai270_p}
C {lab_pin.sym} 4780 -370 0 0 {name=l336 lab=clkb_p}
C {lab_pin.sym} 4820 -340 0 1 {name=l337 lab=pre270}
C {lab_pin.sym} 4820 -370 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -240 0 0 {name=MPho270 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 4820 -270 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 4780 -240 0 0 {name=l340 lab=hold_b}
C {lab_pin.sym} 4820 -210 0 1 {name=l341 lab=pre270}
C {lab_pin.sym} 4820 -240 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -110 0 0 {name=MNck270 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4820 -140 0 1 {name=l343 lab=pre270}
C {lab_pin.sym} 4780 -110 0 0 {name=l344 lab=clkb_p}
C {lab_pin.sym} 4820 -80 0 1 {name=l345 lab=oai270_n}
C {lab_pin.sym} 4820 -110 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 20 0 0 {name=MNst270 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4820 -10 0 1 {name=l347 lab=pre270}
C {lab_pin.sym} 4780 20 0 0 {name=l348 lab=b}
C {lab_pin.sym} 4820 50 0 1 {name=l349 lab=oai270_n}
C {lab_pin.sym} 4820 20 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 150 0 0 {name=MNho270 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.92p ad=1.52p ps=13.92u pd=9.52u}
C {lab_pin.sym} 4820 120 0 1 {name=l351 lab=oai270_n}
C {lab_pin.sym} 4780 150 0 0 {name=l352 lab=hold_b}
C {lab_pin.sym} 4820 180 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 4820 150 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 280 0 0 {name=MPmid270 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.68p ad=2.28p ps=18.68u pd=14.28u}
C {lab_pin.sym} 4820 250 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 4780 280 0 0 {name=l356 lab=pre270}
C {lab_pin.sym} 4820 310 0 1 {name=l357 lab=mid270}
C {lab_pin.sym} 4820 280 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 410 0 0 {name=MNmid270 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.05p ad=1.05p ps=8.1u pd=8.1u}
C {lab_pin.sym} 4820 380 0 1 {name=l359 lab=mid270}
C {lab_pin.sym} 4780 410 0 0 {name=l360 lab=pre270}
C {lab_pin.sym} 4820 440 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 4820 410 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 540 0 0 {name=MPg270 l=0.13u w=46u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.94p ad=8.94p ps=56.94u pd=56.94u}
C {lab_pin.sym} 4820 510 0 1 {name=l363 lab=vdd_drv}
C {lab_pin.sym} 4780 540 0 0 {name=l364 lab=mid270}
C {lab_pin.sym} 4820 570 0 1 {name=l365 lab=g270}
C {lab_pin.sym} 4820 540 0 1 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 670 0 0 {name=MNg270 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.72p ad=5.32p ps=37.72u pd=33.32u}
C {lab_pin.sym} 4820 640 0 1 {name=l367 lab=g270}
C {lab_pin.sym} 4780 670 0 0 {name=l368 lab=mid270}
C {lab_pin.sym} 4820 700 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 4820 670 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4800 800 0 0 {name=Cg270 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4800 770 0 1 {name=l371 lab=g270}
C {lab_pin.sym} 4800 830 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 930 0 0 {name=MS270 l=0.13u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.84p ad=33.44p ps=213.8u pd=209.4u}
C {lab_pin.sym} 4820 900 0 1 {name=l373 lab=rf}
C {lab_pin.sym} 4780 930 0 0 {name=l374 lab=g270}
C {lab_pin.sym} 4820 960 0 1 {name=l375 lab=bb270}
C {lab_pin.sym} 4820 930 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MPhead l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.2p ad=22.8p ps=147.2u pd=142.8u}
C {lab_pin.sym} 620 120 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l378 lab=bias_en_b}
C {lab_pin.sym} 620 180 0 1 {name=l379 lab=vdd_drv}
C {lab_pin.sym} 620 150 0 1 {name=l380 lab=vdd}
T {120u header, off in power-down so the final pmos are stacked} 710 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 280 0 0 {name=Cdrv model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 250 0 1 {name=l381 lab=vdd_drv}
C {lab_pin.sym} 600 310 0 1 {name=l382 lab=vss}
T {30u x 30u cmim supplies the final stage edges} 710 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 540 0 0 {name=Cw_clkb_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -800 510 0 1 {name=l383 lab=clkb_p}
C {lab_pin.sym} -800 570 0 1 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 670 0 0 {name=Cw_clkb_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -800 640 0 1 {name=l385 lab=clkb_n}
C {lab_pin.sym} -800 700 0 1 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 800 0 0 {name=Cw_rf model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -800 770 0 1 {name=l387 lab=rf}
C {lab_pin.sym} -800 830 0 1 {name=l388 lab=vss}
