* card_no_psd.spice  Model wrapper without the input noise
.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
ndut VDD VSS IBIAS VREF IN OUT PD pelora_fit
.ends pelora_tia_idle
.model pelora_fit pelora_tia zt=99.5k vos=-0.5m f0=3.2meg q=0.699 en_psd=5.6e-16
