* wide.sp  Output noise from 1 kHz to 100 MHz at 0 uA
* ============================================================================

.include dut.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.control
noise v(out) iph dec 20 1k 100meg
let out_wide = onoise_total
print out_wide
.endc
.end
