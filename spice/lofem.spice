* lofem: UWB receiver front-end, 3.1 to 8 GHz to a 264 MHz differential IF

* core with each block's supply and the two CMFB loop ends on their own pins
.subckt lofem_core vdd_lna vdd_balun vdd_mixer vdd_cmfb vdd_ifbuf vdd_bias vss iref
+ rf_in lo_p lo_n if_p if_n pgate_amp pgate_load vblo vblop vblon

* input match and LNA tanks
xlg rf_in lna_in coil l=1.1n q=9
xl1 rf_in vss coil l=4.79n q=9.5
xls lna_src vss coil l=0.81n q=7.4
xll1 d1 vdd_lna coil l=5.45n q=7
xll2 d2 vdd_lna coil l=8.2n q=11.7

xlna vdd_lna vss lna_in lna_src d1 d2 vb1 vb2 vbsf lna
xbalun vdd_balun vss d2 rfp rfn vbcg vbsink balun
xmixer vdd_mixer vss rfp rfn lo_p lo_n ifp ifn vbgm vblop vblon pgate_load cms mixer
xcmfb vdd_cmfb vss cms vcm pgate_amp ibcmfb cmfb
xifbuf vdd_ifbuf vss ifp ifn if_p if_n vbbuf ifbuf
xbias vdd_bias vss iref vb1 vb2 vbsf vbcg vbsink vbgm vblo vcm ibcmfb vbbuf bias
.ends lofem_core

* the IP: one supply, the CMFB loop closed, both LO phases on one bias line
.subckt lofem vdd vss iref rf_in lo_p lo_n if_p if_n
xcore vdd vdd vdd vdd vdd vdd vss iref rf_in lo_p lo_n if_p if_n pgate pgate vblo vblo vblo lofem_core
.ends lofem
