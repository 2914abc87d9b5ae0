* encoder.sp  Long encoder pattern with seeded input noise
* ============================================================================
* fixture.spice is written beside this deck by records/record.tcl. It holds
* the seed, the corner's header, the front end as model or transistors, the
* bench sources, the stop time and both noise sigmas.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0 pulse(0 4u 1u 20n 20n 1.98u 4u)
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle

* input noise
* The model's white_noise is silent in a transient, so its input noise is
* added here as 10 ns gaussian samples (trrandom type 2), which take their
* seed from the first seed option of the deck. The voltage noise en reaches
* IN through the photodiode's 2 pF of bench/loads.inc, so it enters as the
* current of 2 pF driven by en, which fen copies into IN without adding
* capacitance there. en is smoothed by 5 ns (32 MHz), and its samples are
* offset by 5 ns, because the current spikes of its bare steps, and two
* trrandom sources that step at the same instants, each stop the transient
* on the model with a time step too small.
inoise 0 in dc 0 trrandom(2 10n 0 {noise_sigma} 0)
ven    en 0 dc 0 trrandom(2 10n 5n {en_sigma} 0)
ren    en enf 1k
cenf   enf 0 3p
cen    enf enx 2p
venx   enx 0 0
fen    0 in venx 1

.control
echo "rndseed = $rndseed"
save v(out) i(vph)
tran 10n $&stop_time
linearize v(out) i(vph)
set wr_singlescale
set wr_vecnames
wrdata encoder.txt v(out) i(vph)
.endc
.end
