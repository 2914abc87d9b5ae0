* alc_ready.sp  Settling of the DAC's gate line after wake-ups
* ============================================================================
* One transient with three wake-ups: the supply ramps from 0 V to VDD in
* 1 us, PD is released at 65 us with ALC low through power-down, and again
* at 122 us with ALC high and code 126 held over 7.9 uA of ambient. Each
* figure is the time from the event to the last sample of the DAC's gate
* line (IL) outside 0.2 mV of the value it ends its segment at, which is
* 0.15 % of the DAC's current. The largest step of the line after the
* release with the code held is printed as well. A segment whose line still
* moves by more than 0.02 mV over its last 2 us prints 1000, and so does
* every figure when the line does not end the first segment between 0.1 V
* and 0.2 V below VDD.

.param vdd=1.2
.include ../spice/pelora_tia.spice

* ----------------------------------------------------------------------------
* Supply, bias, reference and loads
* ----------------------------------------------------------------------------

vdd   vdd   0 pwl(0 0 1u {vdd})
vss   vss   0 0
.include loads.inc

* ----------------------------------------------------------------------------
* Mode pins
* ----------------------------------------------------------------------------
* D6 to D0 hold code 126 throughout, and ALC lets it reach the DAC.

vpds  pds   0 pwl(0 0 60u 0 60.01u {vdd} 65u {vdd} 65.01u 0
+                 117u 0 117.01u {vdd} 122u {vdd} 122.01u 0)
valcs alcs  0 pwl(0 0 115u 0 115.002u {vdd})
ralc  alcs  alc 1k
vd6   d6    0 {vdd}
vd5   d5    0 {vdd}
vd4   d4    0 {vdd}
vd3   d3    0 {vdd}
vd2   d2    0 {vdd}
vd1   d1    0 {vdd}
vd0   d0    0 0
iamb  in    0 pwl(0 0 115u 0 115.01u 7.9u)

xdut vdd vss ibias vref in in out pd alc d6 d5 d4 d3 d2 d1 d0 0 0 cmp 0
+    pelora_tia_fe

.control
save v(xdut.il) v(vdd)
tran 50n 150u 0 50n
let vdd_end = v(vdd)[length(v(vdd))-1]

* ----------------------------------------------------------------------------
* Segments: event, end, figure
* ----------------------------------------------------------------------------

let events = vector(3)
let ends   = vector(3)
let ready  = vector(3)
let steps  = vector(3)
let events[0] = 1u
let events[1] = 65.01u
let events[2] = 122.01u
let ends[0]   = 60u
let ends[1]   = 115u
let ends[2]   = 149.5u

let k = 0
while k < 3
  let t_event = events[k]
  let t_end   = ends[k]
  let t_tail  = t_end - 2u
  meas tran line_end  avg v(xdut.il) from=$&t_tail to=$&t_end > /dev/null
  meas tran line_tail find v(xdut.il) at=$&t_tail > /dev/null
  meas tran line_last find v(xdut.il) at=$&t_end > /dev/null
  let inside  = (time ge t_event)*(time le t_end)
  let outside = inside*(abs(v(xdut.il) - line_end) gt 0.2m)
  let gap     = vecmax(time*outside) - t_event
  let gap     = gap*(gap gt 0)
  let settled = abs(line_last - line_tail) lt 0.02m
  let ready[k] = settled*gap/1u + (1 - settled)*1000
  let steps[k] = vecmax(inside*abs(v(xdut.il) - line_end))
  if k eq 0
    let line_up = line_end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let alive = (line_up gt 0.1)*(line_up lt vdd_end - 0.2)
let ready_powerup_us = alive*ready[0] + (1 - alive)*1000
let ready_release_us = alive*ready[1] + (1 - alive)*1000
let ready_hold_us    = alive*ready[2] + (1 - alive)*1000
let hold_step_mv     = alive*steps[2]/1m + (1 - alive)*1000
let line_v = line_up
print ready_powerup_us ready_release_us ready_hold_us hold_step_mv line_v
.endc
.end
