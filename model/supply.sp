* supply.sp  Supply current and output against VDD at 2 uA
* ============================================================================
* Every corner's VDD is at least 1.0 V, so the sweep starts there. It runs
* down from the working point, and a 1 TOhm shunt at every node keeps the
* matrix regular where the bias chain is off at -40 C. Each point otherwise
* takes ngspice's transient fallback, and the sweep takes minutes.

.include dut.inc
.option rshunt=1e12
.save v(out) i(vidd)
vpds pds 0 0
vph in inph 0
iph inph 0 dc 2u

.control
dc vdd 1.0 0.1 -0.01
wrdata supply.txt i(vidd) v(out)
.endc
.end
