* nandu-notch core

* Wire loads are estimated from the planned floorplan at 0.1 fF per um of
* 1 um metal 2 or metal 3 over field, with the lengths given below.
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
xinput VDD VSS RFIN FILT IB_IN nandu_input
xbank FILT N1 COARSE0 COARSE1 VSS nandu_bank
xgyrator VDD VSS N1 IB_GYR VBIAS3 VBIAS4 nandu_gyrator

* filt: 150 um from the M2 drain to the MIM array and on to the buffer edge
cwire_filt FILT VSS 15f
* n1: 60 um from the bank switches to M5, M6 and M7
cwire_n1 N1 VSS 6f
* rfin: 40 um from the pad edge to Cin
cwire_rfin RFIN VSS 4f
.ends nandu_core
