* step.sp  Response to a 0 to 4 uA photocurrent step
* ============================================================================

.include dut.inc
.save v(out)
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 pulse(0 4u 1u 20n 20n 10u 20u)

.control
tran 2n 4u
wrdata step.txt v(out)
.endc
.end
