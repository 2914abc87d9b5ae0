* low_soft.spice  Front end stand-in, a 25 kOhm range that softens with current
* ============================================================================
* OUT - IN = 25 kOhm I (1 - 0.01 I / 16 uA) with GAIN_SW high and 100 kOhm I
* with GAIN_SW low.

* The bend is a few uV at the first step, below the default vntol
.options reltol=1e-7 vntol=1e-12 abstol=1e-18

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vhold IN  VSS 0.3
bout  OUT VSS v = 0.3 + (v(GAIN_SW) > 0.6 ? 25k*(-i(vhold))*(1 + 0.01*i(vhold)/16u) : 100k*(-i(vhold)))
.ends pelora_tia_fe
