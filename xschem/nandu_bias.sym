v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 7 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 7 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IREF dir=in}
L 7 -100 20 -80 20 {}
T {IREF} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IB_IN dir=out}
L 7 80 -80 100 -80 {}
T {IB_IN} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_BUF dir=out}
L 7 80 -40 100 -40 {}
T {IB_BUF} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB_GYR dir=out}
L 7 80 0 100 0 {}
T {IB_GYR} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IB_FDAC dir=out}
L 7 80 40 100 40 {}
T {IB_FDAC} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IB_QDAC dir=out}
L 7 80 80 100 80 {}
T {IB_QDAC} 75 74 0 1 0.2 0.2 {}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
