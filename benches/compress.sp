* compress: chain gain at -45 and -25 dBm available, RF 7128 MHz, LO 7392 MHz, and IF headroom
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

.param rf_dbm = -45
vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=7128e6 dbm={rf_dbm}
xlo lo_p lo_n losource f=7392e6
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

* The buffer is extracted, so its source's fingers are renumbered. A copy of MSP at MSP's own
* terminal voltages, driven by controlled sources outside the IP, gives its Vdsat.
esource_s copy_s 0 vdd 0 1
esource_g copy_g 0 xdut.xcore.vbbuf 0 1
esource_d copy_d 0 if_p 0 1
xsource_copy copy_d copy_g copy_s copy_s sg13_lv_pmos w=80u l=0.5u ng=16 m=1

.control
set num_threads=1

* buffer saturation reference at the quiescent point
* The mixer is extracted, so its renumbered loads can't be probed, and only their VSD is printed.
op
set quiescent = "$curplot"
let source_vdsat = @n.xsource_copy.nsg13_lv_pmos[vdss]
let output_level = (v(if_p) + v(if_n)) / 2
echo "ifbuf_source_vdsat_v = $&source_vdsat"
echo "ifbuf_out_cm_v = $&output_level"

* small signal
save v(rf_in) v(if_p) v(if_n)
tran 2.959280303p 45.5n 29n 2.959280303p
let vrf = v(rf_in)
let vif = v(if_p) - v(if_n)
linearize vrf vif
wrdata compress_m45.txt vrf vif

* large signal, with the headroom nodes
alterparam rf_dbm = -25
reset
save v(vdd) v(rf_in) v(if_p) v(if_n) v(xdut.xcore.ifp) v(xdut.xcore.ifn) v(xdut.xcore.xmixer.xp) v(xdut.xcore.xmixer.xn)
tran 2.959280303p 45.5n 29n 2.959280303p
let supply = v(vdd)
let gm_vds = min(vecmin(v(xdut.xcore.xmixer.xp)), vecmin(v(xdut.xcore.xmixer.xn)))
let source_vsd = min(vecmin(supply - v(if_p)), vecmin(supply - v(if_n)))
let source_margin = source_vsd - {$quiescent}.source_vdsat
let pmos_vsd = min(vecmin(supply - v(xdut.xcore.ifp)), vecmin(supply - v(xdut.xcore.ifn)))
let swing = max(vecmax(v(xdut.xcore.ifp)) - vecmin(v(xdut.xcore.ifp)), vecmax(v(xdut.xcore.ifn)) - vecmin(v(xdut.xcore.ifn))) / 2
echo "gm_vds_min_v = $&gm_vds"
echo "ifbuf_source_vsd_min_v = $&source_vsd"
echo "ifbuf_source_margin_v = $&source_margin"
echo "pmos_vsd_min_v = $&pmos_vsd"
echo "mixer_swing_v = $&swing"
let vrf = v(rf_in)
let vif = v(if_p) - v(if_n)
linearize vrf vif
wrdata compress_m25.txt vrf vif
.endc
.end
