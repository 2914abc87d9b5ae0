* core_loop.sp  Transimpedance loop gain of the drawn core alone
* ============================================================================
* The core runs without tia_bias, on bench sinks of 1 uA at IT, IO and IA.
* The loop is opened by a Tian probe between FB and INN.

.param vdd=1.2
.include ../build/xschem/tia_core.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Bias, reference and power-down
* ----------------------------------------------------------------------------

iit it 0 1u
rit it 0 100meg
iio io 0 1u
rio io 0 100meg
iia ia 0 1u
ria ia 0 100meg

vref  vrefs 0 0.3
rref  vrefs vref 1k
vpds  pds 0 0
rpd   pds pd 1k
vpdbs pdbs 0 {vdd}
rpdb  pdbs pdb 1k

* ----------------------------------------------------------------------------
* Photodiode, load and probe
* ----------------------------------------------------------------------------

cdiode inn 0 2p
rdiode inn 0 1g
iph    inn 0 dc 0
cload  out 0 5p

xdut vdd vss vref inn fb out it io ia pd pdb tia_core

vprobe fb inn dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.save v(fb) v(inn) i(vprobe)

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
let loop_gain = tian(ac1.v(fb), ac1.v(inn), ac1.i(vprobe), ac2.v(fb), ac2.v(inn), ac2.i(vprobe))
let loop_db   = db(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac f_cross_hz when loop_db = 0 fall=1
meas ac ph_cross_deg find loop_deg at=f_cross_hz
let pm_deg      = 180 + ph_cross_deg
let cross_0_mhz = f_cross_hz/1e6
print pm_deg cross_0_mhz

* ----------------------------------------------------------------------------
* 4 uA
* ----------------------------------------------------------------------------

alter iph dc = 4u
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 1g
let loop_gain = tian(ac3.v(fb), ac3.v(inn), ac3.i(vprobe), ac4.v(fb), ac4.v(inn), ac4.i(vprobe))
let loop_db   = db(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac f_cross_hz when loop_db = 0 fall=1
meas ac ph_cross_deg find loop_deg at=f_cross_hz
let pm_deg      = 180 + ph_cross_deg
let cross_4_mhz = f_cross_hz/1e6
print pm_deg cross_4_mhz
.endc
.end
