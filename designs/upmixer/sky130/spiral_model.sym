v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @model"
template="name=x1 model=spiral_sky130"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 20 0 40 0 {}
A 4 0 -20 10 270 180 {}
A 4 0 0 10 270 180 {}
A 4 0 20 10 270 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=P1 dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=P2 dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=SUB dir=inout}
T {@name} 15 -35 0 0 0.2 0.2 {}
T {@model} 15 15 0 0 0.2 0.2 {}
T {SUB} 25 -12 0 0 0.15 0.15 {}
