v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist rated_load"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
P 4 5 -15 -20 15 -20 15 20 -15 20 -15 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=RF dir=inout}
T {@name} 20 -15 0 0 0.2 0.2 {}
T {rated load} 20 0 0 0 0.15 0.15 {}
