* alc_dac.sp  Static transfer and leakage of the ambient-light DAC
* ============================================================================
* The DAC alone, with IN held at VREF and IREF pulled by an ideal 1 uA as
* the bias block's IL pulls it. Every code is an operating point. DNL and
* INL are taken against the end-point line, in LSB of that line. The
* leakage into IN is taken with ALC low and every code input high, the
* compliance as the highest V(IN) at which code 127 stays within 0.1 % of
* its current at VREF. A DAC whose full scale is below 1 uA prints 1000 for
* every figure.

.param vdd=1.2
.param code=0 half_on=0 alc_on=1
.include ../build/xschem/alc_dac.spice

vdd   vdd   0 {vdd}
vss   vss   0 0
vin   in    0 0.3
iref  iref  0 1u
vpd   pd    0 0

* ----------------------------------------------------------------------------
* Code, half unit and ALC, through 1 kOhm each
* ----------------------------------------------------------------------------

vc6   c6s   0 {vdd*(floor(code/64) - 2*floor(code/128))}
vc5   c5s   0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4   c4s   0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3   c3s   0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2   c2s   0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1   c1s   0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0   c0s   0 {vdd*(code - 2*floor(code/2))}
vh    hs    0 {vdd*half_on}
valc  alcs  0 {vdd*alc_on}
rc6   c6s   c6  1k
rc5   c5s   c5  1k
rc4   c4s   c4  1k
rc3   c3s   c3  1k
rc2   c2s   c2  1k
rc1   c1s   c1  1k
rc0   c0s   c0  1k
rh    hs    h   1k
ralc  alcs  alc 1k

x1 vdd vss in iref c6 c5 c4 c3 c2 c1 c0 h alc pd alc_dac

.control
save i(vin)

* ----------------------------------------------------------------------------
* Transfer over all codes
* ----------------------------------------------------------------------------

let amps         = vector(128)
let half_current = 0
let leak         = 0
let held         = 0
let compliance_v = 0
let k = 0
while k < 128
  alterparam code = $&k
  reset
  op
  let const.amps[k] = i(vin)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Half unit, leakage and compliance
* ----------------------------------------------------------------------------

alterparam code = 0
alterparam half_on = 1
reset
op
let const.half_current = i(vin)

alterparam code = 127
alterparam alc_on = 0
reset
op
let const.leak = i(vin)

alterparam half_on = 0
alterparam alc_on = 1
reset
dc vin 0.3 0.8 0.005
let const.held = abs(i(vin)/i(vin)[0] - 1) lt 1m
setplot const

let compliance_v = 0.3
let j = 0
while j < length(held)
  if held[j] = 0
    break
  end
  let compliance_v = 0.3 + 0.005*j
  let j = j + 1
end

* ----------------------------------------------------------------------------
* DNL and INL against the end-point line
* ----------------------------------------------------------------------------

let lsb = (amps[127] - amps[0])/127
let dnl_lsb = 0
let inl_lsb = 0
let j = 1
while j < 128
  let step = abs((amps[j] - amps[j-1])/lsb - 1)
  let bend = abs((amps[j] - amps[0])/lsb - j)
  if step > dnl_lsb
    let dnl_lsb = step
  end
  if bend > inl_lsb
    let inl_lsb = bend
  end
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let alive       = amps[127] gt 1u
let dnl_lsb     = alive*dnl_lsb + (1 - alive)*1000
let inl_lsb     = alive*inl_lsb + (1 - alive)*1000
let off_leak_na = alive*abs(leak)/1n + (1 - alive)*1000
let lsb_na      = lsb/1n
let half_na     = (half_current - amps[0])/1n
let fs_ua       = amps[127]/1u
let zero_na     = amps[0]/1n
print dnl_lsb inl_lsb off_leak_na
print lsb_na half_na fs_ua zero_na compliance_v
.endc
.end
