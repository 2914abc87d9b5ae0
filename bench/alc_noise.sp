* alc_noise.sp  Input noise added by the DAC at full scale
* ============================================================================
* The front end is run dark with ALC low, then with 7.94 uA of ambient
* current cancelled by code 127. The ambient source is noiseless, so the
* difference of the two mean squares is the DAC's own noise. A DAC that does
* not cancel to within 1 uA leaves OUT more than 100 mV from its dark level,
* and the figure is then 1000.

.param vdd=1.2
.include fixture.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.control

* ----------------------------------------------------------------------------
* Dark, ALC low
* ----------------------------------------------------------------------------

op
let out_dark = v(out)
noise v(out) iph dec 50 1k 2meg
let in_dark = inoise_total

* ----------------------------------------------------------------------------
* 7.94 uA cancelled
* ----------------------------------------------------------------------------

alterparam ambient = 7.94e-6
alterparam alc_code = 127
reset
op
let out_alc = v(out)
noise v(out) iph dec 50 1k 2meg
let in_alc = inoise_total

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let cancelled   = abs(op2.out_alc - op1.out_dark) lt 100m
let added       = sqrt(abs(noise4.in_alc^2 - noise2.in_dark^2))
let added_na    = cancelled*added/1n + (1 - cancelled)*1000
let in_dark_na  = noise2.in_dark/1n
let in_alc_na   = noise4.in_alc/1n
let out_step_mv = (op2.out_alc - op1.out_dark)/1m
print added_na in_dark_na in_alc_na out_step_mv
.endc
.end
