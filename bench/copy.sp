* copy.sp  Copy error of both active mirrors, cells alone
* ============================================================================
* acm_out's part is shared with copy_out.sp, and its block runs after the
* tail's.

.param vdd=1.2
.param vtail_cm=0.3

* ----------------------------------------------------------------------------
* acm_tail, loaded by the input pair
* ----------------------------------------------------------------------------

vxt xt xtm 0
it xtm vss 1u
rt xtm vss 100meg
xtail vdd vss xt dt gtail gtail bn pd acm_tail
vdt dt dtl 0
xpair vss vcm dtl pair_replica
vcm vcm 0 {vtail_cm}
xpt vss pair_probe

.control
op
let tail_error_pct = 100*(i(vdt)/(20*i(vxt))-1)
let tail_node      = v(dt)
let tail_pass_vsd  = v(xtail.y)-v(dt)
let tail_gate      = v(gtail)
let tail_pair_vds  = v(xtail.x1.da)-v(xtail.x1.tail)
let tail_vos_mv    = 1000*(v(xt)-v(xtail.y))
let tail_pair_vgs  = v(xt)-v(xtail.x1.tail)
let tail_pair_vbs  = v(vss)-v(xtail.x1.tail)
print tail_error_pct
print tail_node tail_pass_vsd tail_gate tail_pair_vds
print tail_vos_mv

* pair's VDSAT on the probe
alter v.xpt.vg dc = $&tail_pair_vgs
alter v.xpt.vd dc = $&tail_pair_vds
alter v.xpt.vb dc = $&tail_pair_vbs
op
let tail_pair_vdsat = @n.xpt.xm1.nsg13_lv_nmos[vdss]
print tail_pair_vdsat
.endc

.include copy_out.inc

.end
