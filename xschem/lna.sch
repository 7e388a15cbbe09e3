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
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=10.13e-6 l=10.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l2 lab=vss}
T {shunt C, third pole of the input match} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=g1}
T {DC block, L1 grounds in} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R1 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l5 lab=vb1}
C {lab_pin.sym} 780 30 0 0 {name=l6 lab=g1}
T {20k gate feed} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C3 model=cap_cmim w=15.71e-6 l=15.71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=src}
T {Cgs extension, lowers input Q} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=ML1 l=0.13u w=370u ng=74 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 1280 0 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 1320 30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 1320 0 0 0 {name=l12 lab=vss}
T {3 mA at 8 uA/um, gm/Id near 13} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MC1 l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {narrow cascode, small c1 cap} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R2 w=2e-6 l=4.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=vdd}
T {de-Q of LL1, 570 ohm} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=ML3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 2100 30 0 0 {name=l21 lab=s3}
C {lab_pin.sym} 2100 0 0 0 {name=l22 lab=vss}
T {follower 1.5 mA, light d1 load} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MS3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vbsf}
C {lab_pin.sym} 2360 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l26 lab=vss}
T {sink, L=0.5u for ro} 2300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C4 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l27 lab=s3}
C {lab_pin.sym} 2600 30 0 0 {name=l28 lab=g2}
T {AC coupling into stage 2} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 -30 0 0 {name=l29 lab=vb2}
C {lab_pin.sym} 2860 30 0 0 {name=l30 lab=g2}
T {10k gate feed} 2820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=ML2 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 3100 0 0 0 {name=l32 lab=g2}
C {lab_pin.sym} 3140 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 3140 0 0 0 {name=l34 lab=vss}
T {2.5 mA, small Cgs for the follower} 3080 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 3320 0 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3320 -30 0 0 {name=l35 lab=in}
C {lab_pin.sym} 3320 30 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 3520 0 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3520 -30 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 3520 30 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 3720 0 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3720 -30 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 3720 30 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 3920 0 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3920 -30 0 0 {name=l41 lab=g2}
C {lab_pin.sym} 3920 30 0 0 {name=l42 lab=vss}
