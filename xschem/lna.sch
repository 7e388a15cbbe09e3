v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} 160 -400 0 0 {name=p3 lab=in}
C {iopin.sym} 240 -400 0 0 {name=p4 lab=src}
C {iopin.sym} 320 -400 0 0 {name=p5 lab=d1}
C {iopin.sym} 400 -400 0 0 {name=p6 lab=d2}
C {iopin.sym} 480 -400 0 0 {name=p7 lab=vb1}
C {iopin.sym} 560 -400 0 0 {name=p8 lab=vb2}
C {iopin.sym} 640 -400 0 0 {name=p9 lab=vbsf}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l2 lab=g1}
T {DC block, L1 grounds in} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vb1}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=g1}
T {20k gate feed} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=ML1 l=0.13u w=520u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=c1}
C {lab_pin.sym} 760 0 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 800 30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 800 0 0 0 {name=l8 lab=vss}
T {Cgs of about 0.56 pF sets the match, 3 mA} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MC1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {cascode, gm against c1 and d1 cap} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R2 w=2e-6 l=5.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=vdd}
T {750 ohm across LL1, flattens stage 1} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=ML3 l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 1580 30 0 0 {name=l17 lab=s3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
T {follower 1.5 mA} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MS3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 1800 0 0 0 {name=l20 lab=vbsf}
C {lab_pin.sym} 1840 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l22 lab=vss}
T {sink, L=0.5u for ro} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 2080 30 0 0 {name=l24 lab=g2}
T {coupling, divides with ML2 gate for gain} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -30 0 0 {name=l25 lab=vb2}
C {lab_pin.sym} 2340 30 0 0 {name=l26 lab=g2}
T {10k gate feed} 2300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=ML2 l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 2580 0 0 0 {name=l28 lab=g2}
C {lab_pin.sym} 2620 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l30 lab=vss}
T {2.5 mA into the CG input} 2560 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2860 0 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2860 -30 0 0 {name=l31 lab=in}
C {lab_pin.sym} 2860 30 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 3060 0 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3060 -30 0 0 {name=l33 lab=g1}
C {lab_pin.sym} 3060 30 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 3260 0 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3260 -30 0 0 {name=l35 lab=c1}
C {lab_pin.sym} 3260 30 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 3460 0 0 0 {name=C8 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3460 -30 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 3460 30 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 3660 0 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3660 -30 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 3660 30 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 3860 0 0 0 {name=C10 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3860 -30 0 0 {name=l41 lab=g2}
C {lab_pin.sym} 3860 30 0 0 {name=l42 lab=vss}
