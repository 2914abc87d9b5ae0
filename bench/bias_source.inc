* bias_source.inc  Bench bias source and power-down drive
* ============================================================================

ibias vdd ibias 1u
rbias vdd ibias 100meg
cbias vdd ibias 0.5p
rpd   pds pd 1k
