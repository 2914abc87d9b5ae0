* ac.sp  Transimpedance response at zero and full-scale photocurrent
* ============================================================================
* The photocurrent source sees the photodiode's 2 pF and 1 GOhm at IN. Its
* 1 A AC amplitude makes V(OUT) read directly in ohms. Full scale, ifs, is
* 4 uA, or 16 uA in the 25 kOhm range, and keeps the figure names of 4 uA.

.param vdd=1.2
.include fixture.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.save v(out)

.control

* ----------------------------------------------------------------------------
* Dark
* ----------------------------------------------------------------------------

ac dec 50 1k 1g
let zt_db = db(v(out))
meas ac zt_lf_db find zt_db at=1k
meas ac zt_max_db max zt_db
let zt_3db = zt_lf_db - 3
meas ac f_3db_hz when zt_db = zt_3db fall=1
let bw_mhz    = f_3db_hz/1e6
let peak_0_db = zt_max_db - zt_lf_db
let zt_0_kohm = 10^(zt_lf_db/20)/1000
print bw_mhz peak_0_db zt_0_kohm

* ----------------------------------------------------------------------------
* Full scale
* ----------------------------------------------------------------------------

alter iph dc = ifs
ac dec 50 1k 1g
let zt_db = db(v(out))
meas ac zt_lf_db find zt_db at=1k
meas ac zt_max_db max zt_db
let zt_3db = zt_lf_db - 3
meas ac f_3db_hz when zt_db = zt_3db fall=1
let bw_mhz    = f_3db_hz/1e6
let peak_4_db = zt_max_db - zt_lf_db
let zt_4_kohm = 10^(zt_lf_db/20)/1000
print bw_mhz peak_4_db zt_4_kohm
.endc
.end
