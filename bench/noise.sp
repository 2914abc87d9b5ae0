* noise.sp  Input-referred noise current, 1 kHz to 2 MHz
* ============================================================================
* The input is the photocurrent source, so inoise is the output noise over
* |Zt(f)| in A/sqrt(Hz). The source itself is noiseless, which leaves the
* photocurrent's own shot noise out of the figure. Full scale, ifs, is 4 uA,
* or 16 uA in the 25 kOhm range.

.param vdd=1.2
.include fixture.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.control

* ----------------------------------------------------------------------------
* Dark
* ----------------------------------------------------------------------------

noise v(out) iph dec 50 1k 2meg
let in_rms_na = inoise_total*1e9
print in_rms_na

* ----------------------------------------------------------------------------
* Full scale
* ----------------------------------------------------------------------------

alter iph dc = ifs
noise v(out) iph dec 50 1k 2meg
let in_rms_na = inoise_total*1e9
print in_rms_na
.endc
.end
