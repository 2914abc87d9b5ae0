* copy.sp  Copy error of both active mirrors, cells alone
* ============================================================================

.param vdd=1.2
.param vtail_cm=0.3
.param vout_fs=0.75

.include mirror_fixture.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbn vdd vss bn bench_bias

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

* ----------------------------------------------------------------------------
* acm_out, drain at the output's full-scale and zero-light levels
* ----------------------------------------------------------------------------

vxo xo xom 0
io xom vss 1u
ro xom vss 100meg
xout vdd vss xo do gout gout bn pd acm_out
vdo do 0 {vout_fs}

.control
op
let tail_error_pct = 100*(i(vdt)/(20*i(vxt))-1)
let out_error_pct  = 100*(i(vdo)/(150*i(vxo))-1)
let tail_node      = v(dt)
let tail_pass_vsd  = v(xtail.y)-v(dt)
let tail_gate      = v(gtail)
let tail_pair_vds  = v(xtail.x1.da)-v(xtail.x1.tail)
let tail_pair_vdsat = @n.xtail.x1.xm1.nsg13_lv_nmos[vdss]
let out_pass_vsd   = v(xout.y)-v(do)
let out_gate       = v(gout)
let out_pair_vds   = v(xout.x1.da)-v(xout.x1.tail)
let out_pair_vdsat = @n.xout.x1.xm1.nsg13_lv_nmos[vdss]
let tail_vos_mv    = 1000*(v(xt)-v(xtail.y))
let out_vos_mv     = 1000*(v(xo)-v(xout.y))
print tail_error_pct out_error_pct
print tail_node tail_pass_vsd tail_gate tail_pair_vds tail_pair_vdsat
print out_pass_vsd out_gate out_pair_vds out_pair_vdsat 
print tail_vos_mv out_vos_mv

alter vdo dc = 0.3
op
let out_error_zero_pct = 100*(i(vdo)/(150*i(vxo))-1)
print out_error_zero_pct
.endc
.end
