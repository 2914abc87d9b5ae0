* alc_idle_dead.spice  ALC stand-in that draws no more in a search
* ============================================================================
* 400 kOhm across the supply draws 3 uA at 1.2 V, and IREF is fed from VDD
* by 0 V, so the bench's 1 uA sink and 100 MOhm add 1.012 uA. A search adds
* nothing.

.subckt alc_fe VDD VSS IN OUT IREF PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP
rload VDD  VSS  400k
vref  VDD  IREF 0
balc  VDD  VSS  i = 0
.ends alc_fe
