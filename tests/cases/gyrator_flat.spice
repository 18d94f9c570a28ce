* a flat extracted core: two fingers of M6 and M7, M8, the MOS capacitor and an input device
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
X0 VDD xgyrator_n3 N1 N1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
X1 xgyrator_s7 N1 xgyrator_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 N1 xgyrator_n3 VDD N1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
X3 xgyrator_n4 N1 xgyrator_s7 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X4 xgyrator_n3 VBIAS4 xgyrator_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X5 xgyrator_n4 N1 xgyrator_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X6 xinput_x xinput_vg2 FILT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
