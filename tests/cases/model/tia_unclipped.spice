* tia_unclipped.spice  Front end stand-in that never clips
* ============================================================================

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ein    hold  VSS VREF VSS 1
vsense hold  IN  0
rnoise hold  IN  100k
evref  base  VSS  VREF VSS 1
hsense sense base vsense 100k
rq     sense mid  1k noisy=0
lq     mid   pole 159.1549u
cq     pole  VSS  159.1549p
eout   OUT   VSS  pole VSS 1
rdd    VDD   VSS  10k noisy=0
rbias  IBIAS VSS  500k noisy=0
.ends pelora_tia_idle
