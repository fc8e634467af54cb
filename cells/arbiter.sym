v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=a dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=b dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=q1 dir=out}
B 5 67.5 17.5 72.5 22.5 {name=q2 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} 25 -55 0 0 0.2 0.2 {}
T {a} -45 -26 0 0 0.15 0.15 {}
T {b} -45 14 0 0 0.15 0.15 {}
T {q1} 30 -26 0 0 0.15 0.15 {}
T {q2} 30 14 0 0 0.15 0.15 {}
