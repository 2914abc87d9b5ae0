* tia_broken.spice  Front end stand-in that places an undefined cell
* ============================================================================

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
xamp IN OUT VDD VSS nocell
.ends pelora_tia_idle
