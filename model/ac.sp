* ac.sp  Transimpedance response at 0 and 4 uA for the model fit
* ============================================================================

.include dut.inc
.save v(out)
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.control
ac dec 50 1k 1g
wrdata ac_0ua.txt v(out)
alter iph dc = 4u
ac dec 50 1k 1g
wrdata ac_4ua.txt v(out)
.endc
.end
