* tia_broken.spice  Front end stand-in that places an undefined cell
* ============================================================================

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD
xamp IN OUT VDD VSS nocell
.ends pelora_tia
