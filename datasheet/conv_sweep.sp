* conv_sweep: chain conversion gain at one RF of the 264 MHz grid, -40 dBm, LO 264 MHz above
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include ../benches/sources.spice

.param rf_hz = 3168e6
vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f={rf_hz} dbm=-40
xlo lo_p lo_n losource f={rf_hz + 264e6}
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
save v(rf_in) v(if_p) v(if_n)
* as in the conv_NNNN benches: four IF periods after 29 ns, 1280 points a period
tran 2.959280303p 45.5n 29n 2.959280303p
let vrf = v(rf_in)
let vif = v(if_p) - v(if_n)
linearize vrf vif
wrdata conv.txt vrf vif
.endc
.end
