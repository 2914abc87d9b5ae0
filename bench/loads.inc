* loads.inc  Bias, reference, photodiode and next stage
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, reference and power-down pin
* ----------------------------------------------------------------------------

.include bias_source.inc
vref  vrefs 0 0.3
rref  vrefs vref 1k

* ----------------------------------------------------------------------------
* Photodiode and next stage
* ----------------------------------------------------------------------------

cdiode in 0 2p
rdiode in 0 1g
cload  out 0 5p
