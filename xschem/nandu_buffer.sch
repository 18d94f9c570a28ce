v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_buffer} -400 -600 0 0 0.6 0.6 {}
T {replica bias} -100 -520 0 0 0.4 0.4 {}
T {follower} 1100 -520 0 0 0.4 0.4 {}
N -400 -400 140 -400 {lab=VDD}
N 140 -400 180 -400 {lab=VDD}
N 180 -400 520 -400 {lab=VDD}
N 520 -400 560 -400 {lab=VDD}
N 560 -400 1320 -400 {lab=VDD}
N -400 400 -60 400 {lab=VSS}
N -60 400 -20 400 {lab=VSS}
N -20 400 180 400 {lab=VSS}
N 180 400 220 400 {lab=VSS}
N 220 400 460 400 {lab=VSS}
N 460 400 520 400 {lab=VSS}
N 520 400 700 400 {lab=VSS}
N 700 400 1320 400 {lab=VSS}
N 1320 400 1360 400 {lab=VSS}
C {iopin.sym} -400 -400 0 1 {name=p0 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p1 lab=VSS}
C {ipin.sym} 960 60 0 0 {name=p2 lab=IN}
C {opin.sym} 1500 100 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 220 0 0 {name=p4 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, 30 times the} 960 90 0 0 0.2 0.2 {}
T {follower input capacitance} 960 110 0 0 0.2 0.2 {}
N 960 60 1100 60 {lab=IN}
N 1100 60 1100 30 {lab=IN}
N 1100 -60 1100 -30 {lab=#net1}
N 1100 -60 1280 -60 {lab=#net1}
N 1280 -60 1280 0 {lab=#net1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MF
W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {follower, about 20 mS at 2.2 mA} 1390 -60 0 0 0.2 0.2 {}
T {body on source in deep n-well} 1390 -40 0 0 0.2 0.2 {}
T {to avoid body effect} 1390 -20 0 0 0.2 0.2 {}
N 1320 -400 1320 -30 {lab=VDD}
N 1320 30 1320 100 {lab=OUT}
N 1320 0 1360 0 {lab=OUT}
N 1360 0 1360 100 {lab=OUT}
N 1320 100 1360 100 {lab=OUT}
N 1360 100 1500 100 {lab=OUT}
N 1320 100 1320 270 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MSK
W=75 L=0.5 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l1 lab=IB}
T {1.5 mA sink, 75 times MNM} 1390 300 0 0 0.2 0.2 {}
N 1320 330 1320 400 {lab=VSS}
N 1320 300 1360 300 {lab=VSS}
N 1360 300 1360 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 1 {name=MNM
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {master, takes the 20 uA reference} -330 250 0 0 0.2 0.2 {}
N -300 220 -20 220 {lab=IB}
N -20 220 -20 270 {lab=IB}
N -20 220 60 220 {lab=IB}
N 60 220 60 300 {lab=IB}
N 20 300 60 300 {lab=IB}
N 60 300 140 300 {lab=IB}
N -20 330 -20 400 {lab=VSS}
N -20 300 -60 300 {lab=VSS}
N -60 300 -60 400 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -150 1 0 {name=RG W=0.35 L=19.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 -170 0 0 {name=l2 lab=VSS}
T {20 kohm brings the replica level to the MF gate} 860 -230 0 0 0.2 0.2 {}
T {20 ns with CC, settled soon after power-up} 860 -210 0 0 0.2 0.2 {}
N 700 -150 790 -150 {lab=#net2}
N 850 -150 1100 -150 {lab=#net1}
N 1100 -150 1100 -60 {lab=#net1}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MR
W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {replica of MF at the same current density} 240 -30 0 0 0.2 0.2 {}
T {20 uA, body on source as in MF} 240 -10 0 0 0.2 0.2 {}
N 520 -270 520 -150 {lab=#net2}
N 520 -150 520 -60 {lab=#net2}
N 520 -60 520 -30 {lab=#net2}
N 480 -60 520 -60 {lab=#net2}
N 480 -60 480 0 {lab=#net2}
N 520 -150 700 -150 {lab=#net2}
N 520 30 520 60 {lab=#net3}
N 520 0 560 0 {lab=#net3}
N 560 0 560 60 {lab=#net3}
N 520 60 560 60 {lab=#net3}
N 520 60 520 170 {lab=#net3}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RR W=0.35 L=37.4 model=res_high_po spiceprefix=X mult=1}
T {37.5 kohm carries the replica} 240 130 0 0 0.2 0.2 {}
T {share of the 0.7 V output level} 240 150 0 0 0.2 0.2 {}
N 520 230 520 400 {lab=VSS}
N 500 200 460 200 {lab=VSS}
N 460 200 460 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MNR
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {1:1 with MNM, 20 uA into MPR} 240 340 0 0 0.2 0.2 {}
N 180 330 180 400 {lab=VSS}
N 180 300 220 300 {lab=VSS}
N 220 300 220 400 {lab=VSS}
N 180 -240 180 270 {lab=#net4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 1 {name=MPR
W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {master, wide for 0.15 V Vdsat} -70 -310 0 0 0.2 0.2 {}
N 180 -400 180 -330 {lab=VDD}
N 180 -300 140 -300 {lab=VDD}
N 140 -300 140 -400 {lab=VDD}
N 180 -270 180 -240 {lab=#net4}
N 180 -240 240 -240 {lab=#net4}
N 240 -240 240 -300 {lab=#net4}
N 220 -300 240 -300 {lab=#net4}
N 240 -300 480 -300 {lab=#net4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MPO
W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {1:1 with MPR, 20 uA into MR} 650 -330 0 0 0.2 0.2 {}
T {saturated with the MR gate 0.3 V below VDD} 650 -310 0 0 0.2 0.2 {}
N 520 -400 520 -330 {lab=VDD}
N 520 -300 560 -300 {lab=VDD}
N 560 -300 560 -400 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF filters the replica level} 720 260 0 0 0.2 0.2 {}
N 700 -150 700 170 {lab=#net2}
N 700 230 700 400 {lab=VSS}
