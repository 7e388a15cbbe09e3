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
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M3 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l3 lab=cg_drain}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=vbcg}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=src}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
T {CG, wide so vbcg fits under 1.08 V at 0.25 to 0.36 V of sink VDS} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vbsink}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=vss}
T {CG sink, M3 density, 1.5 times M4 for its lower VDS} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=g4}
C {lab_pin.sym} 880 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
T {CS, 5 um2 for matching, short for little gm lag} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 2 1 {name=l19 lab=g4}
C {lab_pin.sym} 200 330 2 1 {name=l20 lab=src}
T {1 pF, 0.2 deg lead at 3.1 GHz, bottom plate on src} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 2 1 {name=l21 lab=vbsink}
C {lab_pin.sym} 420 330 2 1 {name=l22 lab=g4}
T {M4 gate bias, about 20k} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R1 w=6.645e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 2 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 330 2 1 {name=l24 lab=outp}
T {CG load, R2 length so both track} 580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 300 0 0 {name=R2 w=5.18e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 270 2 1 {name=l25 lab=vdd}
C {lab_pin.sym} 860 330 2 1 {name=l26 lab=outn}
T {CS load} 800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=R4 w=7e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 270 2 1 {name=l27 lab=outp}
C {lab_pin.sym} 1080 330 2 1 {name=l28 lab=cg_drain}
T {about 50 ohm, a small pole on M3's drain capacitance that delays the CG path as M4's Cgd delays the CS path, with little tilt} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 2 1 {name=l29 lab=vbcg}
C {lab_pin.sym} 200 630 2 1 {name=l30 lab=vss}
T {CG gate, AC ground} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 420 570 2 1 {name=l31 lab=vbsink}
C {lab_pin.sym} 420 630 2 1 {name=l32 lab=vss}
T {sink gate decoupling} 360 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 600 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 640 570 2 1 {name=l33 lab=src}
C {lab_pin.sym} 640 630 2 1 {name=l34 lab=vss}
C {devices/capa.sym} 860 600 0 0 {name=C6 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 860 570 2 1 {name=l35 lab=outp}
C {lab_pin.sym} 860 630 2 1 {name=l36 lab=vss}
C {devices/capa.sym} 1080 600 0 0 {name=C7 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1080 570 2 1 {name=l37 lab=outn}
C {lab_pin.sym} 1080 630 2 1 {name=l38 lab=vss}
