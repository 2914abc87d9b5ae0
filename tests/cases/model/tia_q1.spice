* tia_q1.spice  Front end stand-in, 100 kOhm, Q = 1 at 1 MHz, clipped
* ============================================================================
* OUT is held between 50 mV and VDD - 100 mV. The 100 kOhm across the input
* ammeter gives a white input noise of 4kT/100k, and the 1 kOhm in series
* with the hold an input voltage noise of 4kT 1k. The supply and bias pins
* draw through fixed resistors, so half of idd flows at 0.6 V. The poles are
* driven from 0.5 us ln 2 after PD crosses 0.6 V, and OUT is off below VDD =
* 0.255 V.

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ein    base0 VSS VREF VSS 1
ren    base0 hold 1k
vsense hold  IN  0
rnoise hold  IN  100k
evref  base  VSS  VREF VSS 1
hsense sense base vsense 100k
bgate  drive VSS  v = v(sense, VSS) * u(v(wake, VSS) - 0.5)
rq     drive mid  1k noisy=0
lq     mid   pole 159.1549u
cq     pole  VSS  159.1549p
bout   OUT   VSS  v = min(max(v(pole, VSS), 0.05), v(VDD, VSS) - 0.1) * u(v(wake, VSS) - 0.5) * u(v(VDD, VSS) - 0.255)
bpdn   pdn   VSS  v = u(0.6 - v(PD, VSS))
rwake  pdn   wake 1k noisy=0
cwake  wake  VSS  0.5n
rdd    VDD   VSS  10k noisy=0
rbias  IBIAS VSS  500k noisy=0
.ends pelora_tia_idle
