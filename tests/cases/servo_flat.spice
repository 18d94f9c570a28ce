* flat core as extraction writes it: the servo output is xinput_PG3, M3 in two pieces
.subckt nandu_core VDD VSS FILT IB_IN
X0 FILT xinput_PG3 xinput_S3 xinput_S3 sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=150 l=0.15
X1 xinput_S3 xinput_PG3 FILT xinput_S3 sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=150 l=0.15
X2 xinput_PG3 xinput_ND VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=16 l=4
C0 xinput_PG3 VDD 3.6p
.ends
.subckt nandu_notch VDD VSS OUT IB
xcore VDD VSS OUT IB nandu_core
.ends
