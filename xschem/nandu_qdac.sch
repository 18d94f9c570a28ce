v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_qdac} -160 -260 0 0 0.6 0.6 {}
T {binary current sink from Vbias4: each LSB pulls n4 about 12 mV further below n1} -160 -200 0 0 0.25 0.25 {}
T {MNM takes 20 uA on 16 unit fingers (1 x 1 um, as mult): a 1.25 uA LSB and 18.75 uA at QCODE 15.
About 21 uA undamps the gyrator at tt and 85 C; ss_cold nulls its loss near 16 uA.
Every finger's source sits on its own unit switch, so each sees the same drop.} -160 -170 0 0 0.25 0.25 {}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=IB}
C {iopin.sym} -100 100 0 1 {name=p0 lab=VDD}
C {iopin.sym} -100 200 0 1 {name=p1 lab=VSS}
C {opin.sym} 900 -100 0 0 {name=p7 lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM
W=1 L=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS}
T {master, 20 uA on 16 fingers} 40 10 0 0 0.2 0.2 {}
N -100 -60 -20 -60 {lab=IB}
N -20 -60 -20 0 {lab=IB}
N -20 -60 20 -60 {lab=IB}
N 20 -60 20 -30 {lab=IB}
N 20 30 20 70 {lab=sm}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSM
W=1 L=0.15 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=VSS}
T {always-on switch copies} 40 110 0 0 0.2 0.2 {}
N -100 100 -20 100 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N -100 200 20 200 {lab=VSS}
N 20 200 220 200 {lab=VSS}
N 220 200 420 200 {lab=VSS}
N 420 200 620 200 {lab=VSS}
N 620 200 820 200 {lab=VSS}
N 20 -60 180 -60 {lab=IB}
N 180 -60 380 -60 {lab=IB}
N 380 -60 580 -60 {lab=IB}
N 580 -60 780 -60 {lab=IB}
N 180 -60 180 0 {lab=IB}
N 380 -60 380 0 {lab=IB}
N 580 -60 580 0 {lab=IB}
N 780 -60 780 0 {lab=IB}
N 220 -100 420 -100 {lab=IOUT}
N 420 -100 620 -100 {lab=IOUT}
N 620 -100 820 -100 {lab=IOUT}
N 820 -100 900 -100 {lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN0
W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VSS}
T {LSB, one unit finger, 1.25 uA} 240 10 0 0 0.2 0.2 {}
N 220 -30 220 -100 {lab=IOUT}
N 220 30 220 70 {lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MS0
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {unit source switch} 240 110 0 0 0.2 0.2 {}
C {ipin.sym} 140 100 0 0 {name=p3 lab=QCODE0}
N 140 100 180 100 {lab=QCODE0}
N 220 130 220 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
W=1 L=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
T {2 LSB} 440 10 0 0 0.2 0.2 {}
N 420 -30 420 -100 {lab=IOUT}
N 420 30 420 70 {lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS1
W=1 L=0.15 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l6 lab=VSS}
C {ipin.sym} 340 100 0 0 {name=p4 lab=QCODE1}
N 340 100 380 100 {lab=QCODE1}
N 420 130 420 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
W=1 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=VSS}
T {4 LSB} 640 10 0 0 0.2 0.2 {}
N 620 -30 620 -100 {lab=IOUT}
N 620 30 620 70 {lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS2
W=1 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
C {ipin.sym} 540 100 0 0 {name=p5 lab=QCODE2}
N 540 100 580 100 {lab=QCODE2}
N 620 130 620 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3
W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=VSS}
T {8 LSB} 840 10 0 0 0.2 0.2 {}
N 820 -30 820 -100 {lab=IOUT}
N 820 30 820 70 {lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MS3
W=1 L=0.15 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l10 lab=VSS}
C {ipin.sym} 740 100 0 0 {name=p6 lab=QCODE3}
N 740 100 780 100 {lab=QCODE3}
N 820 130 820 200 {lab=VSS}
