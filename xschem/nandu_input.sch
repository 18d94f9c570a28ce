v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_input cascode input stage} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=RFIN}
C {opin.sym} -560 -610 0 0 {name=p4 lab=FILT}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MB0
W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 380 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 350 0 1 {name=l4 lab=VSS}
T {IB diode, 8/1 in two fingers: Vdsat 0.13 V at 20 uA, L = 1 for mirror accuracy} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB1
W=16 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {twice MB0: 40 uA into the PMOS master} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0
W=16 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 20 -630 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=VDD}
T {PMOS master, 4 fingers of 4/0.3 at 10 uA each, Vdsat 0.15 V} 70 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=MP1
W=24 L=0.3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 -570 0 1 {name=l13 lab=VB1}
C {lab_pin.sym} 1040 -630 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1000 -600 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 1040 -600 0 1 {name=l16 lab=VDD}
T {6 master fingers: 60 uA into the M1 replica} 1090 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -600 0 0 {name=MP2
W=12 L=0.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2060 -570 0 1 {name=l17 lab=VG2}
C {lab_pin.sym} 2060 -630 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2020 -600 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 2060 -600 0 1 {name=l20 lab=VDD}
T {3 master fingers: 30 uA for the cascode bias} 2110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -350 0 0 {name=RG W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -380 0 0 {name=l21 lab=VB1}
C {lab_pin.sym} 1020 -320 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 1000 -350 0 0 {name=l23 lab=VSS}
T {about 5 kohm gate feed: 54 ns with CIN, so the gate settles well inside a supply ramp bench} 1050 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=M1R
W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l24 lab=VB1}
C {lab_pin.sym} 1040 130 0 1 {name=l25 lab=SR}
C {lab_pin.sym} 1000 100 0 0 {name=l26 lab=VB1}
C {lab_pin.sym} 1040 100 0 1 {name=l27 lab=VSS}
T {2 of the 140 M1 fingers: I(M1) = 70 x 60 uA, less 18 % for the lower M1 Vds} 1090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 350 0 0 {name=RER W=1.41 L=3.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=SR}
C {lab_pin.sym} 1020 380 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1000 350 0 0 {name=l30 lab=VSS}
T {one RE unit (1.1 kohm), same drop as RE at 70x the current} 1050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -350 0 0 {name=CG2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 -380 0 0 {name=l31 lab=VG2}
C {lab_pin.sym} 2040 -320 0 0 {name=l32 lab=VSS}
T {0.8 pF: AC ground for the cascode gate} 2070 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 100 0 0 {name=M2R
W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2060 70 0 1 {name=l33 lab=VG2}
C {lab_pin.sym} 2060 130 0 1 {name=l34 lab=SX}
C {lab_pin.sym} 2020 100 0 0 {name=l35 lab=VG2}
C {lab_pin.sym} 2060 100 0 1 {name=l36 lab=VSS}
T {5 um cascode replica at 27 uA, sets VX near I x RB} 2110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 350 0 0 {name=RB W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 320 0 0 {name=l37 lab=SX}
C {lab_pin.sym} 2040 380 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2020 350 0 0 {name=l39 lab=VSS}
T {about 15 kohm: VX = 0.38 V, M1 and M2 both keep Vds - Vdsat above 0.2 V} 2070 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3060 -850 0 0 {name=RS3 W=0.69 L=10 model=res_high_po spiceprefix=X mult=80}
C {lab_pin.sym} 3060 -880 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 3060 -820 0 0 {name=l41 lab=S3}
C {lab_pin.sym} 3040 -850 0 0 {name=l42 lab=VSS}
T {80 x 5.2 kohm, about 65 ohm: 0.2 V drop, halves the M3 noise current} 3090 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -600 0 0 {name=M3
W=300 L=0.15 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3080 -570 0 1 {name=l43 lab=FILT}
C {lab_pin.sym} 3080 -630 0 1 {name=l44 lab=S3}
C {lab_pin.sym} 3040 -600 0 0 {name=l45 lab=PG3}
C {lab_pin.sym} 3080 -600 0 1 {name=l46 lab=S3}
T {300 um in 3 um fingers: Vdsat 0.22 V at 3 mA} 3130 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -150 0 0 {name=M2
W=400 L=0.15 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3080 -180 0 1 {name=l47 lab=FILT}
C {lab_pin.sym} 3080 -120 0 1 {name=l48 lab=X}
C {lab_pin.sym} 3040 -150 0 0 {name=l49 lab=VG2}
C {lab_pin.sym} 3080 -150 0 1 {name=l50 lab=VSS}
T {80 x 5 um cascode: Vdsat 0.08 V at 3.4 mA} 3130 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 100 0 0 {name=M1
W=700 L=0.15 nf=140 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3080 70 0 1 {name=l51 lab=X}
C {lab_pin.sym} 3080 130 0 1 {name=l52 lab=S1}
C {lab_pin.sym} 3040 100 0 0 {name=l53 lab=G1}
C {lab_pin.sym} 3080 100 0 1 {name=l54 lab=VSS}
T {140 x 5 um at minimum L: gm/Id 17 at 3.4 mA, gm1 57 mS for noise} 3130 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 350 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 3060 320 0 0 {name=l55 lab=G1}
C {lab_pin.sym} 3060 380 0 0 {name=l56 lab=RFIN}
T {10.8 pF (6 x 30 x 30): 0.6 dB divider loss into the 0.75 pF M1 gate} 3090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -600 0 0 {name=M4
W=210 L=0.15 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4100 -570 0 1 {name=l57 lab=FILT}
C {lab_pin.sym} 4100 -630 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 4060 -600 0 0 {name=l59 lab=FILT}
C {lab_pin.sym} 4100 -600 0 1 {name=l60 lab=VDD}
T {42 x 5 um diode: gm4 5.6 mS at 0.43 mA, VSG 0.77 V} 4150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4080 350 0 0 {name=RE W=1.41 L=3.57 model=res_high_po spiceprefix=X mult=70}
C {lab_pin.sym} 4080 320 0 0 {name=l61 lab=S1}
C {lab_pin.sym} 4080 380 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 4060 350 0 0 {name=l63 lab=VSS}
T {70 parallel units, about 16 ohm: Gm 24 mS, gm1 x RE near 0.9 for linearity} 4110 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -600 0 0 {name=M4R
W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5120 -570 0 1 {name=l64 lab=VREF}
C {lab_pin.sym} 5120 -630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 5080 -600 0 0 {name=l66 lab=VREF}
C {lab_pin.sym} 5120 -600 0 1 {name=l67 lab=VDD}
T {2 of the M4 fingers at 20 uA: FILT servoed to it gives I(M4) = 21 x 20 uA} 5170 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 100 0 0 {name=MS
W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5120 70 0 1 {name=l68 lab=VREF}
C {lab_pin.sym} 5120 130 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 5080 100 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 5120 100 0 1 {name=l71 lab=VSS}
T {copy of MB0: 20 uA into M4R} 5170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6120 -600 0 0 {name=RFB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6120 -630 0 0 {name=l72 lab=FILT}
C {lab_pin.sym} 6120 -570 0 0 {name=l73 lab=FLP}
C {lab_pin.sym} 6100 -600 0 0 {name=l74 lab=VSS}
T {about 21 kohm: 38 MHz low pass with CFB} 6150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6120 -350 0 0 {name=CFB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6120 -380 0 0 {name=l75 lab=FLP}
C {lab_pin.sym} 6120 -320 0 0 {name=l76 lab=VSS}
T {0.2 pF: keeps the RF swing off the servo pair} 6150 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7650 -850 0 0 {name=MT
W=8 L=0.3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7670 -820 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 7670 -880 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 7630 -850 0 0 {name=l79 lab=PB}
C {lab_pin.sym} 7670 -850 0 1 {name=l80 lab=VDD}
T {2 master fingers: 17 uA tail} 7720 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7140 -400 0 0 {name=MA
W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 7160 -370 0 1 {name=l81 lab=ND}
C {lab_pin.sym} 7160 -430 0 1 {name=l82 lab=TAIL}
C {lab_pin.sym} 7120 -400 0 0 {name=l83 lab=FLP}
C {lab_pin.sym} 7160 -400 0 1 {name=l84 lab=TAIL}
T {LVT 80/1: VSG low enough to fit under FILT at ff_hot, L = 1 for offset} 7210 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8160 -400 0 0 {name=MB
W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 8180 -370 0 1 {name=l85 lab=PG3}
C {lab_pin.sym} 8180 -430 0 1 {name=l86 lab=TAIL}
C {lab_pin.sym} 8140 -400 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 8180 -400 0 1 {name=l88 lab=TAIL}
T {LVT 80/1, matched to MA} 8230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7140 100 0 0 {name=ML1
W=16 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7160 70 0 1 {name=l89 lab=ND}
C {lab_pin.sym} 7160 130 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 7120 100 0 0 {name=l91 lab=ND}
C {lab_pin.sym} 7160 100 0 1 {name=l92 lab=VSS}
T {16/4 mirror load: Vdsat 0.13 V at 8 uA, high output resistance} 7210 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8160 100 0 0 {name=ML2
W=16 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 8180 70 0 1 {name=l93 lab=PG3}
C {lab_pin.sym} 8180 130 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 8140 100 0 0 {name=l95 lab=ND}
C {lab_pin.sym} 8180 100 0 1 {name=l96 lab=VSS}
T {16/4, matched to ML1} 8230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9180 -400 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 9180 -430 0 0 {name=l97 lab=PG3}
C {lab_pin.sym} 9180 -370 0 0 {name=l98 lab=VDD}
T {3.6 pF: dominant servo pole, shunts the servo noise off the M3 gate} 9210 -410 0 0 0.2 0.2 {}
