v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -25 -6 0 0 0.2 0.2 {}
T {@name} 5 -55 0 0 0.2 0.2 {}
T {in} -55 -14 0 0 0.15 0.15 {}
T {out} 38 -14 0 0 0.15 0.15 {}
