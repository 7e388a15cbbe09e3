* ports_op: DC level of every port and the supply current, LO and RF sources idle
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include ../benches/sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=7128e6 dbm=-300
xlo lo_p lo_n losource f=7392e6 dbm=-300
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
op
let supply_ma = -1e3 * i(vsupply)
let iref_v = v(ref)
let rf_in_v = v(rf_in)
let lo_p_v = v(lo_p)
let lo_n_v = v(lo_n)
let if_p_v = v(if_p)
let if_n_v = v(if_n)
let if_cm_v = (v(if_p) + v(if_n)) / 2
print supply_ma iref_v rf_in_v lo_p_v lo_n_v if_p_v if_n_v if_cm_v
.endc
.end
