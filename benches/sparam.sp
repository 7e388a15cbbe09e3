* sparam: input match and two-port stability, RF pin to the LNA output d2
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
vlna vdd vdd_lna 0

* port 1 on the RF pin with its pad estimate
vport1 drive1 0 dc 0 ac 1
rport1 drive1 rf_in 50
cpad rf_in 0 50f

* port 2 on d2 through an ideal DC block, because d2 sits at vdd
* It is open for the S11 run, so S11 sees the balun as the only load.
vport2 drive2 0 dc 0 ac 0
rport2 drive2 port2 1e12
cblock port2 xdut.d2 1

* LO pins at their DC bias through 50 ohm, no LO drive
xlo lo_p lo_n losource dbm=-400
xload if_p if_n ifload
* the core with the LNA on a supply of its own, so that its current can be split
xdut vdd_lna vdd vdd vdd vdd vdd 0 ref rf_in lo_p lo_n if_p if_n pgate pgate vblo vblo vblo lofem_core

.control
set num_threads=1
save v(rf_in) v(port2) v(xdut.d2) v(xdut.xlna.c1) v(xdut.xbias.r1_mid) i(vlna) i(l.xdut.xls.lcore) i(l.xdut.xll2.lcore)

* ML1 drain level under its cascode, its replica's drain, and the stage currents
* The currents are read from the coils, because an extracted LNA has no device names
* to probe. ML1 returns through Ls and ML2 draws through LL2, and the follower takes
* the rest of the LNA's supply.
op
let lna_c1_v = v(xdut.xlna.c1)
let bias_r1_mid_v = v(xdut.xbias.r1_mid)
let lna_ml1_ma = i(l.xdut.xls.lcore)*1e3
let lna_ml2_ma = -i(l.xdut.xll2.lcore)*1e3
let lna_ml3_ma = i(vlna)*1e3 - lna_ml1_ma - lna_ml2_ma
print lna_c1_v bias_r1_mid_v lna_ml1_ma lna_ml3_ma lna_ml2_ma

* 50 MHz grid, so 3.1, 5.5 and 8 GHz are points 52, 100 and 150
ac lin 391 0.5e9 20e9
set match_plot = $curplot

* S-parameters from two AC drives with both ports on 50 ohm.
* With a 1 V source behind 50 ohm, b = 2v - a, so the driven port gives
* S = 2v - 1 and the other port S = 2v.
alter rport2 = 50
ac lin 391 0.5e9 20e9
set forward_plot = $curplot
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 391 0.5e9 20e9
set reverse_plot = $curplot

* input match
setplot $match_plot
let s11_db = db(2*v(rf_in) - 1)
set wr_singlescale
set wr_vecnames
wrdata sparam_s11.txt s11_db
let s11_band = s11_db[52,150]
let s11_max_db = vecmax(s11_band)
let s11_3100_db = s11_db[52]
let s11_5500_db = s11_db[100]
let s11_8000_db = s11_db[150]
print s11_max_db s11_3100_db s11_5500_db s11_8000_db

* voltage gain from the pin to d2, interpolated between 50 MHz points
let gain_db = db(v(xdut.d2)/v(rf_in))
let lna_gain_3100_db = gain_db[52]
let lna_gain_7128_db = gain_db[132] + 0.56*(gain_db[133] - gain_db[132])
let lna_gain_7920_db = gain_db[148] + 0.4*(gain_db[149] - gain_db[148])
print lna_gain_3100_db lna_gain_7128_db lna_gain_7920_db

* Edwards-Sinsky stability factor of the two-port
setplot $reverse_plot
let s11 = 2*{$forward_plot}.v(rf_in) - 1
let s21 = 2*{$forward_plot}.v(port2)
let s12 = 2*v(rf_in)
let s22 = 2*v(port2) - 1
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*s21))
let index = 0
let index_min = 0
while index < length(mu)
  if mu[index] < mu[index_min]
    let index_min = index
  end
  let index = index + 1
end
let mu_min = mu[index_min]
let mu_min_ghz = real(frequency[index_min])/1e9
print mu_min mu_min_ghz
.endc
.end
