* tia_q1.spice  Front end stand-in, 100 kOhm, Q = 1 at 1 MHz, clipped
* ============================================================================
* OUT is held between 50 mV and VDD - 100 mV. The 100 kOhm across the input
* ammeter is the only noisy element, so the input noise is 4kT/100k, and the
* supply and bias pins draw through fixed resistors.

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ein    hold  VSS VREF VSS 1
vsense hold  IN  0
rnoise hold  IN  100k
evref  base  VSS  VREF VSS 1
hsense sense base vsense 100k
rq     sense mid  1k noisy=0
lq     mid   pole 159.1549u
cq     pole  VSS  159.1549p
bout   OUT   VSS  v = min(max(v(pole, VSS), 0.05), v(VDD, VSS) - 0.1)
rdd    VDD   VSS  10k noisy=0
rbias  IBIAS VSS  500k noisy=0
.ends pelora_tia_idle
