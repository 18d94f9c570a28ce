v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1140 0 0 {name=p3 lab=IREF}
C {opin.sym} -600 -1110 0 0 {name=p4 lab=IB_IN}
C {opin.sym} -600 -1080 0 0 {name=p5 lab=IB_BUF}
C {opin.sym} -600 -1050 0 0 {name=p6 lab=IB_GYR}
C {opin.sym} -600 -1020 0 0 {name=p7 lab=IB_FDAC}
C {opin.sym} -600 -990 0 0 {name=p8 lab=IB_QDAC}
T {nandu_bias} -600 -1480 0 0 0.6 0.6 {}
T {Output K: units 1 to K of each output take gate pc (IREF share), the others take pr (R share). Default K=2.} -600 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MNREF1
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -1170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} -20 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=MNREF2
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -1230 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 280 -1200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 -1170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -1200 0 1 {name=l8 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 280 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MNREF3
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 580 -1200 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 620 -1170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -1200 0 1 {name=l12 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 580 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1200 0 0 {name=MNREF4
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -1230 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 880 -1200 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 920 -1170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -1200 0 1 {name=l16 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 880 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1200 0 0 {name=MNREF5
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} 1180 -1200 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1220 -1170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -1200 0 1 {name=l20 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 1180 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1200 0 0 {name=MNREF6
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 -1230 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} 1480 -1200 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 1520 -1170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 -1200 0 1 {name=l24 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 1480 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MNREF7
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -1230 0 1 {name=l25 lab=IREF}
C {lab_pin.sym} 1780 -1200 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 1820 -1170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 -1200 0 1 {name=l28 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 1780 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1200 0 0 {name=MNREF8
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -1230 0 1 {name=l29 lab=IREF}
C {lab_pin.sym} 2080 -1200 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 2120 -1170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 -1200 0 1 {name=l32 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 2080 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1200 0 0 {name=MNREF9
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 1 {name=l33 lab=IREF}
C {lab_pin.sym} 2380 -1200 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 2420 -1170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 -1200 0 1 {name=l36 lab=VSS}
T {IREF diode, 1 of 9 units
at 1.2 uA, L=4 for mirror
accuracy} 2380 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1200 0 0 {name=MNC1
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2720 -1230 0 1 {name=l37 lab=pc}
C {lab_pin.sym} 2680 -1200 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 2720 -1170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2720 -1200 0 1 {name=l40 lab=VSS}
T {1 of 4 units, 9:4 of the
11 uA pin current (10 uA
plus the source 1 Mohm)
gives 5 uA into pc} 2680 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1200 0 0 {name=MNC2
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3020 -1230 0 1 {name=l41 lab=pc}
C {lab_pin.sym} 2980 -1200 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 3020 -1170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 3020 -1200 0 1 {name=l44 lab=VSS}
T {1 of 4 units, 9:4 of the
11 uA pin current (10 uA
plus the source 1 Mohm)
gives 5 uA into pc} 2980 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1200 0 0 {name=MNC3
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3320 -1230 0 1 {name=l45 lab=pc}
C {lab_pin.sym} 3280 -1200 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 3320 -1170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3320 -1200 0 1 {name=l48 lab=VSS}
T {1 of 4 units, 9:4 of the
11 uA pin current (10 uA
plus the source 1 Mohm)
gives 5 uA into pc} 3280 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1200 0 0 {name=MNC4
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3620 -1230 0 1 {name=l49 lab=pc}
C {lab_pin.sym} 3580 -1200 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 3620 -1170 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3620 -1200 0 1 {name=l52 lab=VSS}
T {1 of 4 units, 9:4 of the
11 uA pin current (10 uA
plus the source 1 Mohm)
gives 5 uA into pc} 3580 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -1200 0 0 {name=MNBC1
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3920 -1230 0 1 {name=l53 lab=pcas}
C {lab_pin.sym} 3880 -1200 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 3920 -1170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3920 -1200 0 1 {name=l56 lab=VSS}
T {1 of 2 units, IREF half of
the 5 uA pcas current} 3880 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -1200 0 0 {name=MNBC2
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 -1230 0 1 {name=l57 lab=pcas}
C {lab_pin.sym} 4180 -1200 0 0 {name=l58 lab=IREF}
C {lab_pin.sym} 4220 -1170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 4220 -1200 0 1 {name=l60 lab=VSS}
T {1 of 2 units, IREF half of
the 5 uA pcas current} 4180 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -1200 0 0 {name=MPC
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4520 -1230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 4480 -1200 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 4520 -1170 0 1 {name=l63 lab=mid_c}
C {lab_pin.sym} 4520 -1200 0 1 {name=l64 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 4480 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -1200 0 0 {name=MPCC
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4820 -1230 0 1 {name=l65 lab=mid_c}
C {lab_pin.sym} 4780 -1200 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 4820 -1170 0 1 {name=l67 lab=pc}
C {lab_pin.sym} 4820 -1200 0 1 {name=l68 lab=VDD}
T {5 uA cascode at the output
cascode density} 4780 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNG1
W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l69 lab=nr}
C {lab_pin.sym} -20 -800 0 0 {name=l70 lab=nr}
C {lab_pin.sym} 20 -770 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 -800 0 1 {name=l72 lab=VSS}
T {generator diode, W/L=1 at
5 uA, 0.2 V overdrive} -20 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MNG2A
W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l73 lab=pr}
C {lab_pin.sym} 280 -800 0 0 {name=l74 lab=nr}
C {lab_pin.sym} 320 -770 0 1 {name=l75 lab=rref}
C {lab_pin.sym} 320 -800 0 1 {name=l76 lab=VSS}
T {1 of 4 units, K=4 against
MNG1 sets the constant-gm
ratio} 280 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MNG2B
W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l77 lab=pr}
C {lab_pin.sym} 580 -800 0 0 {name=l78 lab=nr}
C {lab_pin.sym} 620 -770 0 1 {name=l79 lab=rref}
C {lab_pin.sym} 620 -800 0 1 {name=l80 lab=VSS}
T {1 of 4 units, K=4 against
MNG1 sets the constant-gm
ratio} 580 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MNG2C
W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l81 lab=pr}
C {lab_pin.sym} 880 -800 0 0 {name=l82 lab=nr}
C {lab_pin.sym} 920 -770 0 1 {name=l83 lab=rref}
C {lab_pin.sym} 920 -800 0 1 {name=l84 lab=VSS}
T {1 of 4 units, K=4 against
MNG1 sets the constant-gm
ratio} 880 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MNG2D
W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l85 lab=pr}
C {lab_pin.sym} 1180 -800 0 0 {name=l86 lab=nr}
C {lab_pin.sym} 1220 -770 0 1 {name=l87 lab=rref}
C {lab_pin.sym} 1220 -800 0 1 {name=l88 lab=VSS}
T {1 of 4 units, K=4 against
MNG1 sets the constant-gm
ratio} 1180 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -800 0 0 {name=RREF W=0.69 L=38.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -830 0 1 {name=l89 lab=rref}
C {lab_pin.sym} 1500 -770 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1480 -800 0 0 {name=l91 lab=VSS}
T {18.5 kohm at tt, L set so
the R share equals the
IREF share at tt} 1480 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=MPG1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l93 lab=pr}
C {lab_pin.sym} 1820 -770 0 1 {name=l94 lab=mid_g1}
C {lab_pin.sym} 1820 -800 0 1 {name=l95 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 1780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -800 0 0 {name=MPG1C
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 1 {name=l96 lab=mid_g1}
C {lab_pin.sym} 2080 -800 0 0 {name=l97 lab=pcas}
C {lab_pin.sym} 2120 -770 0 1 {name=l98 lab=nr}
C {lab_pin.sym} 2120 -800 0 1 {name=l99 lab=VDD}
T {5 uA cascode at the output
cascode density} 2080 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=MPG2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l101 lab=pr}
C {lab_pin.sym} 2420 -770 0 1 {name=l102 lab=mid_g2}
C {lab_pin.sym} 2420 -800 0 1 {name=l103 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 2380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -800 0 0 {name=MPG2C
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 1 {name=l104 lab=mid_g2}
C {lab_pin.sym} 2680 -800 0 0 {name=l105 lab=pcas}
C {lab_pin.sym} 2720 -770 0 1 {name=l106 lab=pr}
C {lab_pin.sym} 2720 -800 0 1 {name=l107 lab=VDD}
T {5 uA cascode at the output
cascode density} 2680 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MSU1
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l110 lab=start}
C {lab_pin.sym} 20 -400 0 1 {name=l111 lab=VDD}
T {long weak pull-up, 0.5 uA
at tt and 0.85 uA at
ff_hot} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MSU2
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l112 lab=start}
C {lab_pin.sym} 280 -400 0 0 {name=l113 lab=nr}
C {lab_pin.sym} 320 -370 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l115 lab=VSS}
T {sinks the pull-up with
margin once nr is up} 280 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MSU3
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l116 lab=pr}
C {lab_pin.sym} 580 -400 0 0 {name=l117 lab=start}
C {lab_pin.sym} 620 -370 0 1 {name=l118 lab=nr}
C {lab_pin.sym} 620 -400 0 1 {name=l119 lab=VSS}
T {kick, pulls pr down and
lifts nr while start is
high} 580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNBR
W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l120 lab=pcas}
C {lab_pin.sym} 1180 -400 0 0 {name=l121 lab=nr}
C {lab_pin.sym} 1220 -370 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l123 lab=VSS}
T {half of MNG1, R half of
the 5 uA pcas current} 1180 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MPB
W=1.2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l125 lab=pcas}
C {lab_pin.sym} 1520 -370 0 1 {name=l126 lab=pcas}
C {lab_pin.sym} 1520 -400 0 1 {name=l127 lab=VDD}
T {W=1.2 L=2 leaves 0.32 V
across the units at tt,
0.24 V at ss_cold} 1480 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MUIN1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l129 lab=pc}
C {lab_pin.sym} 20 30 0 1 {name=l130 lab=mid_in}
C {lab_pin.sym} 20 0 0 1 {name=l131 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MUIN2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l133 lab=pc}
C {lab_pin.sym} 320 30 0 1 {name=l134 lab=mid_in}
C {lab_pin.sym} 320 0 0 1 {name=l135 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MUIN3
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l137 lab=pr}
C {lab_pin.sym} 20 330 0 1 {name=l138 lab=mid_in}
C {lab_pin.sym} 20 300 0 1 {name=l139 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MUIN4
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l141 lab=pr}
C {lab_pin.sym} 320 330 0 1 {name=l142 lab=mid_in}
C {lab_pin.sym} 320 300 0 1 {name=l143 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 280 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MCIN
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l144 lab=mid_in}
C {lab_pin.sym} 580 0 0 0 {name=l145 lab=pcas}
C {lab_pin.sym} 620 30 0 1 {name=l146 lab=IB_IN}
C {lab_pin.sym} 620 0 0 1 {name=l147 lab=VDD}
T {20 uA cascode, four 5 uA
fingers, 6 Mohm output at
tt} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MUBUF1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l149 lab=pc}
C {lab_pin.sym} 1520 30 0 1 {name=l150 lab=mid_buf}
C {lab_pin.sym} 1520 0 0 1 {name=l151 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MUBUF2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l153 lab=pc}
C {lab_pin.sym} 1820 30 0 1 {name=l154 lab=mid_buf}
C {lab_pin.sym} 1820 0 0 1 {name=l155 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 1780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MUBUF3
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l157 lab=pr}
C {lab_pin.sym} 1520 330 0 1 {name=l158 lab=mid_buf}
C {lab_pin.sym} 1520 300 0 1 {name=l159 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 1480 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MUBUF4
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l161 lab=pr}
C {lab_pin.sym} 1820 330 0 1 {name=l162 lab=mid_buf}
C {lab_pin.sym} 1820 300 0 1 {name=l163 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 1780 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MCBUF
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l164 lab=mid_buf}
C {lab_pin.sym} 2080 0 0 0 {name=l165 lab=pcas}
C {lab_pin.sym} 2120 30 0 1 {name=l166 lab=IB_BUF}
C {lab_pin.sym} 2120 0 0 1 {name=l167 lab=VDD}
T {20 uA cascode, four 5 uA
fingers, 6 Mohm output at
tt} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MUGYR1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l169 lab=pc}
C {lab_pin.sym} 3020 30 0 1 {name=l170 lab=mid_gyr}
C {lab_pin.sym} 3020 0 0 1 {name=l171 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 2980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MUGYR2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l173 lab=pc}
C {lab_pin.sym} 3320 30 0 1 {name=l174 lab=mid_gyr}
C {lab_pin.sym} 3320 0 0 1 {name=l175 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 3280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 300 0 0 {name=MUGYR3
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l177 lab=pr}
C {lab_pin.sym} 3020 330 0 1 {name=l178 lab=mid_gyr}
C {lab_pin.sym} 3020 300 0 1 {name=l179 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 2980 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 300 0 0 {name=MUGYR4
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 3280 300 0 0 {name=l181 lab=pr}
C {lab_pin.sym} 3320 330 0 1 {name=l182 lab=mid_gyr}
C {lab_pin.sym} 3320 300 0 1 {name=l183 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 3280 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MCGYR
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l184 lab=mid_gyr}
C {lab_pin.sym} 3580 0 0 0 {name=l185 lab=pcas}
C {lab_pin.sym} 3620 30 0 1 {name=l186 lab=IB_GYR}
C {lab_pin.sym} 3620 0 0 1 {name=l187 lab=VDD}
T {20 uA cascode, four 5 uA
fingers, 6 Mohm output at
tt} 3580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=MUFDAC1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l189 lab=pc}
C {lab_pin.sym} 4520 30 0 1 {name=l190 lab=mid_fdac}
C {lab_pin.sym} 4520 0 0 1 {name=l191 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 4480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MUFDAC2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 4780 0 0 0 {name=l193 lab=pc}
C {lab_pin.sym} 4820 30 0 1 {name=l194 lab=mid_fdac}
C {lab_pin.sym} 4820 0 0 1 {name=l195 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 4780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 300 0 0 {name=MUFDAC3
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 4480 300 0 0 {name=l197 lab=pr}
C {lab_pin.sym} 4520 330 0 1 {name=l198 lab=mid_fdac}
C {lab_pin.sym} 4520 300 0 1 {name=l199 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 4480 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 300 0 0 {name=MUFDAC4
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 4780 300 0 0 {name=l201 lab=pr}
C {lab_pin.sym} 4820 330 0 1 {name=l202 lab=mid_fdac}
C {lab_pin.sym} 4820 300 0 1 {name=l203 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 4780 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=MCFDAC
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l204 lab=mid_fdac}
C {lab_pin.sym} 5080 0 0 0 {name=l205 lab=pcas}
C {lab_pin.sym} 5120 30 0 1 {name=l206 lab=IB_FDAC}
C {lab_pin.sym} 5120 0 0 1 {name=l207 lab=VDD}
T {20 uA cascode, four 5 uA
fingers, 6 Mohm output at
tt} 5080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 0 0 0 {name=MUQDAC1
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 5980 0 0 0 {name=l209 lab=pc}
C {lab_pin.sym} 6020 30 0 1 {name=l210 lab=mid_qdac}
C {lab_pin.sym} 6020 0 0 1 {name=l211 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 5980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 0 0 0 {name=MUQDAC2
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 6280 0 0 0 {name=l213 lab=pc}
C {lab_pin.sym} 6320 30 0 1 {name=l214 lab=mid_qdac}
C {lab_pin.sym} 6320 0 0 1 {name=l215 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 6280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 300 0 0 {name=MUQDAC3
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6020 270 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 5980 300 0 0 {name=l217 lab=pr}
C {lab_pin.sym} 6020 330 0 1 {name=l218 lab=mid_qdac}
C {lab_pin.sym} 6020 300 0 1 {name=l219 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 5980 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 300 0 0 {name=MUQDAC4
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6320 270 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 6280 300 0 0 {name=l221 lab=pr}
C {lab_pin.sym} 6320 330 0 1 {name=l222 lab=mid_qdac}
C {lab_pin.sym} 6320 300 0 1 {name=l223 lab=VDD}
T {5 uA unit, W=8 L=1 keeps
Vdsat at 0.15 V for 1.62 V
headroom} 6280 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 0 0 0 {name=MCQDAC
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=l224 lab=mid_qdac}
C {lab_pin.sym} 6580 0 0 0 {name=l225 lab=pcas}
C {lab_pin.sym} 6620 30 0 1 {name=l226 lab=IB_QDAC}
C {lab_pin.sym} 6620 0 0 1 {name=l227 lab=VDD}
T {20 uA cascode, four 5 uA
fingers, 6 Mohm output at
tt} 6580 45 0 0 0.2 0.2 {}
