v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_fdac} -240 -660 0 0 0.6 0.6 {}
T {binary current sink on IB, folded by a PMOS mirror into IOUT for the M5 master} -240 -590 0 0 0.25 0.25 {}
T {Unit fingers are 1 x 1 um devices given as mult, which keeps the kit's width terms at one finger.} -240 -560 0 0 0.25 0.25 {}
T {master} -60 -480 0 0 0.4 0.4 {}
T {binary sink} 300 -480 0 0 0.4 0.4 {}
T {output mirror} 2000 -480 0 0 0.4 0.4 {}
N -240 -400 -200 -400 {lab=VDD}
N -200 -400 2060 -400 {lab=VDD}
N 2060 -400 2340 -400 {lab=VDD}
N -240 240 20 240 {lab=VSS}
N 20 240 340 240 {lab=VSS}
N 340 240 660 240 {lab=VSS}
N 660 240 940 240 {lab=VSS}
N 940 240 1220 240 {lab=VSS}
N 1220 240 1500 240 {lab=VSS}
N 1500 240 1780 240 {lab=VSS}
C {iopin.sym} -240 -400 0 1 {name=p0 lab=VDD}
C {iopin.sym} -240 240 0 1 {name=p1 lab=VSS}
C {ipin.sym} -120 -60 0 0 {name=p2 lab=IB}
C {ipin.sym} 560 120 0 0 {name=p3 lab=FCODE0}
C {ipin.sym} 840 120 0 0 {name=p4 lab=FCODE1}
C {ipin.sym} 1120 120 0 0 {name=p5 lab=FCODE2}
C {ipin.sym} 1400 120 0 0 {name=p6 lab=FCODE3}
C {ipin.sym} 1680 120 0 0 {name=p7 lab=FCODE4}
C {opin.sym} 2480 -200 0 0 {name=p8 lab=IOUT}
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
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS}
T {master at 20 uA, 23 unit fingers} 30 34 0 0 0.2 0.2 {}
T {LSB 0.89 uA at tt} 30 54 0 0 0.2 0.2 {}
N -120 -60 -20 -60 {lab=IB}
N -20 -60 -20 0 {lab=IB}
N -20 -60 20 -60 {lab=IB}
N 20 -60 20 -30 {lab=IB}
N 20 30 20 90 {lab=sm}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSM
W=1 L=0.15 nf=1 mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l2 lab=VSS}
T {always on, copies the unit switches} 30 154 0 0 0.2 0.2 {}
T {one per master finger} 30 174 0 0 0.2 0.2 {}
N -20 120 -200 120 {lab=VDD}
N -200 120 -200 -400 {lab=VDD}
N 20 150 20 240 {lab=VSS}
N 20 -60 300 -60 {lab=IB}
N 300 -60 620 -60 {lab=IB}
N 620 -60 900 -60 {lab=IB}
N 900 -60 1180 -60 {lab=IB}
N 1180 -60 1460 -60 {lab=IB}
N 1460 -60 1740 -60 {lab=IB}
N 300 -60 300 0 {lab=IB}
N 620 -60 620 0 {lab=IB}
N 900 -60 900 0 {lab=IB}
N 1180 -60 1180 0 {lab=IB}
N 1460 -60 1460 0 {lab=IB}
N 1740 -60 1740 0 {lab=IB}
N 340 -100 660 -100 {lab=sum}
N 660 -100 940 -100 {lab=sum}
N 940 -100 1220 -100 {lab=sum}
N 1220 -100 1500 -100 {lab=sum}
N 1500 -100 1780 -100 {lab=sum}
N 1780 -100 2060 -100 {lab=sum}
C {lab_wire.sym} 1920 -100 0 0 {name=l3 lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNB
W=1 L=1 nf=1 mult=130
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=l4 lab=VSS}
T {base, 130 unit fingers, 118 uA at tt} 350 34 0 0 0.2 0.2 {}
T {the lowest I6, which sets the bottom of the span} 350 54 0 0 0.2 0.2 {}
N 340 -30 340 -100 {lab=sum}
N 340 30 340 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN0
W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 0 0 1 {name=l5 lab=VSS}
T {LSB, one unit finger} 670 34 0 0 0.2 0.2 {}
T {0.89 uA at tt, about 2 MHz of notch} 670 54 0 0 0.2 0.2 {}
N 660 -30 660 -100 {lab=sum}
N 660 30 660 90 {lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MS0
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 120 0 1 {name=l6 lab=VSS}
T {source switch, one unit switch per finger} 670 154 0 0 0.2 0.2 {}
T {to give every finger the same drop} 670 174 0 0 0.2 0.2 {}
N 560 120 620 120 {lab=FCODE0}
N 660 150 660 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MN1
W=1 L=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 0 0 1 {name=l7 lab=VSS}
T {2 LSB} 950 34 0 0 0.2 0.2 {}
N 940 -30 940 -100 {lab=sum}
N 940 30 940 90 {lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=MS1
W=1 L=0.15 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 120 0 1 {name=l8 lab=VSS}
T {source switch, 2 unit switches} 950 154 0 0 0.2 0.2 {}
N 840 120 900 120 {lab=FCODE1}
N 940 150 940 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2
W=1 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l9 lab=VSS}
T {4 LSB} 1230 34 0 0 0.2 0.2 {}
N 1220 -30 1220 -100 {lab=sum}
N 1220 30 1220 90 {lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MS2
W=1 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l10 lab=VSS}
T {source switch, 4 unit switches} 1230 154 0 0 0.2 0.2 {}
N 1120 120 1180 120 {lab=FCODE2}
N 1220 150 1220 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MN3
W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 0 0 1 {name=l11 lab=VSS}
T {8 LSB} 1510 34 0 0 0.2 0.2 {}
N 1500 -30 1500 -100 {lab=sum}
N 1500 30 1500 90 {lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 120 0 0 {name=MS3
W=1 L=0.15 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 120 0 1 {name=l12 lab=VSS}
T {source switch, 8 unit switches} 1510 154 0 0 0.2 0.2 {}
N 1400 120 1460 120 {lab=FCODE3}
N 1500 150 1500 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MN4
W=1 L=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 0 0 1 {name=l13 lab=VSS}
T {16 LSB} 1790 34 0 0 0.2 0.2 {}
N 1780 -30 1780 -100 {lab=sum}
N 1780 30 1780 90 {lab=s4}
C {sky130_fd_pr/nfet_01v8.sym} 1760 120 0 0 {name=MS4
W=1 L=0.15 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 120 0 1 {name=l14 lab=VSS}
T {source switch, 16 unit switches} 1790 154 0 0 0.2 0.2 {}
N 1680 120 1740 120 {lab=FCODE4}
N 1780 150 1780 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -300 0 1 {name=MPD
W=20 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2060 -300 0 0 {name=l15 lab=VDD}
T {diode, folds the summed sink} 1880 -250 0 0 0.2 0.2 {}
T {into a source} 1880 -230 0 0 0.2 0.2 {}
N 2060 -330 2060 -400 {lab=VDD}
N 2060 -100 2060 -240 {lab=sum}
N 2060 -240 2060 -270 {lab=sum}
N 2060 -240 2140 -240 {lab=sum}
N 2140 -240 2140 -300 {lab=sum}
N 2100 -300 2140 -300 {lab=sum}
N 2140 -300 2300 -300 {lab=sum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -300 0 0 {name=MPO
W=20 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2340 -300 0 1 {name=l16 lab=VDD}
T {1:1 copy of MPD} 2370 -250 0 0 0.2 0.2 {}
T {output into the M5 master} 2370 -230 0 0 0.2 0.2 {}
N 2340 -330 2340 -400 {lab=VDD}
N 2340 -270 2340 -200 {lab=IOUT}
N 2340 -200 2480 -200 {lab=IOUT}
