* alc_kick.sp  Comparator kickback at OUT
* ============================================================================
* The front end with ALC high, code 0, HALF high as in a search (which
* powers the comparator) and 0.5 uA of ambient light, so that OUT stands
* 47 mV above IN and every decision is high. STROBE runs at
* 1 MHz, and the kick is the largest excursion of OUT from its level just
* before an edge, within 300 ns after the rising and the falling edge. A
* front end that is not 30 mV to 70 mV above IN, or a comparator that never
* decides high, prints 1000.

.param vdd=1.2
.include ../spice/pelora_tia.spice
.include sources.inc

vpds  pds    0 0
valcs alcs   0 {vdd}
ralc  alcs   alc 1k
vstbs stbs   0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
rstb  stbs   strobe 1k
iamb  in     0 0.5u

xdut vdd vss ibias vref in in out pd alc 0 0 0 0 0 0 0 alc strobe cmp 0
+    pelora_tia_fe

.control
save v(out) v(in) v(cmp) v(vdd)
tran 1n 7u 0 5n

* ----------------------------------------------------------------------------
* Excursions after the edges at 5 us and 5.5 us
* ----------------------------------------------------------------------------

meas tran out_before_rise avg v(out) from=4.7u to=4.95u > /dev/null
meas tran out_top_rise    max v(out) from=5u to=5.3u > /dev/null
meas tran out_low_rise    min v(out) from=5u to=5.3u > /dev/null
meas tran out_before_fall avg v(out) from=5.3u to=5.45u > /dev/null
meas tran out_top_fall    max v(out) from=5.5u to=5.8u > /dev/null
meas tran out_low_fall    min v(out) from=5.5u to=5.8u > /dev/null
let up_rise   = out_top_rise - out_before_rise
let down_rise = out_before_rise - out_low_rise
let up_fall   = out_top_fall - out_before_fall
let down_fall = out_before_fall - out_low_fall
let kick_rise = (up_rise gt down_rise)*up_rise + (up_rise le down_rise)*down_rise
let kick_fall = (up_fall gt down_fall)*up_fall + (up_fall le down_fall)*down_fall
let kick      = (kick_rise gt kick_fall)*kick_rise + (kick_rise le kick_fall)*kick_fall

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let across = v(out) - v(in)
meas tran drop   avg across from=4.7u to=4.95u > /dev/null
meas tran q_high min v(cmp) from=3u to=7u > /dev/null
let alive        = (drop gt 30m)*(drop lt 70m)*(q_high gt v(vdd)[0]/2)
let kick_mv      = alive*kick/1m + (1 - alive)*1000
let kick_rise_mv = kick_rise/1m
let kick_fall_mv = kick_fall/1m
let drop_mv      = drop/1m
print kick_mv kick_rise_mv kick_fall_mv drop_mv
.endc
.end
