* gain_slow_fall.spice  Front end stand-in, slow only into the 100 kOhm range
* ============================================================================
* As gain_rc.spice, but the pole is 2 kOhm into 1 nF and the bench's 5 pF
* while GAIN is low and 200 Ohm while it is high, so OUT settles slowly only
* after GAIN falls, the second edge of each pair.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN  VSS 0.3
bx    x   VSS v = 0.3 + (v(GAIN) > 0.6 ? 25k : 100k)*(-i(vhold))
bpole x   OUT i = v(x, OUT)/(v(GAIN) > 0.6 ? 200 : 2k)
cpole OUT VSS 1n
.ends pelora_tia
