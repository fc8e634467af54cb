v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=fba dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=fbb dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=launcha dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=launchb dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=ina dir=out}
B 5 67.5 17.5 72.5 22.5 {name=inb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} 5 -85 0 0 0.2 0.2 {}
