* noise.sp  Input-referred noise current at 0 and 4 uA for the model fit
* ============================================================================

.include dut.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.control
noise v(out) iph dec 50 1k 2meg
let in_0ua = inoise_total
print in_0ua
setplot previous
wrdata noise_0ua.txt inoise_spectrum

alter iph dc = 4u
noise v(out) iph dec 50 1k 2meg
let in_4ua = inoise_total
print in_4ua
.endc
.end
