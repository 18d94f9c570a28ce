* a flat extracted core with one device of each kind
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
X0 VDD xgyrator_g10 xgyrator_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1.5
X1 xinput_x xinput_vg2 FILT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 IB_GYR IB_GYR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X3 xbank_u0 COARSE0 N1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
X4 N1 VBIAS3 xgyrator_s5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5
.ends
