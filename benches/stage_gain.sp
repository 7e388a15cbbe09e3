* stage_gain: gain of each stage of the chain, RF 7920 MHz at -40 dBm, LO 8184 MHz
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=7920e6 dbm=-40
xlo lo_p lo_n losource f=8184e6
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
save v(rf_in) v(xdut.xcore.d2) v(xdut.xcore.rfp) v(xdut.xcore.rfn) v(xdut.xcore.ifp) v(xdut.xcore.ifn) v(if_p) v(if_n)
* the window and step of conv_7920
tran 2.959280303p 45.5n 29n 2.959280303p
let vrf = v(rf_in)
let vd2 = v(xdut.xcore.d2)
let vrfp = v(xdut.xcore.rfp)
let vrfn = v(xdut.xcore.rfn)
let vifp = v(xdut.xcore.ifp)
let vifn = v(xdut.xcore.ifn)
let voutp = v(if_p)
let voutn = v(if_n)
linearize vrf vd2 vrfp vrfn vifp vifn voutp voutn
wrdata stages.txt vrf vd2 vrfp vrfn vifp vifn voutp voutn
.endc
.end
