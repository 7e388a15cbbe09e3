v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=rfp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=rfn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=lop}
C {iopin.sym} -200 200 0 0 {name=p6 lab=lon}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ifp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=ifn}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vbgm}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vblop}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vblon}
C {iopin.sym} -200 440 0 0 {name=p12 lab=pgate}
C {iopin.sym} -200 480 0 0 {name=p13 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 2 1 {name=l1 lab=rfp}
C {lab_pin.sym} 200 30 2 1 {name=l2 lab=gp}
T {0.5 pF RF coupling} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 1 {name=l3 lab=rfn}
C {lab_pin.sym} 420 30 2 1 {name=l4 lab=gn}
T {0.5 pF RF coupling} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 2 1 {name=l5 lab=vbgm}
C {lab_pin.sym} 640 30 2 1 {name=l6 lab=gp}
T {Gm gate bias, about 16k} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 0 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 2 1 {name=l7 lab=vbgm}
C {lab_pin.sym} 860 30 2 1 {name=l8 lab=gn}
T {Gm gate bias, about 16k} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M1 l=0.13u w=22u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=vss}
T {Gm 0.45 mA, 1u fingers like the vbgm copy} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2 l=0.13u w=22u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
T {Gm 0.45 mA, 22 x the vbgm copy} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=ifp}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=glp}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {switch, 4u fingers like the vblo copy, only four to keep xp and xn light} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l21 lab=ifn}
C {lab_pin.sym} 400 300 0 0 {name=l22 lab=gln}
C {lab_pin.sym} 440 330 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 440 300 0 0 {name=l24 lab=vss}
T {switch} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l25 lab=ifn}
C {lab_pin.sym} 620 300 0 0 {name=l26 lab=glp}
C {lab_pin.sym} 660 330 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 660 300 0 0 {name=l28 lab=vss}
T {switch} 580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l29 lab=ifp}
C {lab_pin.sym} 840 300 0 0 {name=l30 lab=gln}
C {lab_pin.sym} 880 330 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 880 300 0 0 {name=l32 lab=vss}
T {switch} 800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 300 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 270 2 1 {name=l33 lab=lop}
C {lab_pin.sym} 1080 330 2 1 {name=l34 lab=glp}
T {0.5 pF LO coupling} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 2 1 {name=l35 lab=lon}
C {lab_pin.sym} 1300 330 2 1 {name=l36 lab=gln}
T {0.5 pF LO coupling} 1240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 2 1 {name=l37 lab=vblop}
C {lab_pin.sym} 200 630 2 1 {name=l38 lab=glp}
T {switch gate bias} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R4 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 2 1 {name=l39 lab=vblon}
C {lab_pin.sym} 420 630 2 1 {name=l40 lab=gln}
T {switch gate bias} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M7 l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 660 630 0 0 {name=l43 lab=ifp}
C {lab_pin.sym} 660 600 0 0 {name=l44 lab=vdd}
T {load, all of the Gm current, Vdsat near 0.2 V} 580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 600 0 0 {name=M8 l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 840 600 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 880 630 0 0 {name=l47 lab=ifn}
C {lab_pin.sym} 880 600 0 0 {name=l48 lab=vdd}
T {load, wide for headroom, L=0.5u for ro} 800 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=R5 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 2 1 {name=l49 lab=ifp}
C {lab_pin.sym} 1080 630 2 1 {name=l50 lab=cms}
T {sets the gain, lengthened for the drawn wiring, no DC current} 1020 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R6 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 2 1 {name=l51 lab=cms}
C {lab_pin.sym} 1300 630 2 1 {name=l52 lab=ifn}
T {gain load, no DC current} 1240 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 900 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 870 2 1 {name=l53 lab=xp}
C {lab_pin.sym} 200 930 2 1 {name=l54 lab=vss}
C {devices/capa.sym} 420 900 0 0 {name=C6 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 420 870 2 1 {name=l55 lab=xn}
C {lab_pin.sym} 420 930 2 1 {name=l56 lab=vss}
C {devices/capa.sym} 640 900 0 0 {name=C7 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 640 870 2 1 {name=l57 lab=ifp}
C {lab_pin.sym} 640 930 2 1 {name=l58 lab=vss}
C {devices/capa.sym} 860 900 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 860 870 2 1 {name=l59 lab=ifn}
C {lab_pin.sym} 860 930 2 1 {name=l60 lab=vss}
C {devices/capa.sym} 1080 900 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1080 870 2 1 {name=l61 lab=glp}
C {lab_pin.sym} 1080 930 2 1 {name=l62 lab=vss}
C {devices/capa.sym} 1300 900 0 0 {name=C10 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 870 2 1 {name=l63 lab=gln}
C {lab_pin.sym} 1300 930 2 1 {name=l64 lab=vss}
