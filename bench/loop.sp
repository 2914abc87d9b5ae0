* loop.sp  Transimpedance loop gain by a Tian probe at FB
* ============================================================================
* The loop is opened between the core's FB and INN, which pelora_tia_fe
* keeps apart. The photodiode, the DAC and the comparator stay on the INN
* side, at IN, and the second range on the FB side. Full scale, ifs, is
* 4 uA, or 16 uA in the 25 kOhm range, and keeps the figure names of 4 uA.

.param vdd=1.2
.include ../spice/pelora_tia.spice
.include sources.inc
.include alc_hold.inc

vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0

xdut vdd vss ibias vref in fb out pd alc d6 d5 d4 d3 d2 d1 d0 half strobe cmp
+    gain_sw pelora_tia_fe

* ----------------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------------

vprobe fb in dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.save v(fb) v(in) i(vprobe)

.control
.include tian.inc

* ----------------------------------------------------------------------------
* Dark
* ----------------------------------------------------------------------------

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 1g
let loop_gain = tian(ac1.v(fb), ac1.v(in), ac1.i(vprobe), ac2.v(fb), ac2.v(in), ac2.i(vprobe))
let loop_db   = db(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac f_cross_hz when loop_db = 0 fall=1
meas ac ph_cross_deg find loop_deg at=f_cross_hz
let pm_deg      = 180 + ph_cross_deg
let cross_0_mhz = f_cross_hz/1e6
print pm_deg cross_0_mhz

* ----------------------------------------------------------------------------
* Full scale
* ----------------------------------------------------------------------------

alter iph dc = ifs
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 1g
let loop_gain = tian(ac3.v(fb), ac3.v(in), ac3.i(vprobe), ac4.v(fb), ac4.v(in), ac4.i(vprobe))
let loop_db   = db(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac f_cross_hz when loop_db = 0 fall=1
meas ac ph_cross_deg find loop_deg at=f_cross_hz
let pm_deg      = 180 + ph_cross_deg
let cross_4_mhz = f_cross_hz/1e6
print pm_deg cross_4_mhz
.endc
.end
