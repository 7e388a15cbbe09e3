* lna_noise: LNA noise figure at d2 with the balun as load
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice
.options sparse

vsupply vdd 0 {vdd}
iref vdd ref 50u

* RF source with its pad estimate. The source resistor is noiseless here and
* its 290 K noise is added in the control block, because a resistor's own
* temp parameter did not give a 290 K noise temperature in this ngspice.
vrf open 0 dc 0 ac 1
rsource open rf_in 50 noisy=0
cpad rf_in 0 50f

* LO pins at their DC bias through 50 ohm, no LO drive
xlo lo_p lo_n losource dbm=-400
xload if_p if_n ifload
xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem

.control
set num_threads=1

* 100 MHz grid, so 3.1, 5.5 and 8 GHz are points 0, 24 and 49
noise v(xdut.xcore.d2) vrf lin 50 3.1e9 8e9 1
setplot noise1

* the whole plot for lofem.noise, before vectors of our own join it
* It finds the LNA's devices by their nets, since an extracted LNA has no device names.
set filetype=ascii
write lna_noise.raw

* noise figure against a 50 ohm source at 290 K
let source_density = 4*1.380649e-23*290*50
let noise_factor = 1 + inoise_spectrum^2/source_density
let nf_db = 10*log10(noise_factor)
set wr_singlescale
set wr_vecnames
wrdata lna_nf.txt nf_db
let nf_max_db = vecmax(nf_db)
let nf_3100_db = nf_db[0]
let nf_5500_db = nf_db[24]
let nf_8000_db = nf_db[49]
print nf_max_db nf_3100_db nf_5500_db nf_8000_db

* output noise power, the source at 290 K included
let source_out = source_density*onoise_spectrum^2/inoise_spectrum^2
let total_out = onoise_spectrum^2 + source_out
let noise_8000_source_pct = 100*source_out[49]/total_out[49]
print noise_8000_source_pct
.endc
.end
