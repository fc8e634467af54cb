* chain: the end of the array, the parity switch, the loop gate and four array stages, both
* paths driven alike from one source, loaded as in the core

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* last array stage, shaped by one buffer from the source
xshapea src ra vdd vss dbuf
xshapeb src rb vdd vss dbuf
xlast ra rb sla slb vss vdd vss tgswitch
xlasta sla outa vdd vss dbuf
xlastb slb outb vdd vss dbuf
cslasta sla vss 0.5f
cslastb slb vss 0.5f

* array outputs with the arbiter and the controller buffers
xarbiter outa outb q1 q2 vdd vss arbiter
xosca osca outa vdd vss sg13g2_buf_1
xoscb oscb outb vdd vss sg13g2_buf_1
couta outa vss 2f
coutb outb vss 2f

* parity switch, crossed as in the single-pass bench, and the launched loop gate
xparity outa outb fba fbb vdd vdd vss tgswitch
cfba fba vss 5f
cfbb fbb vss 5f
xgate fba fbb vdd vdd ina inb vdd vss loopgate
cina ina vss 1f
cinb inb vss 1f

* stages 0 to 3, straight
xswitch0 ina inb sa0 sb0 vss vdd vss tgswitch
xbufa0 sa0 a1 vdd vss dbuf
xbufb0 sb0 b1 vdd vss dbuf
cswa0 sa0 vss 0.5f
cswb0 sb0 vss 0.5f
cwa0 a1 vss 1.0f
cwb0 b1 vss 1.0f
xswitch1 a1 b1 sa1 sb1 vss vdd vss tgswitch
xbufa1 sa1 a2 vdd vss dbuf
xbufb1 sb1 b2 vdd vss dbuf
cswa1 sa1 vss 0.5f
cswb1 sb1 vss 0.5f
cwa1 a2 vss 1.0f
cwb1 b2 vss 1.0f
xswitch2 a2 b2 sa2 sb2 vss vdd vss tgswitch
xbufa2 sa2 a3 vdd vss dbuf
xbufb2 sb2 b3 vdd vss dbuf
cswa2 sa2 vss 0.5f
cswb2 sb2 vss 0.5f
cwa2 a3 vss 1.0f
cwb2 b3 vss 1.0f
xswitch3 a3 b3 sa3 sb3 vss vdd vss tgswitch
xbufa3 sa3 a4 vdd vss dbuf
xbufb3 sb3 b4 vdd vss dbuf
cswa3 sa3 vss 0.5f
cswb3 sb3 vss 0.5f
cwa3 a4 vss 1.0f
cwb3 b4 vss 1.0f
