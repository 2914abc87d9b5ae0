* tia_quiet.spice  Front end stand-in, ideal amplifier and 100 kOhm
* ============================================================================
* The amplifier takes its 0.3 V from an internal source rather than VREF, to
* keep the noise of the bench's 1 kOhm reference resistor out of the figure.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vhold hold VSS 0.3
eamp  OUT  VSS hold IN 1meg
rfb   IN   OUT 100k
.ends pelora_tia_fe
