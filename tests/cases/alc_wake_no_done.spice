* alc_wake_no_done.spice  Front end stand-in, DONE never rises
* ============================================================================
* IN is held at 0.3 V and OUT is 0.3 V plus 100 kOhm times the current drawn
* out of IN, or 0 V while PD is high. While ALC is high the current is
* cancelled exactly. DONE stays low and CODE reads 83.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN   VSS 0.3
bout  OUT  VSS v = v(PD) > 0.6 ? 0 : 0.3 + 1e5*(v(ALC) > 0.6 ? 0 : -i(vhold))
vdone DONE VSS 0

* code 83
vc6 CODE6 VSS {vdd}
vc5 CODE5 VSS 0
vc4 CODE4 VSS {vdd}
vc3 CODE3 VSS 0
vc2 CODE2 VSS 0
vc1 CODE1 VSS {vdd}
vc0 CODE0 VSS {vdd}
.ends pelora_tia
