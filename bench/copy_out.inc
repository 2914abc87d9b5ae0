* copy_out.inc  acm_out in its copy fixture, with supplies
* ============================================================================
* The output mirror's copy error at OUT's full-scale and zero-light levels.
* Its control block is run on its own, after any block of the including deck.

.param vout_fs=0.75

.include mirror_fixture.inc

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbn vdd vss bn bench_bias

* ----------------------------------------------------------------------------
* acm_out, drain at the output's full-scale and zero-light levels
* ----------------------------------------------------------------------------

vxo xo xom 0
io xom vss 1u
ro xom vss 100meg
xout vdd vss xo do gout gout bn pd acm_out
vdo do 0 {vout_fs}
xpo vss pair_probe

.control
op
let out_error_pct  = 100*(i(vdo)/(150*i(vxo))-1)
let out_pass_vsd   = v(xout.y)-v(do)
let out_gate       = v(gout)
let out_pair_vds   = v(xout.x1.da)-v(xout.x1.tail)
let out_vos_mv     = 1000*(v(xo)-v(xout.y))
let out_pair_vgs   = v(xo)-v(xout.x1.tail)
let out_pair_vbs   = v(vss)-v(xout.x1.tail)
print out_error_pct
print out_pass_vsd out_gate out_pair_vds
print out_vos_mv

* pair's VDSAT on the probe
alter v.xpo.vg dc = $&out_pair_vgs
alter v.xpo.vd dc = $&out_pair_vds
alter v.xpo.vb dc = $&out_pair_vbs
op
let out_pair_vdsat = @n.xpo.xm1.nsg13_lv_nmos[vdss]
print out_pair_vdsat

alter vdo dc = 0.3
op
let out_error_zero_pct = 100*(i(vdo)/(150*i(vxo))-1)
print out_error_zero_pct
.endc
