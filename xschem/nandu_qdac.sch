v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=IB}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=QCODE0}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=QCODE1}
C {ipin.sym} -300 -250 0 0 {name=p5 lab=QCODE2}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=QCODE3}
C {opin.sym} -300 -190 0 0 {name=p7 lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM
W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8D lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l8G lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l8S lab=sm}
C {lab_pin.sym} 20 0 0 1 {name=l8B lab=VSS}
T {master at 20 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSM
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l9D lab=sm}
C {lab_pin.sym} -20 960 0 0 {name=l9G lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l9S lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l9B lab=VSS}
T {always-on copy of the unit switches} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MNB
W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l10D lab=sum}
C {lab_pin.sym} 380 640 0 0 {name=l10G lab=IB}
C {lab_pin.sym} 420 670 0 1 {name=l10S lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l10B lab=VSS}
T {20 uA base sets the lowest Vbias4} 460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MN0
W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l11D lab=sum}
C {lab_pin.sym} 780 320 0 0 {name=l11G lab=IB}
C {lab_pin.sym} 820 350 0 1 {name=l11S lab=s0}
C {lab_pin.sym} 820 320 0 1 {name=l11B lab=VSS}
T {LSB 2 uA, about 36 mV of Vbias4} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1
W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12D lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l12G lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l12S lab=s1}
C {lab_pin.sym} 1220 0 0 1 {name=l12B lab=VSS}
T {2 LSB} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN2
W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l13D lab=sum}
C {lab_pin.sym} 1180 960 0 0 {name=l13G lab=IB}
C {lab_pin.sym} 1220 990 0 1 {name=l13S lab=s2}
C {lab_pin.sym} 1220 960 0 1 {name=l13B lab=VSS}
T {4 LSB} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MN3
W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l14D lab=sum}
C {lab_pin.sym} 1580 640 0 0 {name=l14G lab=IB}
C {lab_pin.sym} 1620 670 0 1 {name=l14S lab=s3}
C {lab_pin.sym} 1620 640 0 1 {name=l14B lab=VSS}
T {8 LSB} 1660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MS0
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l15D lab=s0}
C {lab_pin.sym} 1980 320 0 0 {name=l15G lab=QCODE0}
C {lab_pin.sym} 2020 350 0 1 {name=l15S lab=VSS}
C {lab_pin.sym} 2020 320 0 1 {name=l15B lab=VSS}
T {source switch, full 1.8 V drive} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MS1
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l16D lab=s1}
C {lab_pin.sym} 2380 0 0 0 {name=l16G lab=QCODE1}
C {lab_pin.sym} 2420 30 0 1 {name=l16S lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l16B lab=VSS}
T {source switch} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MS2
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l17D lab=s2}
C {lab_pin.sym} 2380 960 0 0 {name=l17G lab=QCODE2}
C {lab_pin.sym} 2420 990 0 1 {name=l17S lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l17B lab=VSS}
T {source switch} 2460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MS3
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l18D lab=s3}
C {lab_pin.sym} 2780 640 0 0 {name=l18G lab=QCODE3}
C {lab_pin.sym} 2820 670 0 1 {name=l18S lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=l18B lab=VSS}
T {source switch} 2860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 320 0 0 {name=MPD
W=40 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3220 350 0 1 {name=l19D lab=sum}
C {lab_pin.sym} 3180 320 0 0 {name=l19G lab=sum}
C {lab_pin.sym} 3220 290 0 1 {name=l19S lab=VDD}
C {lab_pin.sym} 3220 320 0 1 {name=l19B lab=VDD}
T {folds the summed sink into a source} 3260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MPO
W=40 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l20D lab=IOUT}
C {lab_pin.sym} 3580 0 0 0 {name=l20G lab=sum}
C {lab_pin.sym} 3620 -30 0 1 {name=l20S lab=VDD}
C {lab_pin.sym} 3620 0 0 1 {name=l20B lab=VDD}
T {1:1 output, 40 um for a low Vdsat under the highest Vbias4} 3660 -10 0 0 0.2 0.2 {}
