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

* LNA devices, its bias replicas, mirror outputs and coils
* The balun may be an extracted netlist with renumbered devices, so it is
* counted with the mixer, the rest of the bias and the IF in one remainder.
let noise_lna_ml1 = onoise_n.xdut.xcore.xlna.xml1.nsg13_lv_nmos^2
let noise_lna_mc1 = onoise_n.xdut.xcore.xlna.xmc1.nsg13_lv_nmos^2
let noise_lna_ml3 = onoise_n.xdut.xcore.xlna.xml3.nsg13_lv_nmos^2
let noise_lna_ms3 = onoise_n.xdut.xcore.xlna.xms3.nsg13_lv_nmos^2
let noise_lna_ml2 = onoise_n.xdut.xcore.xlna.xml2.nsg13_lv_nmos^2
let noise_lna_r1 = onoise_n.xdut.xcore.xlna.xr1.nr1^2
let noise_lna_r2 = onoise_n.xdut.xcore.xlna.xr2.nr1^2
let noise_lna_r3 = onoise_n.xdut.xcore.xlna.xr3.nr1^2
let noise_bias_mr1 = onoise_n.xdut.xcore.xbias.xmr1.nsg13_lv_nmos^2
let noise_bias_mr2 = onoise_n.xdut.xcore.xbias.xmr2.nsg13_lv_nmos^2
let noise_bias_mr3 = onoise_n.xdut.xcore.xbias.xmr3.nsg13_lv_nmos^2
let noise_bias_mp1 = onoise_n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos^2
let noise_bias_mp2 = onoise_n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos^2
let noise_bias_mp3 = onoise_n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos^2
let noise_coil_lg = onoise_r.xdut.xcore.xlg.rser^2 + onoise_r.xdut.xcore.xlg.rpar^2
let noise_coil_l1 = onoise_r.xdut.xcore.xl1.rser^2 + onoise_r.xdut.xcore.xl1.rpar^2
let noise_coil_ls = onoise_r.xdut.xcore.xls.rser^2 + onoise_r.xdut.xcore.xls.rpar^2
let noise_coil_ll1 = onoise_r.xdut.xcore.xll1.rser^2 + onoise_r.xdut.xcore.xll1.rpar^2
let noise_coil_ll2 = onoise_r.xdut.xcore.xll2.rser^2 + onoise_r.xdut.xcore.xll2.rpar^2

* Friis terms by stage, each the stage's excess noise over the source's
let friis_input = (noise_coil_lg + noise_coil_l1 + noise_coil_ls)/source_out
let friis_stage1 = (noise_lna_ml1 + noise_lna_mc1 + noise_lna_r1 + noise_lna_r2 + noise_coil_ll1 + noise_bias_mr1 + noise_bias_mp1)/source_out
let friis_follower = (noise_lna_ml3 + noise_lna_ms3 + noise_bias_mr3 + noise_bias_mp3)/source_out
let friis_stage2 = (noise_lna_ml2 + noise_lna_r3 + noise_coil_ll2 + noise_bias_mr2 + noise_bias_mp2)/source_out
let friis_load = noise_factor - 1 - friis_input - friis_stage1 - friis_follower - friis_stage2
foreach point 0 24 49
  let friis_input_{$point} = friis_input[$point]
  let friis_stage1_{$point} = friis_stage1[$point]
  let friis_follower_{$point} = friis_follower[$point]
  let friis_stage2_{$point} = friis_stage2[$point]
  let friis_load_{$point} = friis_load[$point]
end
let friis_3100_input = friis_input_0
let friis_3100_stage1 = friis_stage1_0
let friis_3100_follower = friis_follower_0
let friis_3100_stage2 = friis_stage2_0
let friis_3100_balun_rest = friis_load_0
let friis_5500_input = friis_input_24
let friis_5500_stage1 = friis_stage1_24
let friis_5500_follower = friis_follower_24
let friis_5500_stage2 = friis_stage2_24
let friis_5500_balun_rest = friis_load_24
let friis_8000_input = friis_input_49
let friis_8000_stage1 = friis_stage1_49
let friis_8000_follower = friis_follower_49
let friis_8000_stage2 = friis_stage2_49
let friis_8000_balun_rest = friis_load_49
print friis_3100_input friis_3100_stage1 friis_3100_follower friis_3100_stage2 friis_3100_balun_rest
print friis_5500_input friis_5500_stage1 friis_5500_follower friis_5500_stage2 friis_5500_balun_rest
print friis_8000_input friis_8000_stage1 friis_8000_follower friis_8000_stage2 friis_8000_balun_rest

* shares at 8 GHz
set contributors = ( lna_ml1 lna_mc1 lna_ml3 lna_ms3 lna_ml2 lna_r1 lna_r2 lna_r3 bias_mr1 bias_mr2 bias_mr3 bias_mp1 bias_mp2 bias_mp3 coil_lg coil_l1 coil_ls coil_ll1 coil_ll2 )
let listed = 0
foreach name $contributors
  let share_{$name} = 100*noise_{$name}[49]/total_out[49]
  let listed = listed + share_$name
end
let noise_8000_rest_pct = 100 - noise_8000_source_pct - listed
print noise_8000_rest_pct
print share_lna_ml1 share_lna_mc1 share_lna_ml3 share_lna_ms3 share_lna_ml2 share_lna_r1 share_lna_r2 share_lna_r3
print share_bias_mr1 share_bias_mr2 share_bias_mr3 share_bias_mp1 share_bias_mp2 share_bias_mp3
print share_coil_lg share_coil_l1 share_coil_ls share_coil_ll1 share_coil_ll2

* three largest, named by block and device
foreach rank first second third
  let largest = -1
  set largest_name = none
  foreach name $contributors
    if share_$name > largest
      let largest = share_$name
      set largest_name = $name
    end
  end
  echo "noise_8000_{$rank}_{$largest_name}_pct = $&largest"
  let share_$largest_name = -1
end
.endc
.end
