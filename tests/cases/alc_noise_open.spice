* alc_noise_open.spice  Front end stand-in, DAC that cancels nothing
* ============================================================================
* An amplifier of gain 1e6 with 100 kOhm from OUT to IN. D6 high puts no
* current into IN, and the bench's alc_code above 0 only puts 25 kOhm from IN
* to VREF, so OUT moves by 794 mV.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp  OUT  VSS VREF IN 1e6
rfb   IN   OUT 100k
bdac  VSS  IN  i = 0
rdac  IN   VREF {alc_code > 0 ? 25k : 1e15}
.ends pelora_tia_fe
