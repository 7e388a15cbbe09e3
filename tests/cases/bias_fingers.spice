* bias as an extraction writes it: numbered fingers, one listed source first, dummies on the rails
.subckt bias vdd vss iref vb1 vb2 vbsf vbcg vbsink vbgm vblo vcm ibcmfb vbbuf
X0 iref iref vss vss sg13_lv_nmos ad=0.2p pd=2.8u as=0.2p ps=2.8u w=1u l=4u
X1 vss iref iref vss sg13_lv_nmos ad=0.2p pd=2.8u as=0.2p ps=2.8u w=1u l=4u
X2 pref iref vss vss sg13_lv_nmos w=1u l=4u
X3 vcm iref vss vss sg13_lv_nmos w=1u l=4u
X4 vbbuf iref vss vss sg13_lv_nmos w=1u l=4u
X5 vbgm iref vss vss sg13_lv_nmos w=0.95u l=4u
X6 pref pref vdd vdd sg13_lv_pmos w=6u l=2u
X7 ptrack ptrack vdd vdd sg13_lv_pmos w=6u l=2u
X8 vb1 ptrack vdd vdd sg13_lv_pmos w=6u l=2u
X9 vdd ptrack vb1 vdd sg13_lv_pmos w=6u l=2u
X10 vb1 vdd r1_mid vss sg13_lv_nmos w=0.585u l=0.13u
X11 vb2 ptrack vdd vdd sg13_lv_pmos w=6u l=2u
X12 vbsf ptrack vdd vdd sg13_lv_pmos w=6u l=2u
X13 vbsink pref vdd vdd sg13_lv_pmos w=6u l=2u
X14 vdd pref vbsink vdd sg13_lv_pmos w=6u l=2u
X15 vbsink pref vdd vdd sg13_lv_pmos
+ w=6u l=2u
X16 vbcg pref vdd vdd sg13_lv_pmos w=6u l=2u
X17 vblo pref vdd vdd sg13_lv_pmos w=6u l=2u
X18 ibcmfb pref vdd vdd sg13_lv_pmos w=6u l=2u
X19 ptat_ref pref vdd vdd sg13_lv_pmos w=6u l=2u
X20 gm_ptat ptat_ref ptat_src vss sg13_lv_nmos w=10u l=0.5u
X21 vbgm gm_ptat vdd vdd sg13_lv_pmos w=3.44u l=2u
X22 vdd vdd cg_feed vss sg13_lv_nmos w=0.5u l=0.13u
X23 vdd vdd vdd vdd sg13_lv_pmos w=6u l=2u
X24 vss vss vss vss sg13_lv_nmos w=1u l=4u
X25 vb1 vdd vdd vdd sg13_lv_pmos w=6u l=2u
X26 vb2 vb2 vss vss sg13_lv_nmos w=0.49u l=0.13u
X27 ptat_src vss vss rppd l=124u w=0.5u
X28 gm_ptat gm_ptat vdd vdd sg13_lv_pmos w=3u l=2u
Cw1 vb1 vss 1.2e-15
.ends bias
