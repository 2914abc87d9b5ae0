* copy_out.sp  Copy error of the output mirror alone
* ============================================================================

.param vdd=1.2

.include copy_out.inc

.end
