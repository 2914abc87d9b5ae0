* alc_wake_late.spice  Front end stand-in, DAC gate line slow after PD
* ============================================================================
* IN is held at 0.3 V and OUT is 0.3 V plus 100 kOhm times the current drawn
* out of IN, or 0 V while PD is high. DONE rises at 24.7 us. Once DONE is
* high with ALC high, the ambient current is cancelled exactly and the DAC
* sinks 5 uA/V times its gate line on top, so OUT is 0.3 V less 0.5 times
* the gate line.
*
* The gate line is 10 pF, pulled to VDD through 1 S while PD is high and
* drained by 200 nA. The pull fades with PD, so the line is let go within
* 0.3 ns of the end of PD's fall (14.01 us), and falls at 20 mV/us. The
* bench's 1 TOhm shunts take less than 5 pA from it.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN   VSS 0.3
bout  OUT  VSS v = v(PD) > 0.6 ? 0 : 0.3 - 1e5*(v(ALC) > 0.6 && v(DONE) > 0.6 ? 5u*v(gate) : i(vhold))
vdone DONE VSS pwl(0 0 24.7u 0 24.702u {vdd})

* gate line
cgate  gate VSS 10p
bpull  gate VSS i = (v(gate) - {vdd})*v(PD)/{vdd}
bdrain gate VSS i = 200n*min(1, max(v(gate), 0)/1m)

* code 124 once DONE is high
bc6 CODE6 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc5 CODE5 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc4 CODE4 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc3 CODE3 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc2 CODE2 VSS v = v(DONE) > 0.6 ? {vdd} : 0
bc1 CODE1 VSS v = 0
bc0 CODE0 VSS v = 0
.ends pelora_tia
