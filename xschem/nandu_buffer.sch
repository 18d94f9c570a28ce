v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=IN}
C {opin.sym} -300 -310 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5c0 lab=g}
C {lab_pin.sym} 0 30 0 1 {name=l5c1 lab=IN}
T {1 pF coupling, 30 times the follower's input capacitance} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MF
W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l6D lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l6G lab=g}
C {lab_pin.sym} 20 670 0 1 {name=l6S lab=OUT}
C {lab_pin.sym} 20 640 0 1 {name=l6B lab=OUT}
T {follower, about 20 mS at 2.2 mA, body on its source in deep n-well so no body effect costs gain} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MSK
W=75 L=0.5 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l7D lab=OUT}
C {lab_pin.sym} 380 320 0 0 {name=l7G lab=IB}
C {lab_pin.sym} 420 350 0 1 {name=l7S lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l7B lab=VSS}
T {1.5 mA sink, 75 times the master} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNM
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8D lab=IB}
C {lab_pin.sym} 780 0 0 0 {name=l8G lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l8S lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8B lab=VSS}
T {takes the 20 uA reference} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 960 0 0 {name=RG W=0.35 L=19.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 930 0 1 {name=l9P lab=g}
C {lab_pin.sym} 800 990 0 1 {name=l9M lab=gr}
C {lab_pin.sym} 780 960 0 0 {name=l9B lab=VSS}
T {20 kohm feeds the replica level to the gate, 20 ns with CC so it settles soon after power-up} 860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MR
W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l10D lab=gr}
C {lab_pin.sym} 1180 480 0 0 {name=l10G lab=gr}
C {lab_pin.sym} 1220 510 0 1 {name=l10S lab=sr}
C {lab_pin.sym} 1220 480 0 1 {name=l10B lab=sr}
T {replica of MF at the same current density, 20 uA, body on source like MF} 1260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 160 0 0 {name=RR W=0.35 L=37.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 130 0 1 {name=l11P lab=sr}
C {lab_pin.sym} 1600 190 0 1 {name=l11M lab=VSS}
C {lab_pin.sym} 1580 160 0 0 {name=l11B lab=VSS}
T {37.5 kohm carries the replica's share of the 0.7 V output level} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MNR
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l12D lab=rr}
C {lab_pin.sym} 1580 960 0 0 {name=l12G lab=IB}
C {lab_pin.sym} 1620 990 0 1 {name=l12S lab=VSS}
C {lab_pin.sym} 1620 960 0 1 {name=l12B lab=VSS}
T {20 uA for the PMOS mirror of the replica} 1660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 640 0 0 {name=MPR
W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l13D lab=rr}
C {lab_pin.sym} 1980 640 0 0 {name=l13G lab=rr}
C {lab_pin.sym} 2020 610 0 1 {name=l13S lab=VDD}
C {lab_pin.sym} 2020 640 0 1 {name=l13B lab=VDD}
T {PMOS master, wide for 0.15 V Vdsat} 2060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 320 0 0 {name=MPO
W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 350 0 1 {name=l14D lab=gr}
C {lab_pin.sym} 2380 320 0 0 {name=l14G lab=rr}
C {lab_pin.sym} 2420 290 0 1 {name=l14S lab=VDD}
C {lab_pin.sym} 2420 320 0 1 {name=l14B lab=VDD}
T {20 uA into the replica, saturated with the replica gate 0.3 V below VDD} 2460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l15c0 lab=gr}
C {lab_pin.sym} 2800 30 0 1 {name=l15c1 lab=VSS}
T {0.2 pF quiets the replica level} 2860 -10 0 0 0.2 0.2 {}
