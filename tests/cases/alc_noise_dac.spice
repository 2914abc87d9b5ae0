* alc_noise_dac.spice  Front end stand-in, cancelling DAC with 25 kOhm of noise
* ============================================================================
* An amplifier of gain 1e6 with 100 kOhm from OUT to IN. D6 high puts 7.94 uA
* into IN from a noiseless source. The bench's alc_code above 0 puts 25 kOhm
* from IN to VREF, whose 4kT/R over 1 kHz to 2 MHz is 1.1507 nA at 27 C.
* Its noise current also leaves VREF through the bench's 1 kOhm, so OUT sees
* it times 101 kOhm: 1.1622 nA at the input. A switch of ngspice would not
* do, since its resistance makes no noise here.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp  OUT  VSS VREF IN 1e6
rfb   IN   OUT 100k
bdac  VSS  IN  i = v(D6) > 0.6 ? 7.94u : 0
rdac  IN   VREF {alc_code > 0 ? 25k : 1e15}
.ends pelora_tia_fe
