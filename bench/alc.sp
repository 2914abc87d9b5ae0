* alc.sp  Ambient-light search of the whole front end with its logic
* ============================================================================
* OUT is taken in the dark with ALC low, and the transimpedance from a 2 uA
* step. ALC then rises, and each ambient current of the list is searched in
* turn: its START rises 50 ns after a clock edge, the slowest case for the
* synchronisers. The residual is OUT after the search less OUT in the dark,
* in LSB at OUT (62.5 nA through the measured transimpedance). A front end
* whose transimpedance is off by more than 20 %, or a search that never
* raises DONE, prints a residual of 1000.

.param vdd=1.2
.include ../spice/pelora_tia.spice
.include sources.inc

* search logic, compiled by make rtl
.model alc_sar_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/alc_sar_cosim.vvp"]

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

vpds   pds    0 0
vclks  clks   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clks   clk 1k
vrsts  rsts   0 pwl(0 0 2.2u 0 2.202u {vdd})
rrst   rsts   rst_n 1k
valcs  alcs   0 pwl(0 0 20u 0 20.002u {vdd})
ralc   alcs   alc 1k
vstas  stas   0 pwl(0 0
+ 25.55u 0 25.552u {vdd} 26.55u {vdd} 26.552u 0
+ 45.55u 0 45.552u {vdd} 46.55u {vdd} 46.552u 0
+ 65.55u 0 65.552u {vdd} 66.55u {vdd} 66.552u 0
+ 85.55u 0 85.552u {vdd} 86.55u {vdd} 86.552u 0
+ 105.55u 0 105.552u {vdd} 106.55u {vdd} 106.552u 0)
rsta   stas   start 1k

* dark, the 2 uA step, then 0.3, 2.1, 4.05, 5.0 and 7.9 uA of ambient
vph    in     inph 0
iph    inph   0 pwl(0 0 12u 0 12.01u 2u 20u 2u 20.01u 0.3u
+ 40u 0.3u 40.01u 2.1u 60u 2.1u 60.01u 4.05u 80u 4.05u 80.01u 5u
+ 100u 5u 100.01u 7.9u)

xdut vdd vss ibias vref in out pd alc 0 clk start rst_n done
+    code6 code5 code4 code3 code2 code1 code0 pelora_tia

.control
save v(vdd) v(out) v(in) v(start) v(done) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
* A 1 TOhm shunt at every node: with tia_gain attached, the search at
* ss_cold stopped at 28.5 us with a time step too small at IBIAS, and the
* shunts move no current by more than a few pA.
option rshunt=1e12
tran 5n 120u 0 20n
let half_vdd = v(vdd)[0]/2

* ----------------------------------------------------------------------------
* Dark level and transimpedance
* ----------------------------------------------------------------------------

meas tran out_dark avg v(out) from=10u to=12u > /dev/null
meas tran out_step avg v(out) from=18u to=20u > /dev/null
let zt_kohm = (out_step - out_dark)/2u/1k
let lsb_mv  = 62.5n*zt_kohm*1k/1m

* ----------------------------------------------------------------------------
* Searches
* ----------------------------------------------------------------------------

let residual_lsb = 0
let search_us    = 0
let codes        = vector(5)
let k = 1
while k <= 5
  let t_end   = 20u*k + 19.5u
  let t_from  = t_end - 1.5u
  let t_start = -1
  let t_done  = -1
  meas tran t_start when v(start) = $&half_vdd rise=$&k > /dev/null
  meas tran t_done  when v(done)  = $&half_vdd rise=$&k > /dev/null
  meas tran out_held avg v(out) from=$&t_from to=$&t_end > /dev/null
  let took = 1000
  if t_start > 0
    if t_done > t_start
      let took = (t_done - t_start)/1u
    end
  end
  if took > search_us
    let search_us = took
  end
  let residual = abs(out_held - out_dark)/1m/lsb_mv
  if residual > residual_lsb
    let residual_lsb = residual
  end
  meas tran b6 find v(code6) at=$&t_end > /dev/null
  meas tran b5 find v(code5) at=$&t_end > /dev/null
  meas tran b4 find v(code4) at=$&t_end > /dev/null
  meas tran b3 find v(code3) at=$&t_end > /dev/null
  meas tran b2 find v(code2) at=$&t_end > /dev/null
  meas tran b1 find v(code1) at=$&t_end > /dev/null
  meas tran b0 find v(code0) at=$&t_end > /dev/null
  let codes[k-1] = 64*(b6 gt half_vdd) + 32*(b5 gt half_vdd) + 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* A search that never ends leaves took at 1000 us, and so search_us fails.

let alive = abs(zt_kohm - 100) lt 20
let ended = search_us lt 1000
let valid = alive*ended
let residual_lsb = valid*residual_lsb + (1 - valid)*1000
let out_dark_mv  = out_dark/1m
let code_0u30    = codes[0]
let code_2u10    = codes[1]
let code_4u05    = codes[2]
let code_5u00    = codes[3]
let code_7u90    = codes[4]
print residual_lsb search_us zt_kohm out_dark_mv
print code_0u30 code_2u10 code_4u05 code_5u00 code_7u90
.endc
.end
