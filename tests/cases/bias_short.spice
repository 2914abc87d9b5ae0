* bias_short.spice  Bias block stand-in with s0 forced by two sources
* ============================================================================
* The two sources disagree, so no operating point exists.

.subckt tia_bias VDD VSS IBIAS PD PDB IT IO IA IL
vsense IBIAS rin  0
rin    rin   VSS  300k
fit    IT    VSS  vsense 1.0
fio    IO    VSS  vsense 1.0
fia    IA    VSS  vsense 1.0
fil    IL    VSS  vsense 1.0
rpdb   PDB   VSS  1meg
vlow   s0    VSS  0.3
vhigh  s0    VSS  0.4
vst    st    VSS  0.32
vso    so    VSS  0.33
vsa    sa    VSS  0.34
vsl    sl    VSS  0.35
.ends tia_bias
