v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_gyrator} -200 -860 0 0 0.6 0.6 {}
T {I7 mirror} -140 -780 0 0 0.4 0.4 {}
T {Vbias4 reference} 260 -780 0 0 0.4 0.4 {}
T {gyrator} 680 -780 0 0 0.4 0.4 {}
T {I6 sink} 980 -780 0 0 0.4 0.4 {}
N -200 -700 120 -700 {lab=VDD}
N 120 -700 320 -700 {lab=VDD}
N 320 -700 720 -700 {lab=VDD}
N 720 -700 1020 -700 {lab=VDD}
N 1020 -700 1600 -700 {lab=VDD}
N -200 700 -80 700 {lab=VSS}
N -80 700 120 700 {lab=VSS}
N 120 700 320 700 {lab=VSS}
N 320 700 450 700 {lab=VSS}
N 450 700 720 700 {lab=VSS}
N 720 700 1020 700 {lab=VSS}
N 1020 700 1320 700 {lab=VSS}
N 1320 700 1500 700 {lab=VSS}
N 1500 700 1600 700 {lab=VSS}
C {iopin.sym} -200 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 700 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1100 -100 0 0 {name=p2 lab=N1}
C {ipin.sym} -200 540 0 0 {name=p3 lab=IB}
C {ipin.sym} 1400 240 0 1 {name=p4 lab=VBIAS3}
C {ipin.sym} 550 -300 0 1 {name=p5 lab=VBIAS4}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MNB
W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -80 600 0 1 {name=l1 lab=VSS}
T {20 uA in, long for matching} -260 640 0 0 0.2 0.2 {}
N -200 540 -120 540 {lab=IB}
N -120 540 -120 600 {lab=IB}
N -120 540 -80 540 {lab=IB}
N -80 540 -80 570 {lab=IB}
N -80 630 -80 700 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN10
W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 600 0 1 {name=l2 lab=VSS}
T {1:1, 20 uA into M10R} 60 640 0 0 0.2 0.2 {}
N -80 540 80 540 {lab=IB}
N 80 540 80 600 {lab=IB}
N 120 630 120 700 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=M10R
W=22 L=1.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 -600 0 1 {name=l3 lab=VDD}
T {master, 11 um unit fingers} 140 -660 0 0 0.2 0.2 {}
N 120 -700 120 -630 {lab=VDD}
N 80 -600 80 -520 {lab=g10}
N 120 -570 120 -520 {lab=g10}
N 80 -520 120 -520 {lab=g10}
N 120 -520 280 -520 {lab=g10}
N 280 -520 680 -520 {lab=g10}
N 120 -520 120 570 {lab=g10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MQF
W=44 L=1.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -600 0 1 {name=l4 lab=VDD}
T {40 uA feeds the replica, above the Q DAC full scale} 340 -660 0 0 0.2 0.2 {}
N 320 -700 320 -630 {lab=VDD}
N 280 -600 280 -520 {lab=g10}
N 320 -570 320 -430 {lab=b4}
N 320 -430 320 -250 {lab=b4}
N 320 -250 320 -230 {lab=b4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M8Q
W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l5 lab=VSS}
T {replica of M8 at a third of its current density, which keeps MQF saturated at ss_cold} 340 -210 0 0 0.2 0.2 {}
N 280 -200 280 -250 {lab=b4}
N 280 -250 320 -250 {lab=b4}
N 320 -170 320 -50 {lab=b1}
N 320 -50 320 -30 {lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M7Q
W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
T {replica of M7 and R7, so n4 - n1 is set by the Q DAC alone} 160 -90 0 0 0.2 0.2 {}
N 280 0 280 -50 {lab=b1}
N 280 -50 320 -50 {lab=b1}
N 320 30 320 170 {lab=s7q}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R7Q W=2.85 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 200 0 0 {name=l7 lab=VSS}
N 320 230 320 700 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -400 0 0 {name=R4 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 430 -400 0 0 {name=l8 lab=VSS}
T {11 kohm: the Q DAC's 22.5 uA pulls n4 0.25 V below n1} 480 -420 0 0 0.2 0.2 {}
N 320 -430 450 -430 {lab=b4}
N 450 -370 450 -300 {lab=VBIAS4}
N 450 -300 550 -300 {lab=VBIAS4}
N 550 -300 600 -300 {lab=VBIAS4}
N 600 -300 600 -200 {lab=VBIAS4}
N 600 -200 680 -200 {lab=VBIAS4}
N 450 -300 450 -230 {lab=VBIAS4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF keeps the DAC noise off M8} 470 -180 0 0 0.2 0.2 {}
N 450 -170 450 700 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=M10
W=99 L=1.5 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 -600 0 1 {name=l9 lab=VDD}
T {I7 = 4.5 x 20 uA, no cascode: n3 leaves 0.2 V at ss_cold} 740 -660 0 0 0.2 0.2 {}
N 720 -700 720 -630 {lab=VDD}
N 680 -600 680 -520 {lab=g10}
N 720 -570 720 -400 {lab=n3}
N 720 -400 720 -230 {lab=n3}
N 720 -400 980 -400 {lab=n3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M8
W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l10 lab=VSS}
T {cascode on Vbias4, small for little n4 capacitance} 740 -260 0 0 0.2 0.2 {}
N 720 -170 720 30 {lab=n4}
N 720 30 720 70 {lab=n4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M7
W=60 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l11 lab=VSS}
T {moderate width lifts n1 for the M5 headroom at ff_hot} 740 60 0 0 0.2 0.2 {}
N 720 130 720 270 {lab=s7}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R7 W=5.73 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 300 0 0 {name=l12 lab=VSS}
T {110 ohm degeneration: more gm7 against the loss of the wiring at n3} 740 290 0 0 0.2 0.2 {}
N 720 330 720 700 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MV
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 60 0 1 {name=l13 lab=VSS}
T {MOS capacitor across c_q: Vbias4 moves it through inversion,} 360 130 0 0 0.2 0.2 {}
T {and its threshold follows the corner the loss follows} 360 150 0 0 0.2 0.2 {}
N 520 30 560 30 {lab=n4}
N 560 30 720 30 {lab=n4}
N 520 90 560 90 {lab=n4}
N 560 90 560 30 {lab=n4}
N 480 60 480 200 {lab=N1}
N 480 200 640 200 {lab=N1}
N 640 200 1020 200 {lab=N1}
N 640 200 640 100 {lab=N1}
N 640 100 680 100 {lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 0 0 0 {name=CQ model=cap_mim_m3_1 W=3.85 L=3.85 MF=1 spiceprefix=X}
T {c_q, 34 fF centres the codes that null the loss over the corners, extracted} 890 -10 0 0 0.2 0.2 {}
N 870 -30 1020 -30 {lab=N1}
N 870 30 720 30 {lab=n4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M6
W=200 L=0.25 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {follower, body on source in deep n-well; 0.25 um cuts its} 1040 -460 0 0 0.2 0.2 {}
T {output conductance at n1 fivefold; Cgs6 with the wiring is all of C_n3} 1040 -440 0 0 0.2 0.2 {}
N 1020 -700 1020 -430 {lab=VDD}
N 1020 -400 1020 -370 {lab=N1}
N 1020 -370 1020 -100 {lab=N1}
N 1020 -100 1020 -30 {lab=N1}
N 1020 -30 1020 200 {lab=N1}
N 1020 200 1020 270 {lab=N1}
N 1020 -100 1100 -100 {lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M5
W=160 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l14 lab=VSS}
T {I6 sink, 10 x M5R; 0.5 um keeps its output conductance low} 1040 330 0 0 0.2 0.2 {}
N 980 300 980 240 {lab=VBIAS3}
N 980 240 1280 240 {lab=VBIAS3}
N 1020 330 1020 470 {lab=s5}
C {sky130_fd_pr/res_high_po.sym} 1020 500 0 0 {name=R5 W=5.73 L=2.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 500 0 0 {name=l15 lab=VSS}
T {200 ohm degeneration cuts the M5 noise at n1} 1040 490 0 0 0.2 0.2 {}
N 1020 530 1020 700 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M5R
W=16 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 300 0 1 {name=l16 lab=VSS}
T {master of M5, one finger of M5} 1340 330 0 0 0.2 0.2 {}
N 1280 300 1280 240 {lab=VBIAS3}
N 1280 240 1320 240 {lab=VBIAS3}
N 1320 240 1320 270 {lab=VBIAS3}
N 1320 240 1400 240 {lab=VBIAS3}
N 1400 240 1500 240 {lab=VBIAS3}
N 1500 240 1500 370 {lab=VBIAS3}
N 1320 330 1320 470 {lab=s5r}
C {sky130_fd_pr/res_high_po.sym} 1320 500 0 0 {name=R5R W=0.69 L=2.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 500 0 0 {name=l17 lab=VSS}
T {2 kohm, ten times R5} 1340 490 0 0 0.2 0.2 {}
N 1320 530 1320 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF keeps the DAC noise off n1} 1520 390 0 0 0.2 0.2 {}
N 1500 430 1500 700 {lab=VSS}
C {lab_wire.sym} 300 -520 0 0 {name=l20 lab=g10}
C {lab_wire.sym} 320 -330 0 0 {name=l21 lab=b4}
C {lab_wire.sym} 320 -110 0 0 {name=l22 lab=b1}
C {lab_wire.sym} 720 -480 0 0 {name=l23 lab=n3}
C {lab_wire.sym} 720 -70 0 0 {name=l24 lab=n4}
C {lab_wire.sym} 720 240 0 0 {name=l25 lab=s7}
C {lab_wire.sym} 1020 400 0 0 {name=l26 lab=s5}
