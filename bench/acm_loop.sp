* acm_loop.sp  Feedback loops of both active mirrors, cells alone
* ============================================================================
* Each loop is opened between DRV and G by a Tian probe (vp* in series, ip*
* into DRV). Every cell has a bias of its own, which lets one pair of AC runs
* serve all three loops.

.param vdd=1.2
.param vtail_cm=0.3
.param vout_lo=0.3
.param vout_hi=0.75
.param rdo=400
.param ido=150u

.include mirror_fixture.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* ----------------------------------------------------------------------------
* acm_tail, loaded by a replica of the input pair
* ----------------------------------------------------------------------------

xbt vdd vss bnt bench_bias
it xt vss 1u
rt xt vss 100meg
xtail vdd vss xt dt drvt gatet bnt pd acm_tail
vpt drvt gatet dc 0 ac 1
ipt 0 drvt dc 0 ac 0
xpair vss vcm dt pair_replica
vcm vcm 0 {vtail_cm}

* ----------------------------------------------------------------------------
* acm_out, OUT at 0 and 4 uA of photocurrent
* ----------------------------------------------------------------------------
* Above 5 MHz the Miller capacitor makes M6 a diode and the front end's OUT
* looks into about 400 Ohm, which rdo stands for. Each source is set ido*rdo
* below the output voltage to hold D itself at that voltage.

xbl vdd vss bnl bench_bias
il xl vss 1u
rl xl vss 100meg
xlow vdd vss xl dl drvl gatel bnl pd acm_out
vpl drvl gatel dc 0 ac 1
ipl 0 drvl dc 0 ac 0
rdl dl sl {rdo}
vdl sl 0 {vout_lo-ido*rdo}
cdl dl 0 5p

xbh vdd vss bnh bench_bias
ih xh vss 1u
rh xh vss 100meg
xhigh vdd vss xh dh drvh gateh bnh pd acm_out
vph drvh gateh dc 0 ac 1
iph 0 drvh dc 0 ac 0
rdh dh sh {rdo}
vdh sh 0 {vout_hi-ido*rdo}
cdh dh 0 5p

.control
.include tian.inc
save v(dt) v(xtail.y) v(gatet) v(drvt) i(vpt)
save v(dl) v(xlow.y) v(gatel) v(drvl) i(vpl)
save v(dh) v(xhigh.y) v(gateh) v(drvh) i(vph)

* operating points
op
let vsd_tail  = v(xtail.y) - v(dt)
let gate_tail = v(gatet)
let vsd_low   = v(xlow.y) - v(dl)
let gate_low  = v(gatel)
let vsd_high  = v(xhigh.y) - v(dh)
let gate_high = v(gateh)

* voltage injection
alter @vpt[acmag] = 1
alter @vpl[acmag] = 1
alter @vph[acmag] = 1
alter @ipt[acmag] = 0
alter @ipl[acmag] = 0
alter @iph[acmag] = 0
ac dec 50 1k 1g

* current injection
alter @vpt[acmag] = 0
alter @vpl[acmag] = 0
alter @vph[acmag] = 0
alter @ipt[acmag] = 1
alter @ipl[acmag] = 1
alter @iph[acmag] = 1
ac dec 50 1k 1g

* loop gain
let t_tail = tian(ac1.v(drvt), ac1.v(gatet), ac1.i(vpt), ac2.v(drvt), ac2.v(gatet), ac2.i(vpt))
let t_low  = tian(ac1.v(drvl), ac1.v(gatel), ac1.i(vpl), ac2.v(drvl), ac2.v(gatel), ac2.i(vpl))
let t_high = tian(ac1.v(drvh), ac1.v(gateh), ac1.i(vph), ac2.v(drvh), ac2.v(gateh), ac2.i(vph))
let mag_tail = mag(t_tail)
let mag_low  = mag(t_low)
let mag_high = mag(t_high)
let ph_tail  = 180/pi*cph(t_tail)
let ph_low   = 180/pi*cph(t_low)
let ph_high  = 180/pi*cph(t_high)

* crossover and margin
* The measures write to /dev/null to keep their raw values out of the figures.
meas ac fc_tail when mag_tail=1 fall=1 > /dev/null
meas ac fc_low  when mag_low=1 fall=1 > /dev/null
meas ac fc_high when mag_high=1 fall=1 > /dev/null
meas ac ph_fc_tail find ph_tail at=fc_tail > /dev/null
meas ac ph_fc_low  find ph_low at=fc_low > /dev/null
meas ac ph_fc_high find ph_high at=fc_high > /dev/null
meas ac gain_tail find mag_tail at=1k > /dev/null
meas ac gain_low  find mag_low at=1k > /dev/null
meas ac gain_high find mag_high at=1k > /dev/null

* figures
* A loop that does not invert at 1 kHz gets a margin of 0.
let tail_inverting = abs(ph_tail[0]) lt 90
let low_inverting  = abs(ph_low[0]) lt 90
let high_inverting = abs(ph_high[0]) lt 90

let tail_pm_deg    = tail_inverting*(180 + ph_fc_tail)
let tail_fc_mhz    = fc_tail/1e6
let tail_gain_db   = 20*log10(gain_tail)
let tail_pass_vsd  = op1.vsd_tail
let tail_gate      = op1.gate_tail
print tail_pm_deg tail_fc_mhz tail_gain_db tail_pass_vsd tail_gate

let out_pm_deg     = low_inverting*(180 + ph_fc_low)
let out_fc_mhz     = fc_low/1e6
let out_gain_db    = 20*log10(gain_low)
let out_pass_vsd   = op1.vsd_low
let out_gate       = op1.gate_low
print out_pm_deg out_fc_mhz out_gain_db out_pass_vsd out_gate

let out_pm_deg     = high_inverting*(180 + ph_fc_high)
let out_fc_mhz     = fc_high/1e6
let out_gain_db    = 20*log10(gain_high)
let out_pass_vsd   = op1.vsd_high
let out_gate       = op1.gate_high
print out_pm_deg out_fc_mhz out_gain_db out_pass_vsd out_gate
.endc
.end
