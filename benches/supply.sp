* supply: power with the LO running, and the current of each block
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

* supply ramp, then one meter a block
* the bias mirror gates take about 1 us to settle, so the LO and RF start at 2 us
vsupply vdd 0 pwl(0 0 100n {vdd})
iref vdd ref pwl(0 0 100n 50u)
vlna vdd vdd_lna 0
vbalun vdd vdd_balun 0
vmixer vdd vdd_mixer 0
vcmfb vdd vdd_cmfb 0
vifbuf vdd vdd_ifbuf 0
vbias vdd vdd_bias 0

xrf rf_in rfsource f=7128e6 dbm=-40 delay=2u
xlo lo_p lo_n losource f=7392e6 delay=2u
xload if_p if_n ifload
xdut vdd_lna vdd_balun vdd_mixer vdd_cmfb vdd_ifbuf vdd_bias 0 ref rf_in lo_p lo_n if_p if_n
+ pgate pgate vblo vblo vblo lofem_core

.control
set num_threads=1
save vdd i(vsupply) i(vlna) i(vbalun) i(vmixer) i(vcmfb) i(vifbuf) i(vbias)
* a 1 ns print step leaves the time step to the error control, so the ramp runs fast
tran 1n 2.0338u 1.9u

* means over one IF period, 30 ns after the LO starts
meas tran supply_a avg i(vsupply) from=2.030u to=2.0337879u
meas tran lna_a avg i(vlna) from=2.030u to=2.0337879u
meas tran balun_a avg i(vbalun) from=2.030u to=2.0337879u
meas tran mixer_a avg i(vmixer) from=2.030u to=2.0337879u
meas tran cmfb_a avg i(vcmfb) from=2.030u to=2.0337879u
meas tran ifbuf_a avg i(vifbuf) from=2.030u to=2.0337879u
meas tran bias_a avg i(vbias) from=2.030u to=2.0337879u
meas tran vdd_v avg v(vdd) from=2.030u to=2.0337879u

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
