* mirror_fixture.inc  Bench bias and input-pair replica for the mirrors
* ============================================================================

* ----------------------------------------------------------------------------
* Bench bias
* ----------------------------------------------------------------------------
* The feedback OTAs' tail diode as in ota_miller, fed from a 1 uA bench source
* with 100 MOhm in parallel.

.subckt bench_bias VDD VSS BN
ibn VDD BN 1u
rbn VDD BN 100meg
xnb BN  BN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends bench_bias

* ----------------------------------------------------------------------------
* Input-pair replica
* ----------------------------------------------------------------------------
* Both PMOS of the front end's input pair with their gates at CM, as the
* tail mirror's load. Their drains sit at VSS.

.subckt pair_replica VSS CM TAIL
xpa VSS CM TAIL TAIL sg13_lv_pmos w=300u l=0.3u ng=30 m=1
xpb VSS CM TAIL TAIL sg13_lv_pmos w=300u l=0.3u ng=30 m=1
.ends pair_replica

* ----------------------------------------------------------------------------
* Pair probe
* ----------------------------------------------------------------------------
* A copy of acm_amp's M1 with its source at VSS. The control code sets vg, vd
* and vb to the pair's operating point and reads the copy's VDSAT, because
* the pair's own device keeps no name in an extracted netlist. Its size must
* follow acm_amp's M1.

.subckt pair_probe VSS
vg g  VSS 0
vd d  VSS 0
vb b  VSS 0
xm1 d g VSS b sg13_lv_nmos w=180u l=0.18u ng=18 m=1
.ends pair_probe
