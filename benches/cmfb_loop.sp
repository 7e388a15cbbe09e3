* cmfb_loop: mixer common-mode loop gain by a Tian probe at the PMOS load gates
.include ../spice/coil.spice
.include ../spice/lofem.spice
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
xrf rf_in rfsource f=7128e6 dbm=-40
xlo lo_p lo_n losource f=7392e6
xload if_p if_n ifload
vmixer vdd vdd_mixer 0
xdut vdd vdd vdd_mixer vdd vdd vdd 0 ref rf_in lo_p lo_n if_p if_n pgate_amp pgate_load vblo vblop vblon
+ lofem_core

* switch gate bias, split to hold the quad at one LO extreme
vsplitp vblop vblo dc 0
vsplitn vblon vblo dc 0

* Tian probe between the amplifier output and the load gates
vprobe pgate_load pgate_amp dc 0 ac 1
iprobe 0 pgate_load dc 0 ac 0

.control
set num_threads=1

* LO peak on each switch gate, from the conv_7128 transient at tt
let lo_peak = 0.39
let shift = vector(3)
let shift[1] = lo_peak
let shift[2] = -lo_peak
let worst = 1e3
let crossings = 0
let state = 0

while state < 3
  if state = 0
    set name = mean
  end
  if state = 1
    set name = plus
  end
  if state = 2
    set name = minus
  end
  let up = shift[state]
  let down = -shift[state]
  alter vsplitp dc = $&up
  alter vsplitn dc = $&down

  * operating point
  * The rppd load pair carries no DC, so the mixer's supply current is the Gm current. Device
  * probes would not reach the extracted mixer, whose devices are renumbered.
  op
  let gm_current = i(vmixer)
  let cms_level = v(xdut.cms)
  let pgate_level = v(pgate_load)
  let gm_ma = gm_current * 1e3
  echo "gm_current_{$name}_ma = $&gm_ma"
  echo "cms_{$name}_v = $&cms_level"
  echo "pgate_{$name}_v = $&pgate_level"

  * voltage, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 100g
  set first = "$curplot"
  let vx1 = v(pgate_load)
  let iv1 = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 100g
  let vx2 = v(pgate_load)
  let iv2 = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * ({$first}.iv1 * vx2 - {$first}.vx1 * iv2) + {$first}.vx1 + iv2))

  * every downward unity crossing, interpolated in dB and log frequency
  let gain_db = db(loop)
  let phase = cph(loop) * 180 / pi
  let hz = real(frequency)
  set wr_singlescale
  set wr_vecnames
  wrdata cmfb_loop_{$name}.txt gain_db phase
  let points = length(gain_db)
  let found = 0
  let margin = 1e3
  let ugf = 0
  let k = 1
  while k < points
    if gain_db[k - 1] >= 0 and gain_db[k] < 0
      let frac = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
      let at = phase[k - 1] + frac * (phase[k] - phase[k - 1])
      let ugf = exp(ln(hz[k - 1]) + frac * (ln(hz[k]) - ln(hz[k - 1])))
      let found = found + 1
      if 180 + at < margin
        let margin = 180 + at
      end
    end
    let k = k + 1
  end

  * negative feedback at DC, gain above one there and below it at the top
  if real(loop[0]) <= 0 or gain_db[0] <= 0 or gain_db[points - 1] >= 0
    let found = 0
  end
  if found > 0
    let crossings = crossings + 1
    if margin < worst
      let worst = margin
    end
    let ugf_mhz = ugf / 1e6
    let dc_gain_db = gain_db[0]
    echo "pm_{$name}_deg = $&margin"
    echo "ugf_{$name}_mhz = $&ugf_mhz"
    echo "loop_dc_{$name}_db = $&dc_gain_db"
  else
    echo "cmfb_loop: no unity-gain crossing at the $name LO state"
  end
  let state = state + 1
end

* the figure only when all three states crossed unity
if crossings = 3
  echo "pm_deg = $&worst"
else
  echo "cmfb_loop: pm_deg withheld, a state had no unity-gain crossing"
end
.endc
.end
