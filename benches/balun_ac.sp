* balun_ac: balun output imbalance from 3.1 to 8 GHz, driven by the LNA and loaded by the mixer
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u

* RF as rfsource, with an AC stimulus
vsource open 0 dc 0 ac 1
rsource open rf_in 50
cpad rf_in 0 50f

* LO held at zero amplitude, still through its 50 ohm and pads
xlo lo_p lo_n losource f=7392e6 dbm=-300
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1
save v(xdut.xcore.rfp) v(xdut.xcore.rfn) v(xdut.xcore.d2) v(xdut.xcore.vbsink) v(xdut.xcore.vbcg)

* bias levels, which move with the bias cell's own mismatch draw
op
let vbsink_v = v(xdut.xcore.vbsink)
let vbcg_v = v(xdut.xcore.vbcg)
print vbsink_v vbcg_v

* 100 MHz steps, so 3.1, 5.5 and 8 GHz are points 0, 24 and 49
ac lin 50 3.1e9 8e9

let vp = v(xdut.xcore.rfp)
let vn = v(xdut.xcore.rfn)
let ratio = vp / vn
let mismatch = db(ratio)
* signed, positive where outp leads
let skew = 180 / pi * ph(-ratio)
let imbalance = abs(mismatch)
let phase_off = abs(skew)
set wr_singlescale
set wr_vecnames
wrdata balun_ac.txt mismatch skew
let diff_gain = db((vp - vn) / v(xdut.xcore.d2))

let gain_mismatch_db = vecmax(imbalance)
let phase_error_deg = vecmax(phase_off)
let ratio_3g1_db = mismatch[0]
let ratio_5g5_db = mismatch[24]
let ratio_8g0_db = mismatch[49]
* span of the signed ratio over the band, which every sample carries on top of its own offset
let tilt_db = vecmax(mismatch) - vecmin(mismatch)
let phase_3g1_deg = skew[0]
let phase_5g5_deg = skew[24]
let phase_8g0_deg = skew[49]
let balun_gain_3g1_db = diff_gain[0]
let balun_gain_5g5_db = diff_gain[24]
let balun_gain_8g0_db = diff_gain[49]
print gain_mismatch_db phase_error_deg
print ratio_3g1_db ratio_5g5_db ratio_8g0_db tilt_db
print phase_3g1_deg phase_5g5_deg phase_8g0_deg
print balun_gain_3g1_db balun_gain_5g5_db balun_gain_8g0_db

* gain at the top channel of the conversion rows, which has the least margin
ac lin 1 7.92e9 7.92e9
let balun_gain_7g92_db = db((v(xdut.xcore.rfp) - v(xdut.xcore.rfn)) / v(xdut.xcore.d2))
print balun_gain_7g92_db
.endc
.end
