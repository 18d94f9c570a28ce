* nandu-notch core

* The core is drawn as one cell, so its wires come from the extraction
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
xinput VDD VSS RFIN FILT IB_IN nandu_input
xbank FILT N1 COARSE0 COARSE1 VSS nandu_bank
xgyrator VDD VSS N1 IB_GYR VBIAS3 VBIAS4 nandu_gyrator
.ends nandu_core
