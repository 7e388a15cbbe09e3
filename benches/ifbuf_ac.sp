* ifbuf_ac: IF buffer gain at 264 MHz from the mixer's output resistance into 0.5 pF a side
.include sources.spice

vsupply vdd 0 {vdd}
iref vdd ref 50u
xbias vdd 0 ref vb1 vb2 vbsf vbcg vbsink vbgm vblo vcm ibcmfb vbbuf bias

* mixer output, each side through a copy of its rppd load
* The PMOS loads' output resistance is left out, which only raises the source resistance.
vdrive drive 0 dc 0.7 ac 1
vreturn return 0 dc 0.7 ac 1 180
xsourcep drive inp 0 rppd w=2e-6 l=9e-6 m=1 b=0
xsourcen return inn 0 rppd w=2e-6 l=9e-6 m=1 b=0

vmeter vdd vdd_buffer 0
xbuffer vdd_buffer 0 inp inn if_p if_n vbbuf ifbuf
xload if_p if_n ifload

.control
set num_threads=1
save v(if_p) v(if_n) v(inp) v(inn) i(vmeter)
op
let out_cm_v = (v(if_p) + v(if_n)) / 2
let buffer_ma = 1e3 * i(vmeter)
print out_cm_v buffer_ma

* the open-circuit drive is 2 V differential
ac lin 1 264e6 264e6
let ifbuf_gain_db = db((v(if_p) - v(if_n)) / 2)
let input_loss_db = db((v(inp) - v(inn)) / 2)
print ifbuf_gain_db input_loss_db
.endc
.end
