* sources.inc  Bench sources and loads around the front end
* ============================================================================

vdd vdd 0 {vdd}
vss vss 0 0
.include loads.inc
