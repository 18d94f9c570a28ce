v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 7 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 7 -100 60 -80 60 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFIN dir=in}
L 7 -100 -20 -80 -20 {}
T {RFIN} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=FILT dir=out}
L 7 80 0 100 0 {}
T {FILT} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IB dir=in}
L 7 -100 20 -80 20 {}
T {IB} -75 14 0 0 0.2 0.2 {}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
