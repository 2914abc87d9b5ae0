* operating_bias.sp  Response, loop gain and DC chord against IBIAS
* ============================================================================
* fixture.spice and settings.inc are written beside this deck by
* records/operating.tcl, and tian.inc is copied from bench/. The front end
* is pelora_tia_fe with the logic's outputs held as pelora_tia_idle holds
* them, so that the Tian probe can open the loop between FB and INN.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0 ac 0
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in fb out pd alc vss vss vss vss vss vss vss vss vss
+    cmp vss pelora_tia_fe

* Tian probe
vprobe fb in dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
.include settings.inc
.include tian.inc
save v(out) v(fb) v(in) i(vprobe) i(vph)

* Files are numbered, because ngspice rewrites the values of a list
let point = 0
foreach bias $biases
  let point = point + 1
  alter ibias dc = $bias

  * transimpedance
  alter iph ac = 1
  ac dec 50 1k 1g
  wrdata ac_{$&point}.txt v(out)
  alter iph ac = 0

  * loop gain
  alter vprobe ac = 1
  ac dec 50 10 1g
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 10 1g
  let loop_gain = tian({$first}.v(fb), {$first}.v(in), {$first}.i(vprobe), v(fb), v(in), i(vprobe))
  wrdata loop_{$&point}.txt loop_gain
  alter iprobe ac = 0

  * DC chord
  dc iph 0 4u 0.5u
  wrdata dc_{$&point}.txt v(out) v(in) i(vph)
end
.endc
.end
