v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_input cascode input stage with its DC servo} -100 -1200 0 0 0.4 0.4 {}
T {bias masters} 200 -1100 0 0 0.3 0.3 {}
T {signal path} 1800 -1100 0 0 0.3 0.3 {}
T {servo} 2600 -1100 0 0 0.3 0.3 {}
N -100 -1000 280 -1000 {lab=VDD}
N 280 -1000 720 -1000 {lab=VDD}
N 720 -1000 1120 -1000 {lab=VDD}
N 1120 -1000 1820 -1000 {lab=VDD}
N 1820 -1000 2120 -1000 {lab=VDD}
N 2120 -1000 2750 -1000 {lab=VDD}
N 2750 -1000 3220 -1000 {lab=VDD}
N 3220 -1000 3400 -1000 {lab=VDD}
N -100 800 280 800 {lab=VSS}
N 280 800 720 800 {lab=VSS}
N 720 800 1020 800 {lab=VSS}
N 1020 800 1320 800 {lab=VSS}
N 1320 800 2120 800 {lab=VSS}
N 2120 800 2620 800 {lab=VSS}
N 2620 800 2880 800 {lab=VSS}
C {iopin.sym} -100 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1900 600 0 0 {name=p3 lab=RFIN}
C {opin.sym} 2240 100 0 0 {name=p4 lab=FILT}
C {ipin.sym} 1020 480 1 0 {name=p5 lab=IB}
N 280 -930 280 -1000 {lab=VDD}
N 280 -900 260 -900 {lab=VDD}
N 260 -900 260 -930 {lab=VDD}
N 260 -930 280 -930 {lab=VDD}
N 320 -900 680 -900 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 1 {name=MP1
W=24 L=0.3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {MP1: 6 master fingers,
60 uA into the M1 replica} 20 -860 0 0 0.2 0.2 {}
N 720 -930 720 -1000 {lab=VDD}
N 720 -900 740 -900 {lab=VDD}
N 740 -900 740 -930 {lab=VDD}
N 740 -930 720 -930 {lab=VDD}
N 680 -900 680 -840 {lab=PB}
N 680 -840 720 -840 {lab=PB}
N 720 -870 720 -840 {lab=PB}
N 720 -840 1080 -840 {lab=PB}
N 1080 -840 1080 -900 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MP0
W=16 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {MP0: PMOS master, 4 fingers
of 4/0.3 at 10 uA, Vdsat 0.15 V} 780 -960 0 0 0.2 0.2 {}
N 1120 -930 1120 -1000 {lab=VDD}
N 1120 -900 1140 -900 {lab=VDD}
N 1140 -900 1140 -930 {lab=VDD}
N 1140 -930 1120 -930 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MP2
W=12 L=0.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {MP2: 3 master fingers,
30 uA for the cascode bias} 1180 -920 0 0 0.2 0.2 {}
N 720 -840 720 570 {lab=PB}
C {lab_wire.sym} 720 -640 0 0 {name=l1 lab=PB}
N 280 -870 280 240 {lab=VB1}
N 280 240 280 270 {lab=VB1}
N 240 300 240 240 {lab=VB1}
N 240 240 280 240 {lab=VB1}
N 280 240 460 240 {lab=VB1}
N 460 240 460 270 {lab=VB1}
C {lab_wire.sym} 280 -640 0 0 {name=l2 lab=VB1}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M1R
W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 280 300 300 300 {lab=VSS}
C {lab_pin.sym} 300 300 0 1 {name=l3 lab=VSS}
T {M1R: 2 of the 140 M1 fingers,
I(M1) = 70 x 60 uA, less 18 %
for the lower M1 Vds} -160 280 0 0 0.2 0.2 {}
N 280 330 280 370 {lab=SR}
C {lab_wire.sym} 280 350 0 1 {name=l4 lab=SR}
C {sky130_fd_pr/res_high_po.sym} 280 400 0 0 {name=RER W=1.41 L=3.57 model=res_high_po spiceprefix=X mult=1}
N 280 430 280 440 {lab=VSS}
N 280 440 280 800 {lab=VSS}
N 260 400 260 440 {lab=VSS}
N 260 440 280 440 {lab=VSS}
T {RER: one RE unit (1.1 kohm),
same drop as RE at 70 x the current} -160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 300 0 0 {name=RG W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 300 0 0 {name=l5 lab=VSS}
T {RG: about 5 kohm gate feed, 54 ns with CIN,
so the gate settles well inside a supply ramp} 300 150 0 0 0.2 0.2 {}
N 460 330 460 400 {lab=G1}
N 460 400 2000 400 {lab=G1}
C {lab_wire.sym} 1600 400 0 0 {name=l6 lab=G1}
N 1120 -870 1120 40 {lab=VG2}
N 1120 40 1120 70 {lab=VG2}
N 1080 100 1080 40 {lab=VG2}
N 1080 40 1120 40 {lab=VG2}
C {lab_wire.sym} 1120 -640 0 0 {name=l7 lab=VG2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M2R
W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1120 100 1140 100 {lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l8 lab=VSS}
T {M2R: 5 um cascode replica at 27 uA,
sets VX near I x RB} 1180 -40 0 0 0.2 0.2 {}
N 1120 130 1120 170 {lab=SX}
C {lab_wire.sym} 1120 150 0 1 {name=l9 lab=SX}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RB W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=VSS}
N 1120 230 1120 260 {lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l11 lab=VSS}
T {RB: about 15 kohm, VX = 0.38 V,
M1 and M2 both keep Vds - Vdsat above 0.2 V} 1270 200 0 0 0.2 0.2 {}
N 1120 40 1700 40 {lab=VG2}
N 1700 40 1900 40 {lab=VG2}
N 1900 40 1900 200 {lab=VG2}
N 1900 200 2080 200 {lab=VG2}
N 1700 40 1700 90 {lab=VG2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 120 0 0 {name=CG2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1700 150 1700 180 {lab=VSS}
C {lab_pin.sym} 1700 180 0 0 {name=l12 lab=VSS}
T {CG2: 0.8 pF,
AC ground for the cascode gate} 1440 100 0 0 0.2 0.2 {}
N 760 600 980 600 {lab=IB}
N 720 630 720 800 {lab=VSS}
N 720 600 700 600 {lab=VSS}
N 700 600 700 630 {lab=VSS}
N 700 630 720 630 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 1 {name=MB1
W=16 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {MB1: twice MB0,
40 uA into the PMOS master} 470 650 0 0 0.2 0.2 {}
N 980 600 980 540 {lab=IB}
N 980 540 1020 540 {lab=IB}
N 1020 570 1020 540 {lab=IB}
N 1020 540 1020 480 {lab=IB}
N 1020 630 1020 800 {lab=VSS}
N 1020 600 1040 600 {lab=VSS}
N 1040 600 1040 630 {lab=VSS}
N 1040 630 1020 630 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MB0
W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {MB0: IB diode, 8/1,
two fingers, Vdsat 0.13 V
at 20 uA, L = 1 for accuracy} 1060 650 0 0 0.2 0.2 {}
N 1020 540 1280 540 {lab=IB}
N 1280 540 1280 600 {lab=IB}
N 1320 630 1320 800 {lab=VSS}
N 1320 600 1340 600 {lab=VSS}
N 1340 600 1340 630 {lab=VSS}
N 1340 630 1320 630 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MS
W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 570 1320 520 {lab=VREF}
C {lab_pin.sym} 1320 520 0 1 {name=l13 lab=VREF}
T {MS: copy of MB0,
20 uA into M4R} 1360 650 0 0 0.2 0.2 {}
N 1820 -330 1820 -1000 {lab=VDD}
N 1820 -300 1840 -300 {lab=VDD}
N 1840 -300 1840 -330 {lab=VDD}
N 1840 -330 1820 -330 {lab=VDD}
N 1820 -270 1820 -200 {lab=FILT}
N 1780 -300 1780 -200 {lab=FILT}
N 1780 -200 1820 -200 {lab=FILT}
N 1820 -200 2120 -200 {lab=FILT}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M4
W=210 L=0.15 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {M4: 42 x 5 um diode,
gm4 5.6 mS at 0.43 mA,
VSG 0.77 V} 1520 -340 0 0 0.2 0.2 {}
N 2120 -460 2120 -1000 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2120 -430 0 0 {name=RS3 W=0.69 L=10 model=res_high_po spiceprefix=X mult=80}
C {lab_pin.sym} 2100 -430 0 0 {name=l14 lab=VSS}
T {RS3: 80 x 5.2 kohm, about 65 ohm,
0.2 V drop halves the M3 noise current} 2260 -590 0 0 0.2 0.2 {}
N 2120 -400 2120 -330 {lab=S3}
C {lab_wire.sym} 2120 -365 0 1 {name=l15 lab=S3}
N 2120 -300 2100 -300 {lab=S3}
N 2100 -300 2100 -330 {lab=S3}
N 2100 -330 2120 -330 {lab=S3}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -300 0 1 {name=M3
W=300 L=0.15 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {M3: 300 um in 3 um fingers,
Vdsat 0.22 V at 3 mA} 2260 -290 0 0 0.2 0.2 {}
N 2120 -270 2120 -200 {lab=FILT}
N 2120 -200 2120 -100 {lab=FILT}
N 2120 -100 2120 100 {lab=FILT}
N 2120 100 2120 170 {lab=FILT}
N 2120 100 2240 100 {lab=FILT}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M2
W=400 L=0.15 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2120 200 2140 200 {lab=VSS}
C {lab_pin.sym} 2140 200 0 1 {name=l16 lab=VSS}
T {M2: 80 x 5 um cascode,
Vdsat 0.08 V at 3.4 mA} 2200 190 0 0 0.2 0.2 {}
N 2120 230 2120 370 {lab=X}
C {lab_wire.sym} 2120 300 0 1 {name=l17 lab=X}
N 2000 400 2080 400 {lab=G1}
N 2000 400 2000 470 {lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M1
W=700 L=0.15 nf=140 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2120 400 2140 400 {lab=VSS}
C {lab_pin.sym} 2140 400 0 1 {name=l18 lab=VSS}
T {M1: 140 x 5 um at minimum L,
gm/Id 17 at 3.4 mA, gm1 57 mS for noise} 2200 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 2000 530 2000 600 {lab=RFIN}
N 1900 600 2000 600 {lab=RFIN}
T {CIN: 10.8 pF (6 x 30 x 30),
0.6 dB divider loss
into the 0.75 pF M1 gate} 1720 460 0 0 0.2 0.2 {}
N 2120 430 2120 500 {lab=S1}
C {lab_wire.sym} 2120 465 0 1 {name=l19 lab=S1}
C {sky130_fd_pr/res_high_po.sym} 2120 530 0 0 {name=RE W=1.41 L=3.57 model=res_high_po spiceprefix=X mult=70}
N 2120 560 2120 580 {lab=VSS}
N 2120 580 2120 800 {lab=VSS}
N 2100 530 2100 580 {lab=VSS}
N 2100 580 2120 580 {lab=VSS}
T {RE: 70 parallel units, about 16 ohm,
Gm 24 mS, gm1 x RE near 0.9 for linearity} 2250 540 0 0 0.2 0.2 {}
N 2120 -100 2440 -100 {lab=FILT}
C {sky130_fd_pr/res_high_po.sym} 2440 -70 0 0 {name=RFB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -70 0 0 {name=l20 lab=VSS}
T {RFB: about 21 kohm, with the pair's gate
a 70 MHz pole, far above the crossing} 2250 -20 0 0 0.2 0.2 {}
N 2440 -40 2540 -40 {lab=FLP}
N 2540 -40 2540 -300 {lab=FLP}
N 2540 -300 2580 -300 {lab=FLP}
C {lab_wire.sym} 2540 -200 0 0 {name=l21 lab=FLP}
N 2750 -530 2750 -1000 {lab=VDD}
N 2750 -500 2770 -500 {lab=VDD}
N 2770 -500 2770 -530 {lab=VDD}
N 2770 -530 2750 -530 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2730 -500 0 0 {name=MT
W=8 L=0.3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2710 -500 0 0 {name=l22 lab=PB}
T {MT: 2 master fingers,
17 uA tail} 2810 -540 0 0 0.2 0.2 {}
N 2750 -470 2750 -380 {lab=TAIL}
N 2620 -380 2750 -380 {lab=TAIL}
N 2750 -380 2880 -380 {lab=TAIL}
N 2620 -330 2620 -380 {lab=TAIL}
N 2880 -330 2880 -380 {lab=TAIL}
C {lab_wire.sym} 2680 -380 0 0 {name=l23 lab=TAIL}
N 2620 -300 2640 -300 {lab=TAIL}
N 2640 -300 2640 -330 {lab=TAIL}
N 2640 -330 2620 -330 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MA
W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {MA: LVT 40/1, L = 1 for offset,
wide enough that MT keeps 67 mV
at ff_hot, narrow for the RFB pole} 2280 -470 0 0 0.2 0.2 {}
N 2880 -300 2860 -300 {lab=TAIL}
N 2860 -300 2860 -330 {lab=TAIL}
N 2860 -330 2880 -330 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 1 {name=MB
W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {MB: LVT 40/1,
matched to MA} 2960 -440 0 0 0.2 0.2 {}
N 3220 -630 3220 -1000 {lab=VDD}
N 3220 -600 3240 -600 {lab=VDD}
N 3240 -600 3240 -630 {lab=VDD}
N 3240 -630 3220 -630 {lab=VDD}
N 3180 -600 3180 -540 {lab=VREF}
N 3180 -540 3220 -540 {lab=VREF}
N 3220 -570 3220 -540 {lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=M4R
W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {M4R: 2 of the M4 fingers at 20 uA,
FILT servoed to it gives
I(M4) = 21 x 20 uA} 3440 -620 0 0 0.2 0.2 {}
N 3220 -540 3220 -300 {lab=VREF}
N 3220 -300 3220 -200 {lab=VREF}
N 2920 -300 3220 -300 {lab=VREF}
C {lab_pin.sym} 3220 -200 0 1 {name=l24 lab=VREF}
N 2620 -270 2620 -60 {lab=ND}
N 2620 -60 2620 -30 {lab=ND}
N 2660 0 2660 -60 {lab=ND}
N 2660 -60 2620 -60 {lab=ND}
N 2660 0 2840 0 {lab=ND}
C {lab_wire.sym} 2620 -150 0 1 {name=l25 lab=ND}
N 2620 30 2620 800 {lab=VSS}
N 2620 0 2600 0 {lab=VSS}
N 2600 0 2600 30 {lab=VSS}
N 2600 30 2620 30 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 1 {name=ML1
W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {ML1: 8/2 mirror load, Vdsat 0.12 V
at 8 uA, its pole near 100 MHz} 2280 40 0 0 0.2 0.2 {}
N 2880 30 2880 800 {lab=VSS}
N 2880 0 2900 0 {lab=VSS}
N 2900 0 2900 30 {lab=VSS}
N 2900 30 2880 30 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=ML2
W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {ML2: 8/2,
matched to ML1} 2980 60 0 0 0.2 0.2 {}
N 2880 -270 2880 -100 {lab=PG3}
N 2880 -100 2880 -30 {lab=PG3}
N 2880 -100 3300 -100 {lab=PG3}
N 3300 -100 3400 -100 {lab=PG3}
N 3400 -100 3400 -120 {lab=PG3}
C {lab_wire.sym} 3050 -100 0 0 {name=l26 lab=PG3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -150 2 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 3400 -180 3400 -1000 {lab=VDD}
T {CF: 3.6 pF, dominant servo pole
(crossing near 5 MHz), shunts the
servo noise off the M3 gate} 3440 -60 0 0 0.2 0.2 {}
N 3300 -100 3300 -750 {lab=PG3}
N 3300 -750 2240 -750 {lab=PG3}
N 2240 -750 2240 -300 {lab=PG3}
N 2240 -300 2160 -300 {lab=PG3}
