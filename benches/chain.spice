* chain: the end of the array, the loop gate, the parity switch and four array stages, both
* paths driven alike from one source, loaded as in the core

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* last array stage, shaped by one buffer from the source
xshapea src ra vdd vss dbuf
xshapeb src rb vdd vss dbuf
xlast ra rb outa outb vss vdd vss stage

* arbiter behind its isolation buffers and the controller buffers
xisolatea outa arbiter_a vdd vss isobuf
xisolateb outb arbiter_b vdd vss isobuf
xarbiter arbiter_a arbiter_b q1 q2 vdd vss arbiter
xosca osca outa vdd vss sg13g2_buf_1
xoscb oscb outb vdd vss sg13g2_buf_1

* launched loop gate, the return route, then the parity switch crossed as in the single-pass bench
xgate outa outb vdd vdd gatea gateb vdd vss loopgate
croutea gatea vss 12.6f
crouteb gateb vss 12.6f
xparity gatea gateb ina inb vdd vdd vss tgswitch

* stages 0 to 3, straight
xstage0 ina inb a1 b1 vss vdd vss stage
xstage1 a1 b1 a2 b2 vss vdd vss stage
xstage2 a2 b2 a3 b3 vss vdd vss stage
xstage3 a3 b3 a4 b4 vss vdd vss stage
