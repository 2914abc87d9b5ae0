* alc_wake.sp  Ambient-light search soon after a power-down release
* ============================================================================
* OUT is taken in the dark with ALC low, and the transimpedance from a 2 uA
* step. ALC then rises with 4.05 uA of ambient current, PD is held high for
* 5 us and released, and a single search is started wake_wait after the
* release. The residual is OUT at the end of the run less OUT in the dark,
* in LSB at OUT (62.5 nA through the measured transimpedance). A DAC that
* has not recovered from power-down when the search runs leaves a wrong
* code, which the residual shows once the DAC has settled. The code is
* printed as well, because a code far too high drives OUT into its bottom
* rail, where the residual understates the error. A front end whose
* transimpedance is off by more than 20 %, or a search that never raises
* DONE, prints a residual of 1000.

.param vdd=1.2
.param wake_wait=2.2u
.csparam wake_wait={wake_wait}
.include ../spice/pelora_tia.spice
.include sources.inc

* search logic, compiled by make rtl
.model alc_sar_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/alc_sar_cosim.vvp"]

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

vpds   pds    0 pwl(0 0 9u 0 9.01u {vdd} 14u {vdd} 14.01u 0)
vclks  clks   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clks   clk 1k
vrsts  rsts   0 pwl(0 0 2.2u 0 2.202u {vdd})
rrst   rsts   rst_n 1k
valcs  alcs   0 pwl(0 0 8u 0 8.002u {vdd})
ralc   alcs   alc 1k
vstas  stas   0 pwl(0 0 {14u+wake_wait} 0 {14.002u+wake_wait} {vdd}
+                   {14.1u+wake_wait} {vdd} {14.102u+wake_wait} 0)
rsta   stas   start 1k

* dark, the 2 uA step, then 4.05 uA of ambient
vph    in     inph 0
iph    inph   0 pwl(0 0 4u 0 4.01u 2u 8u 2u 8.01u 4.05u)

xdut vdd vss ibias vref in out pd alc 0 clk start rst_n done
+    code6 code5 code4 code3 code2 code1 code0 pelora_tia

.control
save v(vdd) v(out) v(in) v(pd) v(start) v(done) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
* A 1 TOhm shunt at every node: with tia_gain attached, the search at
* ss_cold stopped at 28.5 us with a time step too small at IBIAS, and the
* shunts move no current by more than a few pA.
option rshunt=1e12
tran 5n 50u 0 20n
let half_vdd = v(vdd)[0]/2

* ----------------------------------------------------------------------------
* Dark level and transimpedance
* ----------------------------------------------------------------------------

meas tran out_dark avg v(out) from=3u to=4u > /dev/null
meas tran out_step avg v(out) from=7u to=8u > /dev/null
let zt_kohm = (out_step - out_dark)/2u/1k
let lsb_mv  = 62.5n*zt_kohm*1k/1m

* ----------------------------------------------------------------------------
* Search after the release
* ----------------------------------------------------------------------------

let t_start = -1
let t_done  = -1
meas tran t_start when v(start) = $&half_vdd rise=1 > /dev/null
meas tran t_done  when v(done)  = $&half_vdd rise=1 > /dev/null
let search_us = 1000
if t_start > 0
  if t_done > t_start
    let search_us = (t_done - t_start)/1u
  end
end

meas tran out_held avg v(out) from=48u to=50u > /dev/null
meas tran b6 find v(code6) at=48u > /dev/null
meas tran b5 find v(code5) at=48u > /dev/null
meas tran b4 find v(code4) at=48u > /dev/null
meas tran b3 find v(code3) at=48u > /dev/null
meas tran b2 find v(code2) at=48u > /dev/null
meas tran b1 find v(code1) at=48u > /dev/null
meas tran b0 find v(code0) at=48u > /dev/null
let code = 64*(b6 gt half_vdd) + 32*(b5 gt half_vdd) + 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* The residual is divided out only for a live front end, because a dead one
* has no LSB at OUT.

let alive = abs(zt_kohm - 100) lt 20
let ended = search_us lt 1000
let residual_lsb = 1000
if alive*ended
  let residual_lsb = abs(out_held - out_dark)/1m/lsb_mv
end
let out_dark_mv = out_dark/1m
let out_held_mv = out_held/1m
let wake_us     = wake_wait/1u
print residual_lsb search_us zt_kohm out_dark_mv out_held_mv code wake_us
.endc
.end
