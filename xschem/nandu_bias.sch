v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nandu_bias} -1800 -1060 0 0 0.6 0.6 {}
C {iopin.sym} -1800 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} -1800 700 0 1 {name=p1 lab=VSS}
C {ipin.sym} -1300 -260 0 0 {name=p2 lab=IREF}
C {opin.sym} 1300 -300 0 0 {name=p3 lab=IB_IN}
C {opin.sym} 1600 -300 0 0 {name=p4 lab=IB_BUF}
C {opin.sym} 1900 -300 0 0 {name=p5 lab=IB_GYR}
C {opin.sym} 2200 -300 0 0 {name=p6 lab=IB_FDAC}
C {opin.sym} 2500 -300 0 0 {name=p7 lab=IB_QDAC}
N -1800 -900 -1680 -900 {lab=VDD}
N -1680 -900 -820 -900 {lab=VDD}
N -820 -900 -580 -900 {lab=VDD}
N -580 -900 420 -900 {lab=VDD}
N 420 -900 820 -900 {lab=VDD}
N 820 -900 1220 -900 {lab=VDD}
N 1220 -900 1520 -900 {lab=VDD}
N 1520 -900 1820 -900 {lab=VDD}
N 1820 -900 2120 -900 {lab=VDD}
N 2120 -900 2420 -900 {lab=VDD}
N -1800 700 -1680 700 {lab=VSS}
N -1680 700 -1480 700 {lab=VSS}
N -1480 700 -700 700 {lab=VSS}
N -700 700 -580 700 {lab=VSS}
N -580 700 -220 700 {lab=VSS}
N -220 700 100 700 {lab=VSS}
N 100 700 420 700 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -760 0 0 {name=MSI1
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1720 -760 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -1680 -760 0 1 {name=l2 lab=VDD}
T {long weak pull-up,
about 0.5 uA} -1660 -745 0 0 0.2 0.2 {}
N -1680 -900 -1680 -790 {lab=VDD}
N -1680 -730 -1680 100 {lab=starti}
N -1680 100 -1680 470 {lab=starti}
N -1680 100 -1520 100 {lab=starti}
C {sky130_fd_pr/nfet_01v8.sym} -1700 500 0 0 {name=MSI2
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1720 500 0 0 {name=l3 lab=nref}
C {lab_pin.sym} -1680 500 0 1 {name=l4 lab=VSS}
T {sinks the pull-up once
the pin current flows} -1660 515 0 0 0.2 0.2 {}
N -1680 530 -1680 700 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1500 100 0 0 {name=MSI3
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1480 100 0 1 {name=l5 lab=VSS}
T {kick, pulls pg down while
the pull-up is high. Without it
a reference that cannot lift
IREF above VDD leaves MPI off} -1460 115 0 0 0.2 0.2 {}
N -1480 130 -1480 700 {lab=VSS}
N -1480 70 -1480 -300 {lab=pg}
N -1480 -300 -1080 -300 {lab=pg}
N -1080 -300 -700 -300 {lab=pg}
C {lab_wire.sym} -1080 -300 0 0 {name=l6 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -200 0 1 {name=MPI
W=16 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -1120 -200 0 0 {name=l7 lab=VDD}
T {pin cascode, IREF sits at pg
plus its Vsg. Wide, so Vsg
stays near Vt at 10.5 uA} -1060 -185 0 0 0.2 0.2 {}
N -1300 -260 -1120 -260 {lab=IREF}
N -1120 -260 -1120 -230 {lab=IREF}
N -1080 -200 -1080 -300 {lab=pg}
N -1120 -170 -1120 200 {lab=nref}
N -1120 200 -1120 420 {lab=nref}
C {lab_wire.sym} -1120 200 0 0 {name=l8 lab=nref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -760 0 1 {name=MPD
W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -820 -760 0 0 {name=l9 lab=VDD}
T {pin-drop diode, narrow and
long, 0.5 V more Vsg than
MPI at 1.1 uA} -1060 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -760 0 0 {name=MPN
W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -580 -760 0 1 {name=l10 lab=VDD}
T {copy of MPD,
1.1 uA into MNCD} -560 -745 0 0 0.2 0.2 {}
N -820 -900 -820 -790 {lab=VDD}
N -580 -900 -580 -790 {lab=VDD}
N -780 -760 -700 -760 {lab=pg}
N -700 -760 -620 -760 {lab=pg}
N -700 -760 -700 -680 {lab=pg}
N -820 -730 -820 -680 {lab=pg}
N -820 -680 -700 -680 {lab=pg}
N -700 -680 -700 -300 {lab=pg}
N -700 -300 -700 470 {lab=pg}
N -580 -730 -580 240 {lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} -720 500 0 0 {name=MND
W=1 L=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -700 500 0 1 {name=l11 lab=VSS}
T {2 units, 1.1 uA of
the pin current
into MPD} -920 515 0 0 0.2 0.2 {}
N -700 530 -700 700 {lab=VSS}
N -1120 420 -740 420 {lab=nref}
N -740 420 -740 500 {lab=nref}
N -740 420 -260 420 {lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=MNCD
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -580 300 0 1 {name=l12 lab=VSS}
T {long diode puts ncas near
1 V, 0.27 to 0.34 V on
MNREF and MNC} -560 315 0 0 0.2 0.2 {}
N -620 300 -620 240 {lab=ncas}
N -620 240 -580 240 {lab=ncas}
N -580 270 -580 240 {lab=ncas}
N -580 240 -260 240 {lab=ncas}
N -260 240 -260 300 {lab=ncas}
N -260 240 60 240 {lab=ncas}
N 60 240 60 300 {lab=ncas}
N -580 330 -580 700 {lab=VSS}
C {lab_wire.sym} -580 240 0 0 {name=l13 lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} -240 300 0 0 {name=MNREFC
W=1 L=1 nf=1 mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -220 300 0 1 {name=l14 lab=VSS}
T {19 units, cascode of the
diode so MNREF and MNC
share a Vds} -200 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 500 0 0 {name=MNREF
W=1 L=4 nf=1 mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -220 500 0 1 {name=l15 lab=VSS}
T {IREF diode, 19 units at
0.55 uA, L=4 for mirror
accuracy} -200 515 0 0 0.2 0.2 {}
N -1120 200 -220 200 {lab=nref}
N -220 200 -220 270 {lab=nref}
N -220 330 -220 470 {lab=nrefs}
N -220 530 -220 700 {lab=VSS}
N -260 420 -260 500 {lab=nref}
N -260 420 60 420 {lab=nref}
C {lab_wire.sym} -220 470 1 0 {name=l16 lab=nrefs}
C {sky130_fd_pr/nfet_01v8.sym} 80 300 0 0 {name=MNCC
W=1 L=1 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 300 0 1 {name=l17 lab=VSS}
T {9 units, holds the pc
current off the supply} 120 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 500 0 0 {name=MNC
W=1 L=4 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 500 0 1 {name=l18 lab=VSS}
T {9 units, 9/19 of the
10.5 uA pin current
gives 5 uA into pc} 120 515 0 0 0.2 0.2 {}
N 100 270 100 -340 {lab=pc}
N 100 -340 100 -620 {lab=pc}
N 100 330 100 470 {lab=pcn}
N 100 530 100 700 {lab=VSS}
N 60 420 60 500 {lab=nref}
N 60 420 380 420 {lab=nref}
C {lab_wire.sym} 100 470 1 0 {name=l19 lab=pcn}
C {lab_wire.sym} 100 -340 0 0 {name=l20 lab=pc}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNBC
W=1 L=4 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l21 lab=VSS}
T {9 units, 5 uA into
the pcas diode} 440 515 0 0 0.2 0.2 {}
N 380 420 380 500 {lab=nref}
N 420 530 420 700 {lab=VSS}
N 420 -580 420 470 {lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -760 0 0 {name=MPB
W=1.6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -760 0 1 {name=l22 lab=VDD}
T {W=1.6 L=2 at 5 uA leaves
0.23 to 0.33 V across
the units} 440 -745 0 0 0.2 0.2 {}
N 420 -900 420 -790 {lab=VDD}
N 380 -760 380 -680 {lab=pcas}
N 380 -680 420 -680 {lab=pcas}
N 420 -730 420 -680 {lab=pcas}
N 420 -680 420 -580 {lab=pcas}
C {lab_wire.sym} 420 -580 0 0 {name=l23 lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 800 -760 0 0 {name=MPC
W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -760 0 1 {name=l24 lab=VDD}
T {5 uA master, standard Vt so
MPCC keeps 0.47 V clear at
ff_hot (an LVT master left
it 62 mV into triode)} 840 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -460 0 0 {name=MPCC
W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 -460 0 1 {name=l25 lab=VDD}
T {master cascode,
LVT at 5 uA} 840 -445 0 0 0.2 0.2 {}
N 820 -900 820 -790 {lab=VDD}
N 820 -730 820 -490 {}
N 820 -430 820 -340 {lab=pc}
N 820 -340 100 -340 {lab=pc}
N 100 -620 780 -620 {lab=pc}
N 780 -620 780 -760 {lab=pc}
N 420 -580 780 -580 {lab=pcas}
N 780 -580 780 -460 {lab=pcas}
N 780 -620 1180 -620 {lab=pc}
N 1180 -620 1480 -620 {lab=pc}
N 1480 -620 1780 -620 {lab=pc}
N 1780 -620 2080 -620 {lab=pc}
N 2080 -620 2380 -620 {lab=pc}
N 780 -580 1180 -580 {lab=pcas}
N 1180 -580 1480 -580 {lab=pcas}
N 1480 -580 1780 -580 {lab=pcas}
N 1780 -580 2080 -580 {lab=pcas}
N 2080 -580 2380 -580 {lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=MUIN
W=16 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -760 0 1 {name=l26 lab=VDD}
T {four units of MPC as
mult (one mismatch
draw), 20 uA} 1240 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -460 0 0 {name=MCIN
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 -460 0 1 {name=l27 lab=VDD}
T {20 uA cascode, four
fingers of MPCC's size} 1240 -445 0 0 0.2 0.2 {}
N 1220 -900 1220 -790 {lab=VDD}
N 1180 -620 1180 -760 {lab=pc}
N 1220 -730 1220 -490 {}
N 1180 -580 1180 -460 {lab=pcas}
N 1220 -430 1220 -300 {lab=IB_IN}
N 1220 -300 1300 -300 {lab=IB_IN}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -760 0 0 {name=MUBUF
W=16 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 -760 0 1 {name=l28 lab=VDD}
T {four units of MPC as
mult (one mismatch
draw), 20 uA} 1540 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -460 0 0 {name=MCBUF
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 -460 0 1 {name=l29 lab=VDD}
T {20 uA cascode, four
fingers of MPCC's size} 1540 -445 0 0 0.2 0.2 {}
N 1520 -900 1520 -790 {lab=VDD}
N 1480 -620 1480 -760 {lab=pc}
N 1520 -730 1520 -490 {}
N 1480 -580 1480 -460 {lab=pcas}
N 1520 -430 1520 -300 {lab=IB_BUF}
N 1520 -300 1600 -300 {lab=IB_BUF}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -760 0 0 {name=MUGYR
W=16 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -760 0 1 {name=l30 lab=VDD}
T {four units of MPC as
mult (one mismatch
draw), 20 uA} 1840 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -460 0 0 {name=MCGYR
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 -460 0 1 {name=l31 lab=VDD}
T {20 uA cascode, four
fingers of MPCC's size} 1840 -445 0 0 0.2 0.2 {}
N 1820 -900 1820 -790 {lab=VDD}
N 1780 -620 1780 -760 {lab=pc}
N 1820 -730 1820 -490 {}
N 1780 -580 1780 -460 {lab=pcas}
N 1820 -430 1820 -300 {lab=IB_GYR}
N 1820 -300 1900 -300 {lab=IB_GYR}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -760 0 0 {name=MUFDAC
W=16 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -760 0 1 {name=l32 lab=VDD}
T {four units of MPC as
mult (one mismatch
draw), 20 uA} 2140 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -460 0 0 {name=MCFDAC
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 -460 0 1 {name=l33 lab=VDD}
T {20 uA cascode, four
fingers of MPCC's size} 2140 -445 0 0 0.2 0.2 {}
N 2120 -900 2120 -790 {lab=VDD}
N 2080 -620 2080 -760 {lab=pc}
N 2120 -730 2120 -490 {}
N 2080 -580 2080 -460 {lab=pcas}
N 2120 -430 2120 -300 {lab=IB_FDAC}
N 2120 -300 2200 -300 {lab=IB_FDAC}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -760 0 0 {name=MUQDAC
W=16 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -760 0 1 {name=l34 lab=VDD}
T {four units of MPC as
mult (one mismatch
draw), 20 uA} 2440 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -460 0 0 {name=MCQDAC
W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 -460 0 1 {name=l35 lab=VDD}
T {20 uA cascode, four
fingers of MPCC's size} 2440 -445 0 0 0.2 0.2 {}
N 2420 -900 2420 -790 {lab=VDD}
N 2380 -620 2380 -760 {lab=pc}
N 2420 -730 2420 -490 {}
N 2380 -580 2380 -460 {lab=pcas}
N 2420 -430 2420 -300 {lab=IB_QDAC}
N 2420 -300 2500 -300 {lab=IB_QDAC}
