* twotone: chain IM3 at the IF, RF tones 7128 and 7138 MHz at -40, -35 and -30 dBm each, LO 7392 MHz
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

.param rf_dbm = -40
vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in twotonesource f1=7128e6 f2=7138e6 dbm={rf_dbm}
xlo lo_p lo_n losource f=7392e6
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1

* 500 ns from 30 ns holds whole periods of every tone at 1280 points an IF period
* We keep rf_in beside the IF pair so that the record can be checked for both tones at their level.
foreach level 40 35 30
  alterparam rf_dbm = -$level
  reset
  save v(rf_in) v(if_p) v(if_n)
  tran 2.959280303p 530.5n 29n 2.959280303p
  let vrf = v(rf_in)
  let vif = v(if_p) - v(if_n)
  linearize vrf vif
  wrdata twotone_m{$level}.txt vrf vif
  destroy all
end
.endc
.end
