v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=FILT}
C {iopin.sym} -300 -370 0 0 {name=p1 lab=N1}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=COARSE0}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=COARSE1}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CN model=cap_mim_m3_1 W=13.36 L=13.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5c0 lab=N1}
C {lab_pin.sym} 0 30 0 1 {name=l5c1 lab=FILT}
T {0.365 pF notch capacitor puts 1089 MHz mid-span at COARSE 1, top plate on n1} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CU0 model=cap_mim_m3_1 W=5.04 L=5.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l6c0 lab=u0}
C {lab_pin.sym} 0 670 0 1 {name=l6c1 lab=FILT}
T {54 fF unit, one coarse step of about 58 MHz} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS0
W=12.7 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7D lab=u0}
C {lab_pin.sym} 380 0 0 0 {name=l7G lab=COARSE0}
C {lab_pin.sym} 420 30 0 1 {name=l7S lab=N1}
C {lab_pin.sym} 420 0 0 1 {name=l7B lab=VSS}
T {switch on the n1 side, 100 ohm on is small beside the unit} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 960 0 0 {name=RU0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 930 0 1 {name=l8P lab=u0}
C {lab_pin.sym} 400 990 0 1 {name=l8M lab=N1}
C {lab_pin.sym} 380 960 0 0 {name=l8B lab=VSS}
T {50 kohm holds the open unit at the n1 level} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=CU1 model=cap_mim_m3_1 W=7.41 L=7.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l9c0 lab=u1}
C {lab_pin.sym} 800 510 0 1 {name=l9c1 lab=FILT}
T {0.114 pF unit, two coarse steps} 860 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MS1
W=25.3 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l10D lab=u1}
C {lab_pin.sym} 780 1120 0 0 {name=l10G lab=COARSE1}
C {lab_pin.sym} 820 1150 0 1 {name=l10S lab=N1}
C {lab_pin.sym} 820 1120 0 1 {name=l10B lab=VSS}
T {twice the bit-0 switch for the same loss} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RU1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 1 {name=l11P lab=u1}
C {lab_pin.sym} 1200 830 0 1 {name=l11M lab=N1}
C {lab_pin.sym} 1180 800 0 0 {name=l11B lab=VSS}
T {50 kohm holds the open unit at the n1 level} 1260 790 0 0 0.2 0.2 {}
