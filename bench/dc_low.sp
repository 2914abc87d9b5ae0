* dc_low.sp  DC transimpedance and linearity of the 25 kOhm range
* ============================================================================
* The reference is the network's own value at zero current, Rf with Rf2 and
* both switches as they sit in the loop, from the first step of the sweep.
* A chord taken against the network at full scale would hide the switch's
* bend, so the incremental transimpedance at 16 uA is also compared with
* that at zero current.

.param vdd=1.2
.include fixture.inc
.param gain=1
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0

.control
let istep = ifs/64
dc iph 0 $&ifs $&istep

* network at zero current
let iin  = i(vph)
let vo   = v(out)
let vi   = v(in)
let irf  = iin + vi/1g
let n    = length(iin)
let rnet = ((vo[1] - vi[1]) - (vo[0] - vi[0])) / (irf[1] - irf[0])

* chord and incremental transimpedance
let zt      = (vo[1,n-1] - vo[0]) / (iin[1,n-1] - iin[0])
let zt_zero = (vo[1] - vo[0]) / (iin[1] - iin[0])
let zt_full = (vo[n-1] - vo[n-2]) / (iin[n-1] - iin[n-2])

let zt_error_low_pct = vecmax(abs(100*(zt/rnet - 1)))
let lin_low_pct      = 100*(zt_full/zt_zero - 1)
let rnet_kohm        = rnet/1000
let out_full         = vo[n-1]
print zt_error_low_pct lin_low_pct rnet_kohm out_full
.endc
.end
