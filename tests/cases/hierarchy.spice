* two-level netlist for the device walk
.subckt leaf A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=5 mult=1 m=1
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt top VDD VSS IN
xleft IN VDD VSS leaf
xright VDD IN VSS leaf
XMP VDD IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends
