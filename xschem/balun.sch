v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbcg}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbsink}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 2 1 {name=l1 lab=in}
C {lab_pin.sym} 200 30 2 1 {name=l2 lab=src}
T {2 pF, one corner for both paths} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M3 l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=vbcg}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=src}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
T {CG, wide for low VGS under vdd} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M4 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=g4}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=vss}
T {CS, 4 um2 for matching} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M5 l=0.2u w=26.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=vbsink}
C {lab_pin.sym} 880 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
T {sink, M4 copy widened for its lower VDS} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 2 1 {name=l15 lab=src}
C {lab_pin.sym} 1080 30 2 1 {name=l16 lab=g4}
T {1 pF, 0.2 deg lead at 3.1 GHz} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 2 1 {name=l17 lab=vbsink}
C {lab_pin.sym} 1300 30 2 1 {name=l18 lab=g4}
T {M4 gate bias, about 20k} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R1 w=5.35e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 2 1 {name=l19 lab=vdd}
C {lab_pin.sym} 200 330 2 1 {name=l20 lab=outp}
T {CG load, R2 length so both track} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R2 w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 2 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 330 2 1 {name=l22 lab=outn}
T {CS load} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=C2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 640 270 2 1 {name=l23 lab=outp}
C {lab_pin.sym} 640 330 2 1 {name=l24 lab=vss}
T {pole match to CS Cgd} 580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 300 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 860 270 2 1 {name=l25 lab=vbcg}
C {lab_pin.sym} 860 330 2 1 {name=l26 lab=vss}
T {CG gate AC ground} 800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 300 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 270 2 1 {name=l27 lab=vbsink}
C {lab_pin.sym} 1080 330 2 1 {name=l28 lab=vss}
T {sink gate decoupling} 1020 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 300 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 270 2 1 {name=l29 lab=src}
C {lab_pin.sym} 1300 330 2 1 {name=l30 lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=C6 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 570 2 1 {name=l31 lab=outp}
C {lab_pin.sym} 200 630 2 1 {name=l32 lab=vss}
C {devices/capa.sym} 420 600 0 0 {name=C7 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 420 570 2 1 {name=l33 lab=outn}
C {lab_pin.sym} 420 630 2 1 {name=l34 lab=vss}
