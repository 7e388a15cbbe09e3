* conv_3432: chain conversion gain, RF 3432 MHz at -40 dBm, LO 3696 MHz
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=3432e6 dbm=-40
xlo lo_p lo_n losource f=3696e6
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
save v(rf_in) v(if_p) v(if_n)
* 1280 points an IF period, so four IF periods are exactly 5120 samples
tran 2.959280303p 45.5n 29n 2.959280303p
let vrf = v(rf_in)
let vif = v(if_p) - v(if_n)
linearize vrf vif
wrdata conv.txt vrf vif
.endc
.end
