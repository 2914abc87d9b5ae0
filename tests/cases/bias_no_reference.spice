* bias_no_reference.spice  Bias block stand-in with IBIAS left open
* ============================================================================
* No current enters IBIAS, so no error can be formed against it.

.subckt tia_bias VDD VSS IBIAS PD PDB IT IO IA IL
iit    IT    VSS  1u
iio    IO    VSS  1u
iia    IA    VSS  1u
iil    IL    VSS  1u
rpdb   PDB   VSS  1meg
vs0    s0    VSS  0.31
vst    st    VSS  0.32
vso    so    VSS  0.33
vsa    sa    VSS  0.34
vsl    sl    VSS  0.35
.ends tia_bias
