* tian.inc  Loop gain from the two runs of a Tian probe
* ============================================================================
* Control lines. The probe is a voltage source from X (+) to Y (-) inside the
* loop and a current source into X. tian() takes V(X), V(Y) and the voltage
* source's current from the voltage-injection run, then the same three from
* the current-injection run, and returns the loop gain of Striving for
* Small-Signal Stability (IEEE Circuits and Devices Magazine, 2001),
* T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)) with v = V(X) and i the
* source's current in run 1 and run 2.
*
* The runs are checked by the probe's own voltage, which must be 1 V in the
* first and zero in the second, and the second must not be all zero. Any
* other pair, the two runs in the other order included, divides by zero, so
* the let fails and the bench prints no figure from it.

define tian_gain(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
define tian_runs(x1, y1, x2, y2, i2) (vecmax(mag(x1 - y1 - 1)) lt 1u)*(vecmax(mag(x2 - y2)) lt 1u)*(vecmin(mag(x2) + mag(i2)) gt 0)
define tian(x1, y1, i1, x2, y2, i2) tian_gain(x1, i1, x2, i2)/tian_runs(x1, y1, x2, y2, i2)
