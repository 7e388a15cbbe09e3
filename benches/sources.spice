* bench sources: RF and LO through 50 ohm with pad estimates, IF load

* RF from 50 ohm at the given available power
.subckt rfsource out f=7128e6 dbm=-40 delay=0
.param vopen = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vsource open 0 dc 0 sin(0 {vopen} {f} {delay})
rsource open out 50
cpad out 0 50f
.ends rfsource

* LO, differential from two 50 ohm sources, no on-chip termination
.subckt losource p n f=7392e6 dbm=0 delay=0
.param vside = {sqrt(8*100*1e-3*pwr(10, dbm/10))/2}
vpositive openp 0 dc 0 sin(0 {vside} {f} {delay})
vnegative openn 0 dc 0 sin(0 {-vside} {f} {delay})
rpositive openp p 50
rnegative openn n 50
cpadp p 0 50f
cpadn n 0 50f
.ends losource

* baseband input, 0.5 pF a side
.subckt ifload p n
cp p 0 0.5p
cn n 0 0.5p
.ends ifload

* two RF tones, each at the given available power, behind one 50 ohm source
.subckt twotonesource out f1=7128e6 f2=7138e6 dbm=-40
.param vopen = {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vfirst open mid dc 0 sin(0 {vopen} {f1})
vsecond mid 0 dc 0 sin(0 {vopen} {f2})
rsource open out 50
cpad out 0 50f
.ends twotonesource
