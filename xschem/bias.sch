v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vb1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vb2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vbsf}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vbcg}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vbsink}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vbgm}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vblo}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vcm}
C {iopin.sym} -300 440 0 0 {name=p12 lab=ibcmfb}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vbbuf}
T {reference and NMOS mirror} 0 -460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNREF l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l14 lab=iref}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 20 -270 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l17 lab=vss}
T {50 uA reference diode, strong inversion so the feeds ignore their VDS} 40 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MNP l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 180 -300 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 220 -270 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l21 lab=vss}
T {20 uA into the PMOS diode} 240 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNCM l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 380 -300 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 420 -270 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l25 lab=vss}
T {20 uA through RCM} 440 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=RCM w=0.5e-6 l=41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 400 -420 0 0 {name=l27 lab=vcm}
T {0.45 V drop at 20 uA, PMOS load headroom} 420 -470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNBUF l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=lbuf1 lab=vbbuf}
C {lab_pin.sym} 580 -300 0 0 {name=lbuf2 lab=iref}
C {lab_pin.sym} 620 -270 0 0 {name=lbuf3 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=lbuf4 lab=vss}
T {20 uA into the vbbuf diode} 640 -320 0 0 0 0.2 0.2 {}
T {PMOS mirror} 0 -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPREF l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l29 lab=pref}
C {lab_pin.sym} 20 -30 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 20 -60 0 0 {name=l31 lab=vdd}
T {20 uA diode, long and wide to hold 0.16 V of VSD} 40 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP1 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l33 lab=ptrack}
C {lab_pin.sym} 220 -30 0 0 {name=l34 lab=vb1}
C {lab_pin.sym} 220 -60 0 0 {name=l35 lab=vdd}
T {tracking unit, 20.6 uA at 27 C rising 0.21 %/C} 240 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l37 lab=ptrack}
C {lab_pin.sym} 420 -30 0 0 {name=l38 lab=vb2}
C {lab_pin.sym} 420 -60 0 0 {name=l39 lab=vdd}
T {tracking unit} 440 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP3 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l41 lab=ptrack}
C {lab_pin.sym} 620 -30 0 0 {name=l42 lab=vbsf}
C {lab_pin.sym} 620 -60 0 0 {name=l43 lab=vdd}
T {tracking unit} 640 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP4 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 820 -30 0 0 {name=l46 lab=vbsink}
C {lab_pin.sym} 820 -60 0 0 {name=l47 lab=vdd}
T {20 uA} 840 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MP4B l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 780 40 0 0 {name=l135 lab=pref}
C {lab_pin.sym} 820 70 0 0 {name=l136 lab=vbsink}
C {lab_pin.sym} 820 40 0 0 {name=l137 lab=vdd}
T {second 20 uA unit, vbsink takes 40 uA} 840 20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MP6 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l53 lab=pref}
C {lab_pin.sym} 1220 -30 0 0 {name=l54 lab=vbcg}
C {lab_pin.sym} 1220 -60 0 0 {name=l55 lab=vdd}
T {20 uA} 1240 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MP7 l=2u w=55u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l57 lab=gm_ptat}
C {lab_pin.sym} 1420 -30 0 0 {name=l58 lab=vbgm}
C {lab_pin.sym} 1420 -60 0 0 {name=l59 lab=vdd}
T {18.3 times MPT, 29.5 uA at tt, MNGS takes 9.5 uA of it back} 1440 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MP8 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l61 lab=pref}
C {lab_pin.sym} 1620 -30 0 0 {name=l62 lab=vblo}
C {lab_pin.sym} 1620 -60 0 0 {name=l63 lab=vdd}
T {10 uA, half a unit, to pay for the Widlar legs} 1640 -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=MP9 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1780 -60 0 0 {name=l65 lab=pref}
C {lab_pin.sym} 1820 -30 0 0 {name=l66 lab=ibcmfb}
C {lab_pin.sym} 1820 -60 0 0 {name=l67 lab=vdd}
T {20 uA} 1840 -80 0 0 0 0.2 0.2 {}
T {replica diodes} 0 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRC1 l=0.13u w=0.585u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l152 lab=vb1}
C {lab_pin.sym} -20 200 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l154 lab=r1_mid}
C {lab_pin.sym} 20 200 0 0 {name=l155 lab=vss}
T {MC1 copy, gate on vdd as MC1's, so MR1's VDS follows ML1's} 40 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR1 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l68 lab=r1_mid}
C {lab_pin.sym} -20 300 0 0 {name=l69 lab=vb1}
C {lab_pin.sym} 20 330 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l71 lab=vss}
T {ML1 copy, 1:137 of 520u, 3.20 mA at tt from the tracking unit, drain under MRC1} 40 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MR2 l=0.13u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l72 lab=vb2}
C {lab_pin.sym} 180 200 0 0 {name=l73 lab=vb2}
C {lab_pin.sym} 220 230 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l75 lab=vss}
T {ML2 copy, 1:125 of 36u at 2.5 mA, trimmed for its VDS} 240 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MR3 l=0.5u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l76 lab=vbsf}
C {lab_pin.sym} 380 200 0 0 {name=l77 lab=vbsf}
C {lab_pin.sym} 420 230 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l79 lab=vss}
T {MS3 copy, 1:75 of 40u/0.5u at 1.5 mA, trimmed} 440 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MR4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l80 lab=vbsink}
C {lab_pin.sym} 580 200 0 0 {name=l81 lab=vbsink}
C {lab_pin.sym} 620 230 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l83 lab=vss}
T {balun sink copy, 1:25 of 60u/0.13u at 40 uA} 640 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MR5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l85 lab=vbbuf}
C {lab_pin.sym} 820 230 0 0 {name=l86 lab=vbbuf}
C {lab_pin.sym} 820 200 0 0 {name=l87 lab=vdd}
T {ifbuf source copy, 1:20 of 80u/0.5u at 0.4 mA} 840 180 0 0 0 0.2 0.2 {}
T {balun CG gate, one VGS over the sink VDS} 1000 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRCG l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l88 lab=vbcg}
C {lab_pin.sym} 980 200 0 0 {name=l89 lab=vbcg}
C {lab_pin.sym} 1020 230 0 0 {name=l90 lab=cg_mid}
C {lab_pin.sym} 1020 200 0 0 {name=l91 lab=vss}
T {M3 copy, 1:50 of 60u/0.13u at 1 mA} 1040 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 330 0 0 {name=RCG w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 300 0 0 {name=l92 lab=cg_mid}
C {lab_pin.sym} 1000 360 0 0 {name=l93 lab=vss}
T {sink VDS, short so RVT sets most of cg_mid and the sink VDS follows vdd} 1020 310 0 0 0 0.2 0.2 {}
T {Gm stack at the switch VDS} 1200 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MRSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l96 lab=vbgm}
C {lab_pin.sym} 1180 200 0 0 {name=l97 lab=vblo}
C {lab_pin.sym} 1220 230 0 0 {name=l98 lab=gm_mid}
C {lab_pin.sym} 1220 200 0 0 {name=l99 lab=vss}
T {one switch finger, gate at vblo} 1240 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MRGM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l100 lab=gm_mid}
C {lab_pin.sym} 1180 300 0 0 {name=l101 lab=vbgm}
C {lab_pin.sym} 1220 330 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l103 lab=vss}
T {one Gm finger, 1:22 at 0.45 mA} 1240 280 0 0 0 0.2 0.2 {}
T {LO gate level} 1400 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MRLO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l104 lab=vblo}
C {lab_pin.sym} 1380 200 0 0 {name=l105 lab=vblo}
C {lab_pin.sym} 1420 230 0 0 {name=l106 lab=lo_mid}
C {lab_pin.sym} 1420 200 0 0 {name=l107 lab=vss}
T {one switch finger, diode} 1440 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 330 0 0 {name=RLO w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 300 0 0 {name=l108 lab=lo_mid}
C {lab_pin.sym} 1400 360 0 0 {name=l109 lab=vss}
T {Gm copy VDS, 0.39 V at 10 uA, 30 mV over the old level so the Gm pair keeps its VDS at -25 dBm and ss_cold} 1420 310 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 500 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 470 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 200 530 0 0 {name=l111 lab=vss}
C {devices/capa.sym} 260 500 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 260 470 0 0 {name=l112 lab=pref}
C {lab_pin.sym} 260 530 0 0 {name=l113 lab=vss}
C {devices/capa.sym} 320 500 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 320 470 0 0 {name=l114 lab=vcm}
C {lab_pin.sym} 320 530 0 0 {name=l115 lab=vss}
C {devices/capa.sym} 380 500 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 380 470 0 0 {name=l116 lab=vb1}
C {lab_pin.sym} 380 530 0 0 {name=l117 lab=vss}
C {devices/capa.sym} 440 500 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 440 470 0 0 {name=l118 lab=vb2}
C {lab_pin.sym} 440 530 0 0 {name=l119 lab=vss}
C {devices/capa.sym} 500 500 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 470 0 0 {name=l120 lab=vbsf}
C {lab_pin.sym} 500 530 0 0 {name=l121 lab=vss}
C {devices/capa.sym} 560 500 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 560 470 0 0 {name=l122 lab=vbsink}
C {lab_pin.sym} 560 530 0 0 {name=l123 lab=vss}
C {devices/capa.sym} 620 500 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 620 470 0 0 {name=l124 lab=vbbuf}
C {lab_pin.sym} 620 530 0 0 {name=l125 lab=vss}
C {devices/capa.sym} 680 500 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 680 470 0 0 {name=l126 lab=vbcg}
C {lab_pin.sym} 680 530 0 0 {name=l127 lab=vss}
C {devices/capa.sym} 740 500 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 740 470 0 0 {name=l128 lab=vbgm}
C {lab_pin.sym} 740 530 0 0 {name=l129 lab=vss}
C {devices/capa.sym} 800 500 0 0 {name=CW11 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 470 0 0 {name=l130 lab=vblo}
C {lab_pin.sym} 800 530 0 0 {name=l131 lab=vss}
C {devices/capa.sym} 860 500 0 0 {name=CW12 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 860 470 0 0 {name=l132 lab=ibcmfb}
C {lab_pin.sym} 860 530 0 0 {name=l133 lab=vss}
T {vbcg tracking from vdd} 1000 620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNVT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 980 700 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 730 0 0 {name=l148 lab=cg_feed}
C {lab_pin.sym} 1020 700 0 0 {name=l149 lab=vss}
T {narrow diode, its VGS rises at ss and cold and holds the sink VDS down there} 1040 680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 830 0 0 {name=RVT w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 800 0 0 {name=l150 lab=cg_feed}
C {lab_pin.sym} 1000 860 0 0 {name=l151 lab=cg_mid}
T {about 35 uA into cg_mid at tt, vbcg and the sink VDS rise 0.43 V per volt of vdd} 1020 810 0 0 0 0.2 0.2 {}
T {Gm current that follows T over the rppd sheet} 1400 620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPWA l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l161 lab=pref}
C {lab_pin.sym} 1420 730 0 0 {name=l162 lab=ptat_ref}
C {lab_pin.sym} 1420 700 0 0 {name=l163 lab=vdd}
T {2.5 uA, an eighth of a unit} 1440 680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNWA l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l164 lab=ptat_ref}
C {lab_pin.sym} 1380 800 0 0 {name=l165 lab=ptat_ref}
C {lab_pin.sym} 1420 830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l167 lab=vss}
T {Widlar diode, weak inversion at 2.5 uA} 1440 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNWB l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l168 lab=gm_ptat}
C {lab_pin.sym} 1580 800 0 0 {name=l169 lab=ptat_ref}
C {lab_pin.sym} 1620 830 0 0 {name=l170 lab=ptat_src}
C {lab_pin.sym} 1620 800 0 0 {name=l171 lab=vss}
T {eight times MNWA, about 0.1 V of delta VGS on RW} 1640 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 930 0 0 {name=RW w=0.5e-6 l=124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 900 0 0 {name=l172 lab=ptat_src}
C {lab_pin.sym} 1600 960 0 0 {name=l173 lab=vss}
T {about 64k, 1.6 uA at tt, falls with the sheet and rises with T} 1620 910 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MPT l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l175 lab=gm_ptat}
C {lab_pin.sym} 1820 730 0 0 {name=l176 lab=gm_ptat}
C {lab_pin.sym} 1820 700 0 0 {name=l177 lab=vdd}
T {mirror diode, unit density} 1840 680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNGS l=4u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l178 lab=vbgm}
C {lab_pin.sym} 1780 800 0 0 {name=l179 lab=iref}
C {lab_pin.sym} 1820 830 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l181 lab=vss}
T {9.5 uA off vbgm, so the Gm current falls to 0.6 of tt at ss_cold} 1840 780 0 0 0 0.2 0.2 {}
T {LNA tracking current} 2200 -460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MNTR l=4u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=lw1 lab=ptrack}
C {lab_pin.sym} 2180 -300 0 0 {name=lw2 lab=iref}
C {lab_pin.sym} 2220 -270 0 0 {name=lw3 lab=wsrc}
C {lab_pin.sym} 2220 -300 0 0 {name=lw4 lab=vss}
T {five reference units, its VGS falls short of the reference diode's by I R} 2240 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -170 0 0 {name=RTR w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -200 0 0 {name=lw5 lab=wsrc}
C {lab_pin.sym} 2200 -140 0 0 {name=lw6 lab=vss}
T {carries the reference diode's overdrive, which grows as mobility falls} 2220 -190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=MPTR l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 0 {name=lw7 lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=lw8 lab=ptrack}
C {lab_pin.sym} 2420 -30 0 0 {name=lw9 lab=ptrack}
C {lab_pin.sym} 2420 -60 0 0 {name=lw10 lab=vdd}
T {tracking diode, the PMOS mirror's unit} 2440 -80 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 100 0 0 {name=CW13 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2400 70 0 0 {name=lw11 lab=ptrack}
C {lab_pin.sym} 2400 130 0 0 {name=lw12 lab=vss}
