* gain_switch.sp  OUT after a GAIN edge, through the search logic
* ============================================================================
* GAIN reaches the T-switch through the logic as gain_sw. It is toggled at
* 4 uA, with CLK running at 0.25 MHz, with CLK stopped, and with CLK stopped
* and RST_N low, and its edges fall 0.3 us after a clock edge would. OUT 5 us
* after each edge is compared with its settled value, in % of that value
* above VREF, and so is OUT 1 us after the edge, for the datasheet. An edge
* after which OUT does not move by the ratio of the two ranges (4, within
* 20 %) prints 1000.

.param vdd=1.2
.include ../spice/pelora_tia.spice
.include sources.inc

* search logic, compiled by make rtl
.model alc_sar_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/alc_sar_cosim.vvp"]

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* The clock stops low at 30 us. RST_N is released at 2.2 us and falls again
* at 55 us.

vpds   pds    0 0
vclkf  clkf   0 pulse(0 {vdd} 0.5u 2n 2n 1.998u 4u)
bclks  clks   0 v = v(clkf)*(time < 30u ? 1 : 0)
rclk   clks   clk 1k
vrsts  rsts   0 pwl(0 0 2.2u 0 2.202u {vdd} 55u {vdd} 55.002u 0)
rrst   rsts   rst_n 1k
vgains gains  0 pwl(0 0 10.3u 0 10.302u {vdd} 20.3u {vdd} 20.302u 0
+ 35.3u 0 35.302u {vdd} 45.3u {vdd} 45.302u 0
+ 57.3u 0 57.302u {vdd} 67.3u {vdd} 67.302u 0)
rgain  gains  gain 1k

vph    in     inph 0
iph    inph   0 dc 4u

xdut vdd vss ibias vref in out pd 0 gain clk 0 rst_n done
+    code6 code5 code4 code3 code2 code1 code0 pelora_tia

.control
save v(out) v(vref) v(gain)
tran 5n 77.3u 0 20n

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------

let edges = vector(6)
let edges[0] = 10.3u
let edges[1] = 20.3u
let edges[2] = 35.3u
let edges[3] = 45.3u
let edges[4] = 57.3u
let edges[5] = 67.3u
meas tran vref_level avg v(vref) from=1u to=10u > /dev/null

let gain_switch_pct = 0
let gain_1us_pct    = 0
let alive = 1
let k = 0
while k < 6
  let t_edge   = edges[k]
  let t_before = t_edge - 1u
  let t_near   = t_edge - 0.1u
  let t_early  = t_edge + 1u
  let t_check  = t_edge + 5u
  let t_settle = t_edge + 9u
  let t_end    = t_edge + 9.9u
  meas tran before  avg v(out) from=$&t_before to=$&t_near > /dev/null
  meas tran settled avg v(out) from=$&t_settle to=$&t_end > /dev/null
  meas tran checked find v(out) at=$&t_check > /dev/null
  meas tran early   find v(out) at=$&t_early > /dev/null
  let ratio = (before - vref_level)/(settled - vref_level)
  if k % 2 = 1
    let ratio = 1/ratio
  end
  if abs(ratio/4 - 1) gt 0.2
    let alive = 0
  end
  let error = 100*abs(checked - settled)/abs(settled - vref_level)
  if error > gain_switch_pct
    let gain_switch_pct = error
  end
  let error = 100*abs(early - settled)/abs(settled - vref_level)
  if error > gain_1us_pct
    let gain_1us_pct = error
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let gain_switch_pct = alive*gain_switch_pct + (1 - alive)*1000
let gain_1us_pct    = alive*gain_1us_pct + (1 - alive)*1000
let range_ratio = ratio
print gain_switch_pct gain_1us_pct range_ratio
.endc
.end
