* tia_offset_plus.spice  Front end stand-in, input offset of +2 mV
* ============================================================================

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD
vos  ref  VREF 2m
eamp OUT  VSS  ref IN 1e6
rfb  IN   OUT  100k
.ends pelora_tia
