* bias_op: bias branch currents and outputs after a supply ramp, every block attached
* lofem.bias_bench runs this deck with a vmeter_ source on the drain side of every branch of the bias.
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 pwl(0 0 100n {vdd})
iref vdd ref pwl(0 0 100n 50u)
xrf rf_in rfsource f=7128e6 dbm=-300
xlo lo_p lo_n losource f=7392e6 dbm=-300
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

* die temperature for the tracking branches' design current
btemp die_temp 0 v=temper

.control
set num_threads=1
save i(v.xdut.xcore.xbias.vmeter_ref) i(v.xdut.xcore.xbias.vmeter_pmos_feed) i(v.xdut.xcore.xbias.vmeter_vcm_leg) i(v.xdut.xcore.xbias.vmeter_pmos_diode) i(v.xdut.xcore.xbias.vmeter_track) i(v.xdut.xcore.xbias.vmeter_vb1)
+ i(v.xdut.xcore.xbias.vmeter_vb2) i(v.xdut.xcore.xbias.vmeter_vbsf) i(v.xdut.xcore.xbias.vmeter_vbsink) i(v.xdut.xcore.xbias.vmeter_vbbuf) i(v.xdut.xcore.xbias.vmeter_vbcg) i(v.xdut.xcore.xbias.vmeter_ptat_leg)
+ i(v.xdut.xcore.xbias.vmeter_widlar) i(v.xdut.xcore.xbias.vmeter_gm_sink) i(v.xdut.xcore.xbias.vmeter_vbgm_feed) i(v.xdut.xcore.xbias.vmeter_vblo) i(v.xdut.xcore.xbias.vmeter_ibcmfb) i(v.xdut.xcore.xbias.vmeter_vbcg_feed) v(die_temp)
+ i(v.xdut.xcore.xbias.vmeter_vb1_cascode) v(xdut.xcore.xbias.r1_mid) v(xdut.xcore.xlna.c1)
+ v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vbsf) v(xdut.xcore.vbcg) v(xdut.xcore.vbsink) v(xdut.xcore.vbgm) v(xdut.vblo) v(xdut.xcore.vcm) v(xdut.xcore.ibcmfb) v(xdut.xcore.vbbuf)

* the slowest node is the PMOS mirror gate, about 10 pF, so 2 us covers settling
tran 1n 2u 0 1n

* each branch over the last 100 ns, and its drift from 400 ns earlier
let worst_error = 0
let worst_drift = 0
meas tran ref_now avg i(v.xdut.xcore.xbias.vmeter_ref) from=1.9u to=2u
meas tran ref_early avg i(v.xdut.xcore.xbias.vmeter_ref) from=1.5u to=1.6u
let ref_ua = ref_now*1e6
let worst_error = max(worst_error, abs(ref_ua/50 - 1)*100)
let worst_drift = max(worst_drift, abs(ref_now/ref_early - 1)*100)
print ref_ua
meas tran pmos_feed_now avg i(v.xdut.xcore.xbias.vmeter_pmos_feed) from=1.9u to=2u
meas tran pmos_feed_early avg i(v.xdut.xcore.xbias.vmeter_pmos_feed) from=1.5u to=1.6u
let pmos_feed_ua = pmos_feed_now*1e6
let worst_error = max(worst_error, abs(pmos_feed_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(pmos_feed_now/pmos_feed_early - 1)*100)
print pmos_feed_ua
meas tran vcm_leg_now avg i(v.xdut.xcore.xbias.vmeter_vcm_leg) from=1.9u to=2u
meas tran vcm_leg_early avg i(v.xdut.xcore.xbias.vmeter_vcm_leg) from=1.5u to=1.6u
let vcm_leg_ua = vcm_leg_now*1e6
let worst_error = max(worst_error, abs(vcm_leg_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(vcm_leg_now/vcm_leg_early - 1)*100)
print vcm_leg_ua
meas tran pmos_diode_now avg i(v.xdut.xcore.xbias.vmeter_pmos_diode) from=1.9u to=2u
meas tran pmos_diode_early avg i(v.xdut.xcore.xbias.vmeter_pmos_diode) from=1.5u to=1.6u
let pmos_diode_ua = pmos_diode_now*1e6
let worst_error = max(worst_error, abs(pmos_diode_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(pmos_diode_now/pmos_diode_early - 1)*100)
print pmos_diode_ua
meas tran vb1_now avg i(v.xdut.xcore.xbias.vmeter_vb1) from=1.9u to=2u
meas tran vb1_early avg i(v.xdut.xcore.xbias.vmeter_vb1) from=1.5u to=1.6u
* vb1, vb2 and vbsf come from the tracking diode, whose design current is
* 20.6 uA at 27 C and rises 0.214 %/C, the slope of tt between -40 and 85 C
meas tran die_temp_c avg v(die_temp) from=1.9u to=2u
let track_design_ua = 20.6*(1 + 2.14e-3*(die_temp_c - 27))
meas tran track_now avg i(v.xdut.xcore.xbias.vmeter_track) from=1.9u to=2u
meas tran track_early avg i(v.xdut.xcore.xbias.vmeter_track) from=1.5u to=1.6u
let track_ua = track_now*1e6
let worst_error = max(worst_error, abs(track_ua/track_design_ua - 1)*100)
let worst_drift = max(worst_drift, abs(track_now/track_early - 1)*100)
print die_temp_c track_design_ua track_ua
let vb1_ua = vb1_now*1e6
let worst_error = max(worst_error, abs(vb1_ua/track_design_ua - 1)*100)
let worst_drift = max(worst_drift, abs(vb1_now/vb1_early - 1)*100)
print vb1_ua
* vb1's replica stack: MR1 under a copy of MC1, so its drain sits near ML1's drain c1
meas tran vb1_cascode_now avg i(v.xdut.xcore.xbias.vmeter_vb1_cascode) from=1.9u to=2u
meas tran vb1_replica_vds_v avg v(xdut.xcore.xbias.r1_mid) from=1.9u to=2u
meas tran lna_c1_v avg v(xdut.xcore.xlna.c1) from=1.9u to=2u
let vb1_cascode_ua = vb1_cascode_now*1e6
let worst_error = max(worst_error, abs(vb1_cascode_ua/track_design_ua - 1)*100)
let vb1_replica_vds_error_mv = (vb1_replica_vds_v - lna_c1_v)*1e3
print vb1_cascode_ua vb1_replica_vds_error_mv
meas tran vb2_now avg i(v.xdut.xcore.xbias.vmeter_vb2) from=1.9u to=2u
meas tran vb2_early avg i(v.xdut.xcore.xbias.vmeter_vb2) from=1.5u to=1.6u
let vb2_ua = vb2_now*1e6
let worst_error = max(worst_error, abs(vb2_ua/track_design_ua - 1)*100)
let worst_drift = max(worst_drift, abs(vb2_now/vb2_early - 1)*100)
print vb2_ua
meas tran vbsf_now avg i(v.xdut.xcore.xbias.vmeter_vbsf) from=1.9u to=2u
meas tran vbsf_early avg i(v.xdut.xcore.xbias.vmeter_vbsf) from=1.5u to=1.6u
let vbsf_ua = vbsf_now*1e6
let worst_error = max(worst_error, abs(vbsf_ua/track_design_ua - 1)*100)
let worst_drift = max(worst_drift, abs(vbsf_now/vbsf_early - 1)*100)
print vbsf_ua
* vbsink takes two 20 uA units, MP4 and MP4B, on one meter because they share all three nets
meas tran vbsink_now avg i(v.xdut.xcore.xbias.vmeter_vbsink) from=1.9u to=2u
meas tran vbsink_early avg i(v.xdut.xcore.xbias.vmeter_vbsink) from=1.5u to=1.6u
let vbsink_ua = vbsink_now*1e6
let worst_error = max(worst_error, abs(vbsink_ua/40 - 1)*100)
let worst_drift = max(worst_drift, abs(vbsink_now/vbsink_early - 1)*100)
print vbsink_ua
meas tran vbbuf_now avg i(v.xdut.xcore.xbias.vmeter_vbbuf) from=1.9u to=2u
meas tran vbbuf_early avg i(v.xdut.xcore.xbias.vmeter_vbbuf) from=1.5u to=1.6u
let vbbuf_ua = vbbuf_now*1e6
let worst_error = max(worst_error, abs(vbbuf_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(vbbuf_now/vbbuf_early - 1)*100)
print vbbuf_ua
meas tran vbcg_now avg i(v.xdut.xcore.xbias.vmeter_vbcg) from=1.9u to=2u
meas tran vbcg_early avg i(v.xdut.xcore.xbias.vmeter_vbcg) from=1.5u to=1.6u
let vbcg_ua = vbcg_now*1e6
let worst_error = max(worst_error, abs(vbcg_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(vbcg_now/vbcg_early - 1)*100)
print vbcg_ua
* vbgm follows the Widlar current through MNWB, 18.33 times over in MP7 less the fixed 9.5 uA of MNGS.
* The Widlar current has no design value of its own (it follows T over the rppd sheet), so the
* branch is checked against 18.33 times its measured value less 9.5 uA.
meas tran ptat_leg_now avg i(v.xdut.xcore.xbias.vmeter_ptat_leg) from=1.9u to=2u
meas tran ptat_leg_early avg i(v.xdut.xcore.xbias.vmeter_ptat_leg) from=1.5u to=1.6u
let ptat_leg_ua = ptat_leg_now*1e6
let worst_error = max(worst_error, abs(ptat_leg_ua/2.5 - 1)*100)
let worst_drift = max(worst_drift, abs(ptat_leg_now/ptat_leg_early - 1)*100)
print ptat_leg_ua
meas tran widlar_now avg i(v.xdut.xcore.xbias.vmeter_widlar) from=1.9u to=2u
meas tran widlar_early avg i(v.xdut.xcore.xbias.vmeter_widlar) from=1.5u to=1.6u
let widlar_ua = widlar_now*1e6
let worst_drift = max(worst_drift, abs(widlar_now/widlar_early - 1)*100)
print widlar_ua
meas tran gm_sink_now avg i(v.xdut.xcore.xbias.vmeter_gm_sink) from=1.9u to=2u
meas tran gm_sink_early avg i(v.xdut.xcore.xbias.vmeter_gm_sink) from=1.5u to=1.6u
let gm_sink_ua = gm_sink_now*1e6
let worst_error = max(worst_error, abs(gm_sink_ua/9.5 - 1)*100)
let worst_drift = max(worst_drift, abs(gm_sink_now/gm_sink_early - 1)*100)
print gm_sink_ua
meas tran vbgm_feed_now avg i(v.xdut.xcore.xbias.vmeter_vbgm_feed) from=1.9u to=2u
meas tran vbgm_feed_early avg i(v.xdut.xcore.xbias.vmeter_vbgm_feed) from=1.5u to=1.6u
let vbgm_now = vbgm_feed_now - gm_sink_now
let vbgm_early = vbgm_feed_early - gm_sink_early
let vbgm_ua = vbgm_now*1e6
let vbgm_design_ua = 18.33*widlar_ua - 9.5
let worst_error = max(worst_error, abs(vbgm_ua/vbgm_design_ua - 1)*100)
let worst_drift = max(worst_drift, abs(vbgm_now/vbgm_early - 1)*100)
print vbgm_ua vbgm_design_ua
meas tran vblo_now avg i(v.xdut.xcore.xbias.vmeter_vblo) from=1.9u to=2u
meas tran vblo_early avg i(v.xdut.xcore.xbias.vmeter_vblo) from=1.5u to=1.6u
let vblo_ua = vblo_now*1e6
let worst_error = max(worst_error, abs(vblo_ua/10 - 1)*100)
let worst_drift = max(worst_drift, abs(vblo_now/vblo_early - 1)*100)
print vblo_ua
meas tran ibcmfb_now avg i(v.xdut.xcore.xbias.vmeter_ibcmfb) from=1.9u to=2u
meas tran ibcmfb_early avg i(v.xdut.xcore.xbias.vmeter_ibcmfb) from=1.5u to=1.6u
let ibcmfb_ua = ibcmfb_now*1e6
let worst_error = max(worst_error, abs(ibcmfb_ua/20 - 1)*100)
let worst_drift = max(worst_drift, abs(ibcmfb_now/ibcmfb_early - 1)*100)
print ibcmfb_ua

* the vbcg feed follows vdd on purpose, so it has no design current and is counted in the supply only
meas tran vbcg_feed_now avg i(v.xdut.xcore.xbias.vmeter_vbcg_feed) from=1.9u to=2u
meas tran vbcg_feed_early avg i(v.xdut.xcore.xbias.vmeter_vbcg_feed) from=1.5u to=1.6u
let vbcg_feed_ua = vbcg_feed_now*1e6
let worst_drift = max(worst_drift, abs(vbcg_feed_now/vbcg_feed_early - 1)*100)
print vbcg_feed_ua

* the bias cell's own supply current: reference, PMOS mirror, LNA tracking diode, the vcm resistor, the vbcg feed and the Widlar legs
let bias_supply_ua = (50u + vcm_leg_now + pmos_diode_now + track_now + vb1_now + vb2_now + vbsf_now + vbsink_now + vbbuf_now + vbcg_now + vbgm_feed_now + vblo_now + ibcmfb_now + vbcg_feed_now + ptat_leg_now + widlar_now)*1e6
let worst_branch_error_pct = worst_error
let settling_drift_pct = worst_drift
print bias_supply_ua worst_branch_error_pct settling_drift_pct

meas tran vb1_v avg v(xdut.xcore.vb1) from=1.9u to=2u
meas tran vb2_v avg v(xdut.xcore.vb2) from=1.9u to=2u
meas tran vbsf_v avg v(xdut.xcore.vbsf) from=1.9u to=2u
meas tran vbcg_v avg v(xdut.xcore.vbcg) from=1.9u to=2u
meas tran vbsink_v avg v(xdut.xcore.vbsink) from=1.9u to=2u
meas tran vbgm_v avg v(xdut.xcore.vbgm) from=1.9u to=2u
meas tran vblo_v avg v(xdut.vblo) from=1.9u to=2u
meas tran vcm_v avg v(xdut.xcore.vcm) from=1.9u to=2u
meas tran ibcmfb_v avg v(xdut.xcore.ibcmfb) from=1.9u to=2u
meas tran vbbuf_v avg v(xdut.xcore.vbbuf) from=1.9u to=2u
.endc
.end
