* gain_short.spice  Front end stand-in with OUT forced by two sources
* ============================================================================
* The two sources disagree, so no operating point exists.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vlow  OUT VSS 0.3
vhigh OUT VSS 0.4
rfb   IN  OUT 100k
.ends pelora_tia
