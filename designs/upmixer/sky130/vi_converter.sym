v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xvi"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {BBP} -75 -44 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BBP dir=in}
L 4 -100 -20 -80 -20 {}
T {BBN} -75 -24 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BBN dir=in}
L 4 80 -40 100 -40 {}
T {S1} 75 -44 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=S1 dir=out}
L 4 80 -20 100 -20 {}
T {S2} 75 -24 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=S2 dir=out}
L 4 -100 40 -80 40 {}
T {VBP} -75 36 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
L 4 0 -80 0 -60 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 60 0 80 {}
T {VSS} 4 46 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} 80 -80 0 0 0.2 0.2 {}
