v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_qdac} -160 -260 0 0 0.6 0.6 {}
T {binary current sink from Vbias4: each LSB pulls n4 about 12 mV further below n1} -160 -200 0 0 0.25 0.25 {}
T {The full scale is Vbe / R, less the Vgs step of MF2 over MF1, mirrored onto 16 unit fingers:
it falls with temperature and with the high-resistor corner, where the gyrator's loss falls and
each LSB removes more of it: 15.6 uA at tt, 16.6 uA at ss_cold, 14.6 uA at ff_hot, 13.0 uA at tt,
85 C, 1.98 V and 11.8 uA with slow devices, high passives, 85 C, 1.98 V (schematic branch).
Every finger's source sits on its own unit switch, so each sees the same drop.} -160 -170 0 0 0.25 0.25 {}
T {IB master: the 20 uA of IB on 16 fingers, 1.25 uA a finger} -1300 260 0 0 0.2 0.2 {}
C {ipin.sym} -1300 -60 0 0 {name=p2 lab=IB}
C {iopin.sym} -1300 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} -1300 200 0 1 {name=p1 lab=VSS}
C {opin.sym} 900 -100 0 0 {name=p7 lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNQ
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
T {DAC master: the Vbe / R current on 16 fingers} 40 10 0 0 0.2 0.2 {}
N -380 -60 -20 -60 {lab=qm}
N -20 -60 -20 0 {lab=qm}
N -20 -60 20 -60 {lab=qm}
N 20 -60 20 -30 {lab=qm}
N 20 30 20 70 {lab=sq}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSQ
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
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=VDD}
N 20 130 20 200 {lab=VSS}
N -1300 200 20 200 {lab=VSS}
N 20 200 220 200 {lab=VSS}
N 220 200 420 200 {lab=VSS}
N 420 200 620 200 {lab=VSS}
N 620 200 820 200 {lab=VSS}
N 20 -60 180 -60 {lab=qm}
N 180 -60 380 -60 {lab=qm}
N 380 -60 580 -60 {lab=qm}
N 580 -60 780 -60 {lab=qm}
N 180 -60 180 0 {lab=qm}
N 380 -60 380 0 {lab=qm}
N 580 -60 580 0 {lab=qm}
N 780 -60 780 0 {lab=qm}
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
C {sky130_fd_pr/nfet_01v8.sym} -1200 0 0 0 {name=MNM
W=1 L=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1180 0 0 1 {name=l21 lab=VSS}
N -1300 -60 -1220 -60 {lab=IB}
N -1220 -60 -1220 0 {lab=IB}
N -1220 -60 -1180 -60 {lab=IB}
N -1180 -60 -1180 -30 {lab=IB}
N -1180 30 -1180 70 {lab=sm}
C {sky130_fd_pr/nfet_01v8.sym} -1200 100 0 0 {name=MSM
W=1 L=0.15 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1180 100 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -1220 100 0 0 {name=l23 lab=VDD}
T {switch copies} -1160 110 0 0 0.2 0.2 {}
N -1180 130 -1180 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=MNB
W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -980 0 0 1 {name=l24 lab=VSS}
T {one finger: 1.25 uA for the PNP} -960 10 0 0 0.2 0.2 {}
N -1180 -60 -1020 -60 {lab=IB}
N -1020 -60 -1020 0 {lab=IB}
N -980 -30 -980 -370 {lab=pb}
N -980 30 -980 200 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -400 0 0 {name=MPB
W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -980 -400 0 1 {name=l25 lab=VDD}
T {turns the PNP bias} -960 -390 0 0 0.2 0.2 {}
N -1020 -400 -1020 -340 {lab=pb}
N -1020 -340 -980 -340 {lab=pb}
N -980 -430 -980 -500 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -400 0 0 {name=MPE
W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -780 -400 0 1 {name=l26 lab=VDD}
T {1.25 uA into MF1 and the PNP} -760 -390 0 0 0.2 0.2 {}
N -980 -340 -840 -340 {lab=pb}
N -840 -340 -840 -400 {lab=pb}
N -840 -400 -820 -400 {lab=pb}
N -780 -430 -780 -500 {lab=VDD}
N -780 -370 -780 -230 {lab=g1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -200 0 0 {name=MF1
W=5 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -780 -200 0 1 {name=l27 lab=VSS}
T {level shift on the emitter; four fingers as MF2,
so MF2 runs 14 times denser and its Vgs step
(PTAT) steepens the fall of Vbe} -760 -190 0 0 0.2 0.2 {}
N -820 -200 -820 -260 {lab=g1}
N -820 -260 -780 -260 {lab=g1}
N -780 -170 -780 -30 {lab=e}
C {sky130_fd_pr/pnp_05v5.sym} -800 0 0 0 {name=QP
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} -820 0 0 0 {name=l28 lab=VSS}
T {Vbe, -1.7 mV/K} -760 40 0 0 0.2 0.2 {}
N -780 30 -780 200 {lab=VSS}
N -780 -260 -640 -260 {lab=g1}
N -640 -260 -640 -200 {lab=g1}
N -640 -200 -620 -200 {lab=g1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -200 0 0 {name=MF2
W=5 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -580 -200 0 1 {name=l29 lab=VSS}
T {copies Vbe less its step onto RQ} -560 -190 0 0 0.2 0.2 {}
N -580 -230 -580 -370 {lab=d2}
N -580 -170 -580 -30 {lab=r}
C {sky130_fd_pr/res_high_po.sym} -580 0 0 0 {name=RQ W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 0 0 0 {name=l30 lab=VSS}
T {sets the full scale: 84 um is the shortest at which slow devices,
high passives, 85 C and 1.98 V settle at COARSE 0, and the ff_hot
trim still finds 30 dB; 0.69 um wide, so the poly width corner moves it little} -560 10 0 0 0.2 0.2 {}
N -580 30 -580 200 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -400 0 0 {name=MPQ
W=8 L=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -580 -400 0 1 {name=l31 lab=VDD}
T {160 / 2: low Vsg, so MF2 keeps 90 mV
over Vdsat at ss, -40 C, 1.62 V} -560 -390 0 0 0.2 0.2 {}
N -620 -400 -620 -340 {lab=d2}
N -620 -340 -580 -340 {lab=d2}
N -580 -430 -580 -500 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=MPQ2
W=8 L=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -380 -400 0 1 {name=l32 lab=VDD}
T {L = 2 um holds the copy against VDD} -360 -390 0 0 0.2 0.2 {}
N -580 -340 -440 -340 {lab=d2}
N -440 -340 -440 -400 {lab=d2}
N -440 -400 -420 -400 {lab=d2}
N -380 -430 -380 -500 {lab=VDD}
N -380 -370 -380 -60 {lab=qm}
N -1300 -500 -380 -500 {lab=VDD}
