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
