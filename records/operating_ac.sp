* operating_ac.sp  Transimpedance response against photodiode and load
* ============================================================================
* fixture.spice and settings.inc are written beside this deck by
* records/operating.tcl. The 1 A AC amplitude makes V(OUT) read in ohms.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0 ac 1
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle

.control
.include settings.inc
save v(out)

* Files are numbered, because ngspice rewrites the values of a list. Both
* counters are made before the first analysis, so that they stay in the
* const plot.
let photodiode = 0
let load = 0
foreach capacitance $photodiodes
  let photodiode = photodiode + 1
  alter cdiode = $capacitance
  let load = 0
  foreach capacitance $loads
    let load = load + 1
    alter cload = $capacitance
    ac dec 50 1k 1g
    wrdata ac_{$&photodiode}_{$&load}.txt v(out)
  end
end
.endc
.end
