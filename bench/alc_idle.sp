* alc_idle.sp  Supply current of the ALC's analog blocks
* ============================================================================
* The DAC and the comparator with their standard cells, IN and OUT held at
* the reference and IREF pulled by 1 uA as the bias block's IL does. ALC is
* low for the first 10 us. It then rises with HALF, as in a search, which
* powers the comparator, with code 0 and no strobe. Both currents are
* averaged from the transient, and an ALC that draws no more in the search
* than idle is taken as dead, which prints 1000.

.param vdd=1.2
.include ../spice/pelora_tia.spice

vdd   vdd   0 {vdd}
vss   vss   0 0
vin   in    0 0.3
vout  out   0 0.3
iref  iref  0 1u
rref  iref  0 100meg
vpd   pd    0 0
valcs alcs  0 pwl(0 0 10u 0 10.002u {vdd})
ralc  alcs  alc 1k

x1 vdd vss in out iref pd alc 0 0 0 0 0 0 0 alc 0 cmp alc_fe

.control
save i(vdd)
tran 10n 20u 0 20n
meas tran idd_low  avg i(vdd) from=5u to=10u > /dev/null
meas tran idd_high avg i(vdd) from=15u to=20u > /dev/null
let alc_search_ua = -idd_high/1u
let alive       = (-idd_high + idd_low) gt 1u
let alc_idle_ua = alive*(-idd_low/1u) + (1 - alive)*1000
print alc_idle_ua alc_search_ua
.endc
.end
