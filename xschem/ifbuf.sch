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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 0 {name=RBP w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=lp1 lab=gp}
C {lab_pin.sym} 0 -170 0 0 {name=lp2 lab=vss}
T {gate rests at vss, about 58k so the mixer output loses 0.13 dB} 20 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=lp3 lab=gp}
C {lab_pin.sym} 0 -30 0 0 {name=lp4 lab=inp}
T {1 pF, corner near 3 MHz, bottom plate on the driven side} 20 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MFP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=lp5 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=lp6 lab=gp}
C {lab_pin.sym} 220 -70 0 0 {name=lp7 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=lp8 lab=outp}
T {own n-well on the source, no body effect} 240 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MSP l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=lp9 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=lp10 lab=vbbuf}
C {lab_pin.sym} 220 -270 0 0 {name=lp11 lab=outp}
C {lab_pin.sym} 220 -300 0 0 {name=lp12 lab=vdd}
T {0.4 mA, 20x the vbbuf diode} 240 -320 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -100 0 0 {name=CWP1 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 -130 0 0 {name=lp13 lab=inp}
C {lab_pin.sym} 400 -70 0 0 {name=lp14 lab=vss}
C {devices/capa.sym} 460 -100 0 0 {name=CWP2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 460 -130 0 0 {name=lp15 lab=gp}
C {lab_pin.sym} 460 -70 0 0 {name=lp16 lab=vss}
C {devices/capa.sym} 520 -100 0 0 {name=CWP3 m=1 value=25f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 -130 0 0 {name=lp17 lab=outp}
C {lab_pin.sym} 520 -70 0 0 {name=lp18 lab=vss}
T {wire and the follower n-well to substrate} 540 -120 0 0 0 0.2 0.2 {}
T {n side} 800 -260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 0 {name=RBN w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=ln1 lab=gn}
C {lab_pin.sym} 800 -170 0 0 {name=ln2 lab=vss}
T {gate rests at vss, about 58k so the mixer output loses 0.13 dB} 820 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=ln3 lab=gn}
C {lab_pin.sym} 800 -30 0 0 {name=ln4 lab=inn}
T {1 pF, corner near 3 MHz, bottom plate on the driven side} 820 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MFN l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=ln5 lab=outn}
C {lab_pin.sym} 980 -100 0 0 {name=ln6 lab=gn}
C {lab_pin.sym} 1020 -70 0 0 {name=ln7 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=ln8 lab=outn}
T {own n-well on the source, no body effect} 1040 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MSN l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=ln9 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=ln10 lab=vbbuf}
C {lab_pin.sym} 1020 -270 0 0 {name=ln11 lab=outn}
C {lab_pin.sym} 1020 -300 0 0 {name=ln12 lab=vdd}
T {0.4 mA, 20x the vbbuf diode} 1040 -320 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=CWN1 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 -130 0 0 {name=ln13 lab=inn}
C {lab_pin.sym} 1200 -70 0 0 {name=ln14 lab=vss}
C {devices/capa.sym} 1260 -100 0 0 {name=CWN2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1260 -130 0 0 {name=ln15 lab=gn}
C {lab_pin.sym} 1260 -70 0 0 {name=ln16 lab=vss}
C {devices/capa.sym} 1320 -100 0 0 {name=CWN3 m=1 value=25f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1320 -130 0 0 {name=ln17 lab=outn}
C {lab_pin.sym} 1320 -70 0 0 {name=ln18 lab=vss}
T {wire and the follower n-well to substrate} 1340 -120 0 0 0 0.2 0.2 {}
