* lofem: UWB receiver front-end, 3.1 to 8 GHz to a 264 MHz differential IF
.subckt lofem vdd vss iref rf_in lo_p lo_n if_p if_n

* input match and LNA tanks
xlg rf_in lna_in coil l=1.2n q=9
xl1 rf_in vss coil l=2.0n q=9.5
xls lna_src vss coil l=0.4n q=7.4
xll1 d1 vdd coil l=2.0n q=7
xll2 d2 vdd coil l=1.0n q=11.7

xlna vdd vss lna_in lna_src d1 d2 vb1 vb2 vbsf lna
xbalun vdd vss d2 rfp rfn vbcg vbsink balun

* both LO phases share one bias line here
xmixer vdd vss rfp rfn lo_p lo_n ifp ifn vbgm vblo vblo pgate cms mixer
xcmfb vdd vss cms vcm pgate ibcmfb cmfb
xifbuf vdd vss ifp ifn if_p if_n vbbuf ifbuf
xbias vdd vss iref vb1 vb2 vbsf vbcg vbsink vbgm vblo vcm ibcmfb vbbuf bias
.ends lofem
