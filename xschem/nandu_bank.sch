v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_bank} -100 -340 0 0 0.6 0.6 {}
T {units switched on the n1 side, so the switch sees n1's small swing} -100 -280 0 0 0.25 0.25 {}
C {iopin.sym} -100 -200 0 1 {name=p0 lab=FILT}
C {iopin.sym} -100 200 0 1 {name=p1 lab=N1}
C {iopin.sym} -100 300 0 1 {name=p4 lab=VSS}
N -100 -200 0 -200 {lab=FILT}
N 0 -200 300 -200 {lab=FILT}
N 300 -200 600 -200 {lab=FILT}
N -100 200 0 200 {lab=N1}
N 0 200 300 200 {lab=N1}
N 300 200 400 200 {lab=N1}
N 400 200 600 200 {lab=N1}
N 600 200 700 200 {lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 2 0 {name=CN model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
T {0.46 pF notch capacitor, top plate on n1; large for a small branch reactance} 20 -20 0 0 0.2 0.2 {}
T {and so a small loss to trim} 20 0 0 0 0.2 0.2 {}
N 0 -200 0 -30 {lab=FILT}
N 0 30 0 200 {lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -80 2 0 {name=CU0 model=cap_mim_m3_1 W=5.66 L=5.66 MF=1 spiceprefix=X}
T {64 fF, one span down} 320 -100 0 0 0.2 0.2 {}
N 300 -200 300 -110 {lab=FILT}
N 300 -50 300 -20 {lab=u0}
N 300 -20 300 30 {lab=u0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 60 0 0 {name=MS0
W=18 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 300 60 0 1 {name=l1 lab=VSS}
T {switch, on-resistance well under the unit's reactance; low Vt, because its source sits at n1 (0.5 to 0.7 V)} 320 80 0 0 0.2 0.2 {}
C {ipin.sym} 200 60 0 0 {name=p2 lab=COARSE0}
N 200 60 260 60 {lab=COARSE0}
N 300 90 300 200 {lab=N1}
C {sky130_fd_pr/res_high_po.sym} 400 40 0 0 {name=RU0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 40 0 0 {name=l2 lab=VSS}
T {holds u0 at n1's level while the switch is off} 420 30 0 0 0.2 0.2 {}
N 300 -20 400 -20 {lab=u0}
N 400 -20 400 10 {lab=u0}
N 400 70 400 200 {lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -80 2 0 {name=CU1 model=cap_mim_m3_1 W=8.32 L=8.32 MF=1 spiceprefix=X}
T {0.14 pF, two spans down} 620 -100 0 0 0.2 0.2 {}
N 600 -200 600 -110 {lab=FILT}
N 600 -50 600 -20 {lab=u1}
N 600 -20 600 30 {lab=u1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 60 0 0 {name=MS1
W=36 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l3 lab=VSS}
T {switch, twice MS0 for the twice larger unit, low Vt as MS0} 620 80 0 0 0.2 0.2 {}
C {ipin.sym} 500 60 0 0 {name=p3 lab=COARSE1}
N 500 60 560 60 {lab=COARSE1}
N 600 90 600 200 {lab=N1}
C {sky130_fd_pr/res_high_po.sym} 700 40 0 0 {name=RU1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 40 0 0 {name=l4 lab=VSS}
N 600 -20 700 -20 {lab=u1}
N 700 -20 700 10 {lab=u1}
N 700 70 700 200 {lab=N1}
C {lab_wire.sym} 300 0 0 0 {name=l5 lab=u0}
C {lab_wire.sym} 600 0 0 0 {name=l6 lab=u1}
