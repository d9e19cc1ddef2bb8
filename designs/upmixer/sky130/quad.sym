v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xquad"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {LOP} -75 -44 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=LOP dir=in}
L 4 -100 -20 -80 -20 {}
T {LON} -75 -24 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LON dir=in}
L 4 -100 20 -80 20 {}
T {S1} -75 16 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=S1 dir=inout}
L 4 -100 40 -80 40 {}
T {S2} -75 36 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=S2 dir=inout}
L 4 80 -40 100 -40 {}
T {OUTP} 75 -44 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
L 4 80 -20 100 -20 {}
T {OUTN} 75 -24 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
L 4 0 60 0 80 {}
T {VSS} 4 46 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 0 0 0 0.25 0.25 {}
T {@name} 80 -80 0 0 0.2 0.2 {}
