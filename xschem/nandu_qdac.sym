v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
T {nandu_qdac} -90 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB dir=in}
L 4 -120 40 -100 40 {}
T {IB} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=QCODE0 dir=in}
L 4 -120 60 -100 60 {}
T {QCODE0} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=QCODE1 dir=in}
L 4 -120 80 -100 80 {}
T {QCODE1} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=QCODE2 dir=in}
L 4 -120 100 -100 100 {}
T {QCODE2} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=QCODE3 dir=in}
L 4 -120 120 -100 120 {}
T {QCODE3} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IOUT dir=out}
L 4 -120 140 -100 140 {}
T {IOUT} -95 134 0 0 0.15 0.15 {}
