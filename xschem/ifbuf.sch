v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbbuf}
T {p side} 0 -260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RBP w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=gp}
T {gate bias at vdd, sink keeps 0.4 V at ss} 20 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=gp}
T {1 pF, 0.15 dB divider loss, corner near 8 MHz} 20 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MFP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 220 -70 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 220 -100 0 0 {name=l15 lab=vss}
T {gm for -1.5 dB into 0.5 pF} 240 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MSP l=1u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=vbbuf}
C {lab_pin.sym} 220 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l19 lab=vss}
T {0.4 mA, 20x the vbbuf replica} 240 80 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -100 0 0 {name=CWP1 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 -130 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 400 -70 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 460 -100 0 0 {name=CWP2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 460 -130 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 460 -70 0 0 {name=l23 lab=vss}
C {devices/capa.sym} 520 -100 0 0 {name=CWP3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 -130 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 520 -70 0 0 {name=l25 lab=vss}
T {n side} 600 -260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RBN w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=l27 lab=gn}
T {gate bias at vdd, sink keeps 0.4 V at ss} 620 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=gn}
T {1 pF, 0.15 dB divider loss, corner near 8 MHz} 620 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MFN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 820 -70 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 820 -100 0 0 {name=l33 lab=vss}
T {gm for -1.5 dB into 0.5 pF} 840 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MSN l=1u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 780 100 0 0 {name=l35 lab=vbbuf}
C {lab_pin.sym} 820 130 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l37 lab=vss}
T {0.4 mA, 20x the vbbuf replica} 840 80 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -100 0 0 {name=CWN1 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1000 -130 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1000 -70 0 0 {name=l39 lab=vss}
C {devices/capa.sym} 1060 -100 0 0 {name=CWN2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1060 -130 0 0 {name=l40 lab=gn}
C {lab_pin.sym} 1060 -70 0 0 {name=l41 lab=vss}
C {devices/capa.sym} 1120 -100 0 0 {name=CWN3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1120 -130 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1120 -70 0 0 {name=l43 lab=vss}
