v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=N1}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=VBIAS3}
C {ipin.sym} -300 -250 0 0 {name=p5 lab=VBIAS4}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6D lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l6G lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l6S lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6B lab=VSS}
T {bias master, 20 uA in at 0.3 V overdrive} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN10A
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l7D lab=vg10}
C {lab_pin.sym} -20 960 0 0 {name=l7G lab=IB}
C {lab_pin.sym} 20 990 0 1 {name=l7S lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l7B lab=VSS}
T {one unit of the 40 uA sink into M10R} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MN10B
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l8D lab=vg10}
C {lab_pin.sym} 380 640 0 0 {name=l8G lab=IB}
C {lab_pin.sym} 420 670 0 1 {name=l8S lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l8B lab=VSS}
T {second unit, separate for matching} 460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MN9
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l9D lab=vb9}
C {lab_pin.sym} 780 320 0 0 {name=l9G lab=IB}
C {lab_pin.sym} 820 350 0 1 {name=l9S lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l9B lab=VSS}
T {20 uA for the cascode bias of M9} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M10R
W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l10D lab=vg10}
C {lab_pin.sym} 1180 0 0 0 {name=l10G lab=vg10}
C {lab_pin.sym} 1220 -30 0 1 {name=l10S lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l10B lab=VDD}
T {master of M10 at 1:4, I7 is 133 uA at tt with M9 at the triode edge} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 960 0 0 {name=M10
W=80 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l11D lab=n10}
C {lab_pin.sym} 1180 960 0 0 {name=l11G lab=vg10}
C {lab_pin.sym} 1220 930 0 1 {name=l11S lab=VDD}
C {lab_pin.sym} 1220 960 0 1 {name=l11B lab=VDD}
T {I7 source, wide for about 0.2 V Vdsat} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 640 0 0 {name=M9B
W=1.6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l12D lab=vb9}
C {lab_pin.sym} 1580 640 0 0 {name=l12G lab=vb9}
C {lab_pin.sym} 1620 610 0 1 {name=l12S lab=VDD}
C {lab_pin.sym} 1620 640 0 1 {name=l12B lab=VDD}
T {narrow diode sets Vb9, which leaves M9 at the triode edge at tt} 1660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=M9
W=40 L=0.35 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2020 350 0 1 {name=l13D lab=n3}
C {lab_pin.sym} 1980 320 0 0 {name=l13G lab=vb9}
C {lab_pin.sym} 2020 290 0 1 {name=l13S lab=n10}
C {lab_pin.sym} 2020 320 0 1 {name=l13B lab=VDD}
T {cascode on M10, lifts the n3 output resistance} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M8
W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l14D lab=n3}
C {lab_pin.sym} 2380 0 0 0 {name=l14G lab=VBIAS4}
C {lab_pin.sym} 2420 30 0 1 {name=l14S lab=n4}
C {lab_pin.sym} 2420 0 0 1 {name=l14B lab=VSS}
T {Vbias4 cascode, its gm8 trims the loss} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 960 0 0 {name=M7
W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l15D lab=n4}
C {lab_pin.sym} 2380 960 0 0 {name=l15G lab=N1}
C {lab_pin.sym} 2420 990 0 1 {name=l15S lab=s7}
C {lab_pin.sym} 2420 960 0 1 {name=l15B lab=VSS}
T {wide LVT keeps n1 low for the n3 stack} 2460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 640 0 0 {name=R7 W=2.2 L=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 610 0 1 {name=l16P lab=s7}
C {lab_pin.sym} 2800 670 0 1 {name=l16M lab=VSS}
C {lab_pin.sym} 2780 640 0 0 {name=l16B lab=VSS}
T {390 ohm degeneration widens the n1 linear range as far as the n3 stack allows} 2860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 160 0 0 {name=M6
W=60 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l17D lab=VDD}
C {lab_pin.sym} 3180 160 0 0 {name=l17G lab=n3}
C {lab_pin.sym} 3220 190 0 1 {name=l17S lab=N1}
C {lab_pin.sym} 3220 160 0 1 {name=l17B lab=N1}
T {follower at I6 = 1 mA, body on source in deep n-well to save 0.15 V of n3} 3260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1120 0 0 {name=M5
W=30 L=0.25 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 1 {name=l18D lab=N1}
C {lab_pin.sym} 3180 1120 0 0 {name=l18G lab=VBIAS3}
C {lab_pin.sym} 3220 1150 0 1 {name=l18S lab=s5}
C {lab_pin.sym} 3220 1120 0 1 {name=l18B lab=VSS}
T {I6 sink, 10 times M5R} 3260 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 800 0 0 {name=R5 W=5.73 L=2.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 770 0 1 {name=l19P lab=s5}
C {lab_pin.sym} 3600 830 0 1 {name=l19M lab=VSS}
C {lab_pin.sym} 3580 800 0 0 {name=l19B lab=VSS}
T {200 ohm degeneration cuts the M5 noise at n1} 3660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 320 0 0 {name=M5R
W=3 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=l20D lab=VBIAS3}
C {lab_pin.sym} 3980 320 0 0 {name=l20G lab=VBIAS3}
C {lab_pin.sym} 4020 350 0 1 {name=l20S lab=s5r}
C {lab_pin.sym} 4020 320 0 1 {name=l20B lab=VSS}
T {master of M5, takes the frequency DAC current} 4060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=R5R W=0.69 L=2.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 1 {name=l21P lab=s5r}
C {lab_pin.sym} 4400 30 0 1 {name=l21M lab=VSS}
C {lab_pin.sym} 4380 0 0 0 {name=l21B lab=VSS}
T {2 kohm, ten times R5} 4460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 800 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 770 0 1 {name=l22c0 lab=VBIAS3}
C {lab_pin.sym} 4400 830 0 1 {name=l22c1 lab=VSS}
T {1.8 pF decouples Vbias3 so the DAC noise stays off n1} 4460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 160 0 0 {name=CQ model=cap_mim_m3_1 W=6.191 L=6.191 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 130 0 1 {name=l23c0 lab=N1}
C {lab_pin.sym} 4800 190 0 1 {name=l23c1 lab=n4}
T {80 fF across M7 gate-drain cancels most of the loss, about 7 ohm per fF} 4860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 800 0 0 {name=CL model=cap_mim_m3_1 W=13.6 L=13.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 770 0 1 {name=l24c0 lab=n3}
C {lab_pin.sym} 4800 830 0 1 {name=l24c1 lab=N1}
T {0.38 pF from n3 to n1 sets L = (c2 + c3)/(gm6 gm7)} 4860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 160 0 0 {name=R4 W=0.35 L=13.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5200 130 0 1 {name=l25P lab=VBIAS4}
C {lab_pin.sym} 5200 190 0 1 {name=l25M lab=b4}
C {lab_pin.sym} 5180 160 0 0 {name=l25B lab=VSS}
T {14 kohm maps the Q DAC onto Vbias4 = 1.0 to 1.5 V} 5260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 960 0 0 {name=M4B
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5220 930 0 1 {name=l26D lab=b4}
C {lab_pin.sym} 5180 960 0 0 {name=l26G lab=b4}
C {lab_pin.sym} 5220 990 0 1 {name=l26S lab=VSS}
C {lab_pin.sym} 5220 960 0 1 {name=l26B lab=VSS}
T {diode under R4, tracks Vgs8} 5260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 640 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 610 0 1 {name=l27c0 lab=VBIAS4}
C {lab_pin.sym} 5600 670 0 1 {name=l27c1 lab=VSS}
T {1.8 pF decouples Vbias4} 5660 630 0 0 0.2 0.2 {}
