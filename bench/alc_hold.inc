* alc_hold.inc  Mode pins, held code and ambient current
* ============================================================================
* The default mode holds ALC and GAIN low and the logic's outputs at their
* values for ALC low. A bench that runs with ambient light cancelled sets
* ambient and alc_code, and ALC then stands high with the code held, as
* after a search. gain=1 holds the 25 kOhm range in. All are parameters, so
* that a row can set them with signoff's at.

.param ambient=0 alc_code=0
.param alc_on={alc_code > 0 ? 1 : 0}

valc  alcs  0 {vdd*alc_on}
ralc  alcs  alc 1k
vd6   d6    0 {vdd*(floor(alc_code/64) - 2*floor(alc_code/128))}
vd5   d5    0 {vdd*(floor(alc_code/32) - 2*floor(alc_code/64))}
vd4   d4    0 {vdd*(floor(alc_code/16) - 2*floor(alc_code/32))}
vd3   d3    0 {vdd*(floor(alc_code/8) - 2*floor(alc_code/16))}
vd2   d2    0 {vdd*(floor(alc_code/4) - 2*floor(alc_code/8))}
vd1   d1    0 {vdd*(floor(alc_code/2) - 2*floor(alc_code/4))}
vd0   d0    0 {vdd*(alc_code - 2*floor(alc_code/2))}
vhalf half  0 0
vstb  strobe 0 0

* ambient light, drawn out of IN as the photocurrent is
iamb  in    0 {ambient}

* GAIN_SW, and the full-scale photocurrent of the range it selects
.param gain=0
.param ifs={gain > 0 ? 16u : 4u}
.csparam ifs={ifs}
vgain gain_sw 0 {vdd*gain}
