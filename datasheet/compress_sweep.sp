* compress_sweep: chain conversion gain at one available input level, RF 7128 MHz, LO 7392 MHz
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include ../benches/sources.spice

.param rf_dbm = -45
vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=7128e6 dbm={rf_dbm}
xlo lo_p lo_n losource f=7392e6
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
save v(rf_in) v(if_p) v(if_n)
tran 2.959280303p 45.5n 29n 2.959280303p
let vrf = v(rf_in)
let vif = v(if_p) - v(if_n)
linearize vrf vif
wrdata conv.txt vrf vif
.endc
.end
