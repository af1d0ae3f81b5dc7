v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=bb0}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=bb90}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=bb180}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=bb270}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=ti0}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ti90}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=ti180}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=ti270}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=bb0}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ti0}
T {Rb = 500 ohm} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l3 lab=bb0}
C {lab_pin.sym} 0 330 0 1 {name=l4 lab=vss}
T {40 pF shunt returns the single-ended rf current} 110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l5 lab=bb0}
C {lab_pin.sym} 0 630 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=bb90}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=ti90}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l9 lab=bb90}
C {lab_pin.sym} 400 330 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l11 lab=bb90}
C {lab_pin.sym} 400 630 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=bb180}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=ti180}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l15 lab=bb180}
C {lab_pin.sym} 800 330 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l17 lab=bb180}
C {lab_pin.sym} 800 630 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=bb270}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=ti270}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C4 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l21 lab=bb270}
C {lab_pin.sym} 1200 330 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l23 lab=bb270}
C {lab_pin.sym} 1200 630 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C5 model=cap_cmim w=57.68u l=57.68u m=12 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l25 lab=bb0}
C {lab_pin.sym} 0 930 0 1 {name=l26 lab=bb180}
T {60 pF across the pair gives 160 pF differential per node} 110 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C6 model=cap_cmim w=57.68u l=57.68u m=12 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l27 lab=bb90}
C {lab_pin.sym} 400 930 0 1 {name=l28 lab=bb270}
