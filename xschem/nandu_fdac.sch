v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=IB}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=FCODE0}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=FCODE1}
C {ipin.sym} -300 -250 0 0 {name=p5 lab=FCODE2}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=FCODE3}
C {ipin.sym} -300 -190 0 0 {name=p7 lab=FCODE4}
C {opin.sym} -300 -160 0 0 {name=p8 lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM
W=1 L=1 nf=1 mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9D lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l9G lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l9S lab=sm}
C {lab_pin.sym} 20 0 0 1 {name=l9B lab=VSS}
T {master at 20 uA: 23 unit fingers (1 x 1 um, as mult, so the kit's width terms see one finger), LSB 0.89 uA at tt} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSM
W=1 L=0.15 nf=1 mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l10D lab=sm}
C {lab_pin.sym} -20 960 0 0 {name=l10G lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l10S lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l10B lab=VSS}
T {always-on copy of the unit switches, one per master finger} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MNB
W=1 L=1 nf=1 mult=130
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l11D lab=sum}
C {lab_pin.sym} 380 640 0 0 {name=l11G lab=IB}
C {lab_pin.sym} 420 670 0 1 {name=l11S lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l11B lab=VSS}
T {base of 130 unit fingers, 118 uA at tt: the lowest I6 sets the bottom of the span} 460 630 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 820 290 0 1 {name=l12D lab=sum}
C {lab_pin.sym} 780 320 0 0 {name=l12G lab=IB}
C {lab_pin.sym} 820 350 0 1 {name=l12S lab=s0}
C {lab_pin.sym} 820 320 0 1 {name=l12B lab=VSS}
T {LSB, one unit finger: 0.89 uA, about 2 MHz of notch at tt} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1
W=1 L=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13D lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l13G lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l13S lab=s1}
C {lab_pin.sym} 1220 0 0 1 {name=l13B lab=VSS}
T {2 LSB} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN2
W=1 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l14D lab=sum}
C {lab_pin.sym} 1180 960 0 0 {name=l14G lab=IB}
C {lab_pin.sym} 1220 990 0 1 {name=l14S lab=s2}
C {lab_pin.sym} 1220 960 0 1 {name=l14B lab=VSS}
T {4 LSB} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MN3
W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l15D lab=sum}
C {lab_pin.sym} 1580 640 0 0 {name=l15G lab=IB}
C {lab_pin.sym} 1620 670 0 1 {name=l15S lab=s3}
C {lab_pin.sym} 1620 640 0 1 {name=l15B lab=VSS}
T {8 LSB} 1660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MN4
W=1 L=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l16D lab=sum}
C {lab_pin.sym} 1980 320 0 0 {name=l16G lab=IB}
C {lab_pin.sym} 2020 350 0 1 {name=l16S lab=s4}
C {lab_pin.sym} 2020 320 0 1 {name=l16B lab=VSS}
T {16 LSB} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MS0
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17D lab=s0}
C {lab_pin.sym} 2380 0 0 0 {name=l17G lab=FCODE0}
C {lab_pin.sym} 2420 30 0 1 {name=l17S lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l17B lab=VSS}
T {source switch, one unit switch per finger, so every finger sees the same drop} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MS1
W=1 L=0.15 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l18D lab=s1}
C {lab_pin.sym} 2380 960 0 0 {name=l18G lab=FCODE1}
C {lab_pin.sym} 2420 990 0 1 {name=l18S lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l18B lab=VSS}
T {source switch} 2460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MS2
W=1 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l19D lab=s2}
C {lab_pin.sym} 2780 640 0 0 {name=l19G lab=FCODE2}
C {lab_pin.sym} 2820 670 0 1 {name=l19S lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=l19B lab=VSS}
T {source switch} 2860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MS3
W=1 L=0.15 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l20D lab=s3}
C {lab_pin.sym} 3180 320 0 0 {name=l20G lab=FCODE3}
C {lab_pin.sym} 3220 350 0 1 {name=l20S lab=VSS}
C {lab_pin.sym} 3220 320 0 1 {name=l20B lab=VSS}
T {source switch} 3260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MS4
W=1 L=0.15 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l21D lab=s4}
C {lab_pin.sym} 3580 0 0 0 {name=l21G lab=FCODE4}
C {lab_pin.sym} 3620 30 0 1 {name=l21S lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l21B lab=VSS}
T {source switch, 16 unit switches} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 960 0 0 {name=MPD
W=20 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3620 990 0 1 {name=l22D lab=sum}
C {lab_pin.sym} 3580 960 0 0 {name=l22G lab=sum}
C {lab_pin.sym} 3620 930 0 1 {name=l22S lab=VDD}
C {lab_pin.sym} 3620 960 0 1 {name=l22B lab=VDD}
T {folds the summed sink into a source} 3660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 640 0 0 {name=MPO
W=20 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l23D lab=IOUT}
C {lab_pin.sym} 3980 640 0 0 {name=l23G lab=sum}
C {lab_pin.sym} 4020 610 0 1 {name=l23S lab=VDD}
C {lab_pin.sym} 4020 640 0 1 {name=l23B lab=VDD}
T {1:1 output into the M5 master} 4060 630 0 0 0.2 0.2 {}
