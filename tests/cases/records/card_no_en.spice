* card_no_en.spice  Model wrapper without the input voltage noise
.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ndut VDD VSS IBIAS VREF IN OUT PD pelora_fit
.ends pelora_tia_idle
.model pelora_fit pelora_tia zt=99.5k vos=-0.5m f0=3.2meg q=0.699 in_psd=0.35e-24
