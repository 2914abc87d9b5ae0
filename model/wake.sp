* wake.sp  Release of PD at 2 uA
* ============================================================================

.include dut.inc

* the start-up bench's setting, for the powered-down operating point at ss_cold
.option itl1=2000
.save v(out)
vpds pds 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vph in inph 0
iph inph 0 dc 2u

.control
tran 5n 8u 0 10n
wrdata wake.txt v(out)
.endc
.end
