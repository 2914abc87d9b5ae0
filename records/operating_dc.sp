* operating_dc.sp  DC transfer past the clip with the run's temperature
* ============================================================================
* fixture.spice is written beside this deck by records/operating.tcl, with
* the header's supply and temperature as the run asks. V(TEMPERATURE) and
* V(VDD) read back the temperature and supply that ngspice used.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle
btemperature temperature 0 v=temper

.control
save v(out) v(vref) i(vph) v(temperature) v(vdd)
dc iph 0 $&sweep_stop $&sweep_step
wrdata dc.txt v(out) v(vref) i(vph) v(temperature) v(vdd)
.endc
.end
