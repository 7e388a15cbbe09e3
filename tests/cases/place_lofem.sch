v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lofem.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -140 -50 0 0 {name=l1 lab=vdd}
C {iopin.sym} -140 -30 0 0 {name=l2 lab=vss}
C {iopin.sym} -140 -10 0 0 {name=l3 lab=iref}
C {iopin.sym} -140 10 0 0 {name=l4 lab=rf_in}
C {iopin.sym} -140 30 0 0 {name=l5 lab=lo_p}
C {iopin.sym} -140 50 0 0 {name=l6 lab=lo_n}
C {iopin.sym} 140 -50 2 0 {name=l7 lab=if_p}
C {iopin.sym} 140 -30 2 0 {name=l8 lab=if_n}
