v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
T {BBIP} -115 -84 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=BBIP dir=in}
L 4 -140 -60 -120 -60 {}
T {BBIN} -115 -64 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=BBIN dir=in}
L 4 -140 -40 -120 -40 {}
T {BBQP} -115 -44 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=BBQP dir=in}
L 4 -140 -20 -120 -20 {}
T {BBQN} -115 -24 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=BBQN dir=in}
L 4 -140 0 -120 0 {}
T {LOIP} -115 -4 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=LOIP dir=in}
L 4 -140 20 -120 20 {}
T {LOIN} -115 16 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=LOIN dir=in}
L 4 -140 40 -120 40 {}
T {LOQP} -115 36 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=LOQP dir=in}
L 4 -140 60 -120 60 {}
T {LOQN} -115 56 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=LOQN dir=in}
L 4 120 -80 140 -80 {}
T {RFP} 115 -84 0 1 0.15 0.15 {}
B 5 137.5 -82.5 142.5 -77.5 {name=RFP dir=out}
L 4 120 -60 140 -60 {}
T {RFN} 115 -64 0 1 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=RFN dir=out}
L 4 -140 80 -120 80 {}
T {IBIAS} -115 76 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IBIAS dir=in}
L 4 0 -120 0 -100 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 100 0 120 {}
T {VSS} 4 86 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 120 -120 0 0 0.2 0.2 {}
