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
T {bbfilter: Rb and Cb at each baseband node, Cb across each pair} -600 -600 0 0 0.4 0.4 {}
T {drawn by tools/bbfilter_sch.py, which is the source. Edit sizes there.} -600 -540 0 0 0.25 0.25 {}
T {I pair} -100 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=bb0}
N 0 0 200 0 {}
N 200 0 700 0 {}
N 700 0 1000 0 {}
N 1000 0 1500 0 {}
C {sg13g2_pr/cap_cmim.sym} 200 30 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=16 spiceprefix=X}
T {Cb 80 pF, shunt return for the single-ended rf current, common-mode hold at the lo release} 330 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 30 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {bb route} 830 20 0 0 0.2 0.2 {}
N 200 60 200 140 {}
C {lab_pin.sym} 200 140 0 1 {name=l2 lab=vss}
N 700 60 700 140 {}
C {lab_pin.sym} 700 140 0 1 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 30 0 0 {name=R1 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rb 500 ohm, a 2 MHz pole with 160 pF} 1670 20 0 0 0.2 0.2 {}
N 1500 60 1500 120 {}
C {lab_pin.sym} 1500 120 0 1 {name=l4 lab=ti0}
C {lab_pin.sym} 0 400 0 0 {name=l5 lab=bb180}
N 0 400 200 400 {}
N 200 400 700 400 {}
N 700 400 1000 400 {}
N 1000 400 1500 400 {}
C {sg13g2_pr/cap_cmim.sym} 200 430 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=16 spiceprefix=X}
T {sizes as the bb0 row} 330 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 430 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
N 200 460 200 540 {}
C {lab_pin.sym} 200 540 0 1 {name=l6 lab=vss}
N 700 460 700 540 {}
C {lab_pin.sym} 700 540 0 1 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 430 0 0 {name=R3 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1500 460 1500 520 {}
C {lab_pin.sym} 1500 520 0 1 {name=l8 lab=ti180}
N 1000 0 1000 170 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C5 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
T {40 pF across the pair, 160 pF per node for a differential signal} 1130 190 0 0 0.2 0.2 {}
N 1000 230 1000 400 {}
T {Q pair} -100 780 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 900 0 0 {name=l9 lab=bb90}
N 0 900 200 900 {}
N 200 900 700 900 {}
N 700 900 1000 900 {}
N 1000 900 1500 900 {}
C {sg13g2_pr/cap_cmim.sym} 200 930 0 0 {name=C2 model=cap_cmim w=57.68u l=57.68u m=16 spiceprefix=X}
T {sizes as the bb0 row} 330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 930 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
N 200 960 200 1040 {}
C {lab_pin.sym} 200 1040 0 1 {name=l10 lab=vss}
N 700 960 700 1040 {}
C {lab_pin.sym} 700 1040 0 1 {name=l11 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 930 0 0 {name=R2 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1500 960 1500 1020 {}
C {lab_pin.sym} 1500 1020 0 1 {name=l12 lab=ti90}
C {lab_pin.sym} 0 1300 0 0 {name=l13 lab=bb270}
N 0 1300 200 1300 {}
N 200 1300 700 1300 {}
N 700 1300 1000 1300 {}
N 1000 1300 1500 1300 {}
C {sg13g2_pr/cap_cmim.sym} 200 1330 0 0 {name=C4 model=cap_cmim w=57.68u l=57.68u m=16 spiceprefix=X}
T {sizes as the bb0 row} 330 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1330 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
N 200 1360 200 1440 {}
C {lab_pin.sym} 200 1440 0 1 {name=l14 lab=vss}
N 700 1360 700 1440 {}
C {lab_pin.sym} 700 1440 0 1 {name=l15 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1330 0 0 {name=R4 w=4u l=7.434u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1500 1360 1500 1420 {}
C {lab_pin.sym} 1500 1420 0 1 {name=l16 lab=ti270}
N 1000 900 1000 1070 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=C6 model=cap_cmim w=57.68u l=57.68u m=8 spiceprefix=X}
T {as C5} 1130 1090 0 0 0.2 0.2 {}
N 1000 1130 1000 1300 {}
