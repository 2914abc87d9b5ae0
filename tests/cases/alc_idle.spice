* alc_idle.spice  ALC stand-in, 3 uA idle and 2 uA more in a search
* ============================================================================
* 400 kOhm across the supply draws 3 uA at 1.2 V, and IREF is fed from VDD
* by 0 V, so the bench's 1 uA sink and 100 MOhm add 1.012 uA. ALC and HALF
* high add 2 uA.

.subckt alc_fe VDD VSS IN OUT IREF PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP
rload VDD  VSS  400k
vref  VDD  IREF 0
balc  VDD  VSS  i = v(ALC) > 0.6 && v(HALF) > 0.6 ? 2u : 0
.ends alc_fe
