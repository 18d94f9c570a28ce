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
T {IB_IN, IB_GYR, IB_FDAC and IB_QDAC take all four units from pc (IREF). IB_BUF takes two from pc and two from pr (R share).} -600 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1200 0 0 {name=MPD
W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} -20 -1200 0 0 {name=l229 lab=pg}
C {lab_pin.sym} 20 -1170 0 1 {name=l230 lab=pg}
C {lab_pin.sym} 20 -1200 0 1 {name=l231 lab=VDD}
T {sets the pin drop: narrow and
long, 0.5 V more Vsg than MPI
at 1.1 uA (0.44 to 0.56 V over
the corners, 0.22 V at W=1 L=4)} -20 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1200 0 0 {name=MPI
W=16 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -1230 0 1 {name=l232 lab=IREF}
C {lab_pin.sym} 280 -1200 0 0 {name=l233 lab=pg}
C {lab_pin.sym} 320 -1170 0 1 {name=l234 lab=nref}
C {lab_pin.sym} 320 -1200 0 1 {name=l235 lab=VDD}
T {pin cascode, IREF sits at pg
plus its Vsg. Wide for Vsg
near Vt at 10.5 uA, 0.44 V
Vds left at ss_cold} 280 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MND
W=1 L=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 1 {name=l236 lab=pg}
C {lab_pin.sym} 580 -1200 0 0 {name=l237 lab=nref}
C {lab_pin.sym} 620 -1170 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 620 -1200 0 1 {name=l239 lab=VSS}
T {2 units, 1.1 uA of the pin
current into MPD} 580 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1200 0 0 {name=MNREFC
W=1 L=1 nf=1 mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -1230 0 1 {name=l240 lab=nref}
C {lab_pin.sym} 880 -1200 0 0 {name=l241 lab=ncas}
C {lab_pin.sym} 920 -1170 0 1 {name=l242 lab=nrefs}
C {lab_pin.sym} 920 -1200 0 1 {name=l243 lab=VSS}
T {19 units, cascode of the
diode at MNCC density, so
MNREF and MNC share a Vds} 880 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1200 0 0 {name=MNREF
W=1 L=4 nf=1 mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l244 lab=nrefs}
C {lab_pin.sym} 1180 -1200 0 0 {name=l245 lab=nref}
C {lab_pin.sym} 1220 -1170 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 1220 -1200 0 1 {name=l247 lab=VSS}
T {IREF diode, 19 units at
0.55 uA, L=4 for mirror
accuracy} 1180 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1200 0 0 {name=MNCC
W=1 L=1 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 -1230 0 1 {name=l248 lab=pc}
C {lab_pin.sym} 1480 -1200 0 0 {name=l249 lab=ncas}
C {lab_pin.sym} 1520 -1170 0 1 {name=l250 lab=pcn}
C {lab_pin.sym} 1520 -1200 0 1 {name=l251 lab=VSS}
T {9 units, holds MNC off the
supply: 43 ppm/mV of pc
current without it} 1480 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MNC
W=1 L=4 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -1230 0 1 {name=l252 lab=pcn}
C {lab_pin.sym} 1780 -1200 0 0 {name=l253 lab=nref}
C {lab_pin.sym} 1820 -1170 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1820 -1200 0 1 {name=l255 lab=VSS}
T {9 units, 9:19 of the 10.5 uA
pin current (10 uA plus 0.5 V
on the source 1 Mohm) gives
5 uA into pc} 1780 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1200 0 0 {name=MPN
W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 -1230 0 1 {name=l256 lab=VDD}
C {lab_pin.sym} 2080 -1200 0 0 {name=l257 lab=pg}
C {lab_pin.sym} 2120 -1170 0 1 {name=l258 lab=ncas}
C {lab_pin.sym} 2120 -1200 0 1 {name=l259 lab=VDD}
T {copy of MPD, 1.1 uA
into MNCD} 2080 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1200 0 0 {name=MNCD
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 1 {name=l260 lab=ncas}
C {lab_pin.sym} 2380 -1200 0 0 {name=l261 lab=ncas}
C {lab_pin.sym} 2420 -1170 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 2420 -1200 0 1 {name=l263 lab=VSS}
T {ncas near 1 V: 0.27 to 0.34 V
on MNREF and MNC, 0.31 to
0.47 V on their cascodes
(L=4 leaves 0.18 V on MNREF)} 2380 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1200 0 0 {name=MNBC
W=1 L=4 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2720 -1230 0 1 {name=l264 lab=pcas}
C {lab_pin.sym} 2680 -1200 0 0 {name=l265 lab=nref}
C {lab_pin.sym} 2720 -1170 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 2720 -1200 0 1 {name=l267 lab=VSS}
T {9 units, 5 uA pcas current
from IREF alone, so the unit
Vds does not follow RREF} 2680 -1155 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MSI1
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l268 lab=VDD}
C {lab_pin.sym} 2080 -400 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 2120 -370 0 1 {name=l270 lab=starti}
C {lab_pin.sym} 2120 -400 0 1 {name=l271 lab=VDD}
T {pin loop start-up, as MSU1} 2080 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MSI2
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l272 lab=starti}
C {lab_pin.sym} 2380 -400 0 0 {name=l273 lab=nref}
C {lab_pin.sym} 2420 -370 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 2420 -400 0 1 {name=l275 lab=VSS}
T {sinks the pull-up once
the pin current flows} 2380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MSI3
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l276 lab=pg}
C {lab_pin.sym} 2680 -400 0 0 {name=l277 lab=starti}
C {lab_pin.sym} 2720 -370 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 2720 -400 0 1 {name=l279 lab=VSS}
T {kick, pulls pg down while
starti is high. A reference
that cannot lift IREF above
VDD leaves MPI off without it} 2680 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MPB
W=1.6 L=2 nf=1 mult=1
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
T {W=1.6 L=2 leaves 0.23 to 0.33 V
across the units and 0.14 V
on MPCC at ff_hot (W=1.2:
0.10 V, W=2.4: 20 ppm/mV at
ss_cold)} 1480 -355 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 300 0 0 {name=l137 lab=pc}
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
C {lab_pin.sym} 280 300 0 0 {name=l141 lab=pc}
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
C {lab_pin.sym} 2980 300 0 0 {name=l177 lab=pc}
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
C {lab_pin.sym} 3280 300 0 0 {name=l181 lab=pc}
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
C {lab_pin.sym} 4480 300 0 0 {name=l197 lab=pc}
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
C {lab_pin.sym} 4780 300 0 0 {name=l201 lab=pc}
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
C {lab_pin.sym} 5980 300 0 0 {name=l217 lab=pc}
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
C {lab_pin.sym} 6280 300 0 0 {name=l221 lab=pc}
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
