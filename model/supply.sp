* supply.sp  Supply current and output against VDD at 2 uA
* ============================================================================
* Every corner's VDD is at least 1.0 V, so the sweep starts there. It runs
* down from the working point, because below 0.2 V at -40 C the bias chain
* is off, and an operating point found from scratch there takes minutes.

.include dut.inc
.save v(out) i(vidd)
vpds pds 0 0
vph in inph 0
iph inph 0 dc 2u

.control
dc vdd 1.0 0.2 -0.01
wrdata supply.txt i(vidd) v(out)
.endc
.end
