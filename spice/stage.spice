* stage: crossing switch and a buffer on each path, the reference for the drawn stage
.include ../build/xschem/tgswitch.spice
.include ../build/xschem/dbuf.spice

.subckt stage ina inb outa outb sel vdd vss
xswitch ina inb sa sb sel vdd vss tgswitch
xbufa sa outa vdd vss dbuf
xbufb sb outb vdd vss dbuf
.ends stage
