* bias_open.spice  Bias block stand-in, IO left open, the others +2 % and -3 %
* ============================================================================

.subckt tia_bias VDD VSS IBIAS PD PDB IT IO IA IL
vsense IBIAS rin  0
rin    rin   VSS  300k
fit    IT    VSS  vsense 1.02
fia    IA    VSS  vsense 0.97
fil    IL    VSS  vsense 1.0
rpdb   PDB   VSS  1meg
vs0    s0    VSS  0.31
vst    st    VSS  0.32
vso    so    VSS  0.33
vsa    sa    VSS  0.34
vsl    sl    VSS  0.35
.ends tia_bias
