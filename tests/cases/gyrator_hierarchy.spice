* the core with its three cells; the gyrator cell holds M6, M7, M8 and the MOS capacitor
.subckt nandu_input VDD VSS RFIN FILT IB
XM1 x g1 s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
.ends
.subckt nandu_bank FILT N1 COARSE0 COARSE1 VSS
XMS0 u0 COARSE0 N1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=4
.ends
.subckt nandu_gyrator VDD VSS N1 IB VBIAS3 VBIAS4
XM8 n3 VBIAS4 n4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4
XM7 n4 N1 s7 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12
XMV n4 N1 n4 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
XM6 VDD n3 N1 N1 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=200 nf=20
XM5 N1 VBIAS3 s5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=10
.ends
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
xinput VDD VSS RFIN FILT IB_IN nandu_input
xbank FILT N1 COARSE0 COARSE1 VSS nandu_bank
xgyrator VDD VSS N1 IB_GYR VBIAS3 VBIAS4 nandu_gyrator
.ends
