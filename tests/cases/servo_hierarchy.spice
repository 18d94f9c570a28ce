* servo output PG3 inside a two-level netlist
.subckt stage VDD VSS FILT IB
XM3 FILT PG3 S3 S3 sky130_fd_pr__pfet_01v8 L=0.15 W=300 nf=100 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM4 FILT FILT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=210 nf=42 mult=1 m=1
XMB PG3 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 mult=1 m=1
XML2 PG3 ND VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 mult=1 m=1
XCF PG3 VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XRPG30 PG30 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=4 mult=1 m=1
XMX VSS PG30 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
.subckt core VDD VSS FILT IB
xinput VDD VSS FILT IB stage
.ends core
.subckt nandu_notch VDD VSS OUT IB
xcore VDD VSS OUT IB core
.ends
