* pelora_tia.spice  Pelora front end above the leaf cells
* ============================================================================
* Hand-written. pelora_tia_open keeps INN and FB of the core apart, so that
* the loop bench can open the transimpedance loop between them, and
* pelora_tia joins them at IN.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD
xopen VDD VSS IBIAS VREF IN IN OUT PD pelora_tia_open
.ends pelora_tia

.subckt pelora_tia_open VDD VSS IBIAS VREF INN FB OUT PD

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias VDD VSS IBIAS PD pdb it io ia tia_bias
xcore VDD VSS VREF INN FB OUT it io ia PD pdb tia_core

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* INN and FB leave the core 2.8 um apart on its left edge, so IN is a Metal3
* jumper about 3.2 um by 0.4 um (0.25 fF by the kit's area and fringe
* values), taken as 1 fF with its via stack.

xcw_in   INN  VSS cparasitic C=1f
xcw_out  OUT  VSS cparasitic C=20f
xcw_vref VREF VSS cparasitic C=10f
xcw_it   it   VSS cparasitic C=15f
xcw_io   io   VSS cparasitic C=15f
xcw_ia   ia   VSS cparasitic C=15f
xcw_pdb  pdb  VSS cparasitic C=10f

.ends pelora_tia_open
