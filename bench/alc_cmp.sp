* alc_cmp.sp  Offset, decision time and supply of the ALC comparator
* ============================================================================
* INM stands at VREF behind the photodiode's 2 pF, and INP, behind the 5 pF
* load, ramps from 5 mV below it to 5 mV above over 100 strobes at 1 MHz,
* 0.1 mV a strobe. The offset is INP - INM where Q turns from low to high.
* INP then steps 2 mV below INM and 2 mV above it, and the decision time is
* taken from CLK to Q, both at VDD/2, on that strobe. PD holds Q low for the
* first 0.3 us and rises again at the end. A comparator whose Q is high at
* the first strobe, or low at the last, prints 1000 for the offset.

.param vdd=1.2
.include ../build/xschem/alc_cmp.spice

vdda  vdda  0 {vdd}
vdd   vdd   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Inputs, strobe and power-down, through 1 kOhm
* ----------------------------------------------------------------------------

vinm  inms  0 0.3
rinm  inms  inm 1k
cinm  inm   0   2p
vinp  inps  0 pwl(0 0.295 0.5u 0.295 100.5u 0.305 101.5u 0.305
+                 101.51u 0.298 102.5u 0.298 102.51u 0.302)
rinp  inps  inp 1k
cinp  inp   0   5p
vclks clks  0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk  clks  clks_r 1k
xclk  clk   clks_r vdd vss sg13g2_buf_1
vpds  pds   0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0 105u 0 105.002u {vdd})
rpd   pds   pd 1k

x1 vdda vss inp inm clk q qb pd alc_cmp
xq qload q vdd vss sg13g2_buf_1

.control
save v(q) v(clk) v(inp) v(inm) v(vdd) i(vdda)
* Trapezoidal integration with a step of at most 5 ns: under gear, 2 to 5
* of 40 mismatch samples at tt stopped with a time step too small when the
* latch fired, whatever the step.
option method=trap
tran 2n 110u 0 5n
let half_vdd = v(vdd)[0]/2

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------
* Q is read 0.9 us after each strobe. Near the threshold the decisions can
* alternate for a few strobes, so the offset is the middle of the first high
* and the last low decision.

let first_high = 0
let last_low   = 0
let k = 1
while k <= 100
  let t_read = k*1u + 0.9u
  meas tran q_read find v(q) at=$&t_read > /dev/null
  if q_read gt half_vdd
    if first_high = 0
      let first_high = k
    end
  else
    let last_low = k
  end
  let k = k + 1
end
let valid = (last_low ge 1)*(first_high ge 1)*(last_low lt 100)*(first_high gt 1)
let t_high = (first_high + (first_high = 0))*1u
let t_low  = (last_low + (last_low = 0))*1u
meas tran inp_high find v(inp) at=$&t_high > /dev/null
meas tran inp_low  find v(inp) at=$&t_low > /dev/null
meas tran inm_at   find v(inm) at=50u > /dev/null
let offset_mv = valid*((inp_high + inp_low)/2 - inm_at)/1m + (1 - valid)*1000

* ----------------------------------------------------------------------------
* Decision time, 2 mV below then 2 mV above INM
* ----------------------------------------------------------------------------

let t_clock = 0
let t_rise  = 0
meas tran q_low   find v(q) at=102.9u > /dev/null
meas tran t_clock when v(clk) = $&half_vdd rise=1 from=102.9u > /dev/null
meas tran t_rise  when v(q) = $&half_vdd rise=1 from=102.9u > /dev/null
let settled     = (q_low lt half_vdd)*(t_clock gt 0)*(t_rise gt t_clock)*(t_rise lt t_clock + 0.5u)
let t_decide_ns = settled*(t_rise - t_clock)/1n + (1 - settled)*1000

* ----------------------------------------------------------------------------
* Supply while strobing, and powered down
* ----------------------------------------------------------------------------

meas tran i_run  avg i(vdda) from=10u to=100u > /dev/null
meas tran i_down avg i(vdda) from=107u to=110u > /dev/null
let idle_ua = -i_run/1u
let pd_na   = -i_down/1n
print offset_mv t_decide_ns idle_ua pd_na
.endc
.end
