* alc_wake_ideal.spice  Front end stand-in, 20 nA left after the search
* ============================================================================
* IN is held at 0.3 V and OUT is 0.3 V plus 100 kOhm times the current drawn
* out of IN, or 0 V while PD is high. DONE rises at 24.7 us, 8.5 us after
* the bench's START. Once DONE is high with ALC high, all but 20 nA is
* cancelled and CODE reads 83.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN   VSS 0.3
bout  OUT  VSS v = v(PD) > 0.6 ? 0 : 0.3 + 1e5*(v(ALC) > 0.6 && v(DONE) > 0.6 ? 20n : -i(vhold))
vdone DONE VSS pwl(0 0 24.7u 0 24.702u {vdd})

* code 83 once DONE is high
bc6 CODE6 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc5 CODE5 VSS v = 0
bc4 CODE4 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc3 CODE3 VSS v = 0
bc2 CODE2 VSS v = 0
bc1 CODE1 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc0 CODE0 VSS v = v(DONE) > 0.6 ? {vdd} : 0
.ends pelora_tia
