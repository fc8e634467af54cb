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
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -50 -20 50 20 {}
L 4 -50 20 50 -20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=ina dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=inb dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=outa dir=out}
B 5 67.5 17.5 72.5 22.5 {name=outb dir=out}
B 5 17.5 -62.5 22.5 -57.5 {name=sel dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} 25 -75 0 0 0.2 0.2 {}
