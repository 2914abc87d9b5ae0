* tia_offset_minus.spice  Front end stand-in, input offset of -3 mV
* ============================================================================

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD
vos  ref  VREF -3m
eamp OUT  VSS  ref IN 1e6
rfb  IN   OUT  100k
.ends pelora_tia
