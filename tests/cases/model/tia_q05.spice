* tia_q05.spice  Front end stand-in, 100 kOhm, Q = 0.5 at 3 MHz, clipped
* ============================================================================
* Two equal real poles at 3 MHz, so the -3 dB point is 3 MHz sqrt(sqrt(2) - 1).
* The noise, supply and wake-up are those of tia_q1.spice.

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ein    base0 VSS VREF VSS 1
ren    base0 hold 1k
vsense hold  IN  0
rnoise hold  IN  100k
evref  base  VSS  VREF VSS 1
hsense sense base vsense 100k
bgate  drive VSS  v = v(sense, VSS) * u(v(wake, VSS) - 0.5)
rq     drive mid  2k noisy=0
lq     mid   pole 53.05165u
cq     pole  VSS  53.05165p
bout   OUT   VSS  v = min(max(v(pole, VSS), 0.05), v(VDD, VSS) - 0.1) * u(v(wake, VSS) - 0.5) * u(v(VDD, VSS) - 0.255)
bpdn   pdn   VSS  v = u(0.6 - v(PD, VSS))
rwake  pdn   wake 1k noisy=0
cwake  wake  VSS  0.5n
rdd    VDD   VSS  10k noisy=0
rbias  IBIAS VSS  500k noisy=0
.ends pelora_tia_idle
