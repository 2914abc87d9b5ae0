* bias_worst_first.spice  Bias block stand-in, sinks -3 %, +1 %, +2 % and +0.5 %
* ============================================================================

.subckt tia_bias VDD VSS IBIAS PD PDB IT IO IA IL
vsense IBIAS rin  0
rin    rin   VSS  300k
fit    IT    VSS  vsense 0.97
fio    IO    VSS  vsense 1.01
fia    IA    VSS  vsense 1.02
fil    IL    VSS  vsense 1.005
rpdb   PDB   VSS  1meg
vs0    s0    VSS  0.31
vst    st    VSS  0.32
vso    so    VSS  0.33
vsa    sa    VSS  0.34
vsl    sl    VSS  0.35
.ends tia_bias
