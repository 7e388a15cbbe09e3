v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cms}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 160 0 0 {name=p5 lab=pgate}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {takes 20 uA from bias} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {tail 80 uA, 4 x M1} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=da}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=cms}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {sense input, L=1u for a low Vth at ss_cold} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 880 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=vss}
T {reference input, tail keeps 0.2 V} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=da}
C {lab_pin.sym} 1100 30 0 0 {name=l19 lab=da}
C {lab_pin.sym} 1100 0 0 0 {name=l20 lab=vdd}
T {load density, pgate centred on the diode} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=da}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {mirror, non-inverting output} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 2 1 {name=l25 lab=pgate}
C {lab_pin.sym} 200 330 2 1 {name=l26 lab=cms}
T {Miller compensation, 1 pF} 140 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 300 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 420 270 2 1 {name=l27 lab=pgate}
C {lab_pin.sym} 420 330 2 1 {name=l28 lab=vss}
