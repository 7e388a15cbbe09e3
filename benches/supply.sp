* supply: power with the LO running, and the current of each block
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

* supply ramp, then one meter a block
vsupply vdd 0 pwl(0 0 2n {vdd})
iref vdd ref pwl(0 0 2n 50u)
vlna vdd vdd_lna 0
vbalun vdd vdd_balun 0
vmixer vdd vdd_mixer 0
vcmfb vdd vdd_cmfb 0
vifbuf vdd vdd_ifbuf 0
vbias vdd vdd_bias 0

xrf rf_in rfsource f=7128e6 dbm=-40
xlo lo_p lo_n losource f=7392e6
xload if_p if_n ifload
xdut vdd_lna vdd_balun vdd_mixer vdd_cmfb vdd_ifbuf vdd_bias 0 ref rf_in lo_p lo_n if_p if_n
+ pgate pgate vblo vblo vblo lofem_core

.control
set num_threads=1
save vdd i(vsupply) i(vlna) i(vbalun) i(vmixer) i(vcmfb) i(vifbuf) i(vbias)
tran 5p 33.8n 0 5p

* means over one IF period after settling
meas tran supply_a avg i(vsupply) from=30n to=33.7879n
meas tran lna_a avg i(vlna) from=30n to=33.7879n
meas tran balun_a avg i(vbalun) from=30n to=33.7879n
meas tran mixer_a avg i(vmixer) from=30n to=33.7879n
meas tran cmfb_a avg i(vcmfb) from=30n to=33.7879n
meas tran ifbuf_a avg i(vifbuf) from=30n to=33.7879n
meas tran bias_a avg i(vbias) from=30n to=33.7879n
meas tran vdd_v avg v(vdd) from=30n to=33.7879n

let power_mw = -1e3 * supply_a * vdd_v
let supply_ma = -1e3 * supply_a
let lna_ma = 1e3 * lna_a
let balun_ma = 1e3 * balun_a
let mixer_ma = 1e3 * mixer_a
let cmfb_ma = 1e3 * cmfb_a
let ifbuf_ma = 1e3 * ifbuf_a
let bias_ma = 1e3 * bias_a
print power_mw supply_ma lna_ma balun_ma mixer_ma cmfb_ma ifbuf_ma bias_ma
.endc
.end
