* alc_half_gain.spice  Front end stand-in, transimpedance of 50 kOhm
* ============================================================================
* IN is held at 0.3 V and OUT is 0.3 V plus 50 kOhm times the current drawn
* out of IN. While ALC is high the current is cancelled exactly.
* DONE is START delayed by 8.5 us.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN   VSS 0.3
bout  OUT  VSS v = 0.3 + 0.5e5*(v(ALC) > 0.6 ? 0 : -i(vhold))

* DONE from START through a matched line
ebuf  sb   VSS START VSS 2
rsrc  sb   line  50
tline line VSS far VSS z0=50 td=8.5u
rload far  VSS 50
edone DONE VSS far VSS 1

* code 83
vc6 CODE6 VSS {vdd}
vc5 CODE5 VSS 0
vc4 CODE4 VSS {vdd}
vc3 CODE3 VSS 0
vc2 CODE2 VSS 0
vc1 CODE1 VSS {vdd}
vc0 CODE0 VSS {vdd}
.ends pelora_tia
