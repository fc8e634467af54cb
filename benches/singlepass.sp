* single pass: the core launched for three passes, skew per pass and a .noise jitter estimate

.include $ROOT/spice/core.spice
.include $ROOT/spice/sor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient runs with copies = 0. The .noise copies replace the core after it.
.param copies = 0

.if (copies == 0)

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vgnd vss 0 0

* launch, one kit buffer for both loop-gate inputs
vlaunch launch_source vss pwl(0 0 300p 0 350p {vddd})
rlaunch launch_source launch_in 200
xlaunch launch launch_in vddd vss sg13g2_buf_8

* Challenge c31..c0 = 1010 0110 0111 0000 1111 0001 1100 1101 with odd weight, so par = 1
* and the parity switch crosses. Stage 16 passes straight and carries the edge measures.
vhigh high_source vss {vddd}
rhigh high_source high 1k
rlow low vss 1k
xc0 c0 high vddd vss sg13g2_buf_2
xc1 c1 low vddd vss sg13g2_buf_2
xc2 c2 high vddd vss sg13g2_buf_2
xc3 c3 high vddd vss sg13g2_buf_2
xc4 c4 low vddd vss sg13g2_buf_2
xc5 c5 low vddd vss sg13g2_buf_2
xc6 c6 high vddd vss sg13g2_buf_2
xc7 c7 high vddd vss sg13g2_buf_2
xc8 c8 high vddd vss sg13g2_buf_2
xc9 c9 low vddd vss sg13g2_buf_2
xc10 c10 low vddd vss sg13g2_buf_2
xc11 c11 low vddd vss sg13g2_buf_2
xc12 c12 high vddd vss sg13g2_buf_2
xc13 c13 high vddd vss sg13g2_buf_2
xc14 c14 high vddd vss sg13g2_buf_2
xc15 c15 high vddd vss sg13g2_buf_2
xc16 c16 low vddd vss sg13g2_buf_2
xc17 c17 low vddd vss sg13g2_buf_2
xc18 c18 low vddd vss sg13g2_buf_2
xc19 c19 low vddd vss sg13g2_buf_2
xc20 c20 high vddd vss sg13g2_buf_2
xc21 c21 high vddd vss sg13g2_buf_2
xc22 c22 high vddd vss sg13g2_buf_2
xc23 c23 low vddd vss sg13g2_buf_2
xc24 c24 low vddd vss sg13g2_buf_2
xc25 c25 high vddd vss sg13g2_buf_2
xc26 c26 high vddd vss sg13g2_buf_2
xc27 c27 low vddd vss sg13g2_buf_2
xc28 c28 low vddd vss sg13g2_buf_2
xc29 c29 high vddd vss sg13g2_buf_2
xc30 c30 low vddd vss sg13g2_buf_2
xc31 c31 high vddd vss sg13g2_buf_2
xpar par high vddd vss sg13g2_buf_2

* device under test
xcore launch launch par c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 outa outb q1 q2 vdd vss core

* controller buffers on the oscillator outputs
xosca osca outa vddd vss sg13g2_buf_1
xoscb oscb outb vddd vss sg13g2_buf_1

* At rest the array idles high with every buffer's middle node low and every switch gate
* net at its select level. The transient starts from these levels (uic) without an operating
* point, because Newton's method on the 64 inverters in series needs thousands of iterations
* and fails at ss_cold for some mismatch samples. The nodes left out settle well before
* launch, and every measure waits for the launch (td).
.ic v(launch)=0 v(par)={vddd}
.ic v(c0)={vddd} v(c1)=0 v(c2)={vddd} v(c3)={vddd} v(c4)=0 v(c5)=0 v(c6)={vddd} v(c7)={vddd}
+ v(c8)={vddd} v(c9)=0 v(c10)=0 v(c11)=0 v(c12)={vddd} v(c13)={vddd} v(c14)={vddd} v(c15)={vddd}
+ v(c16)=0 v(c17)=0 v(c18)=0 v(c19)=0 v(c20)={vddd} v(c21)={vddd} v(c22)={vddd} v(c23)=0
+ v(c24)=0 v(c25)={vddd} v(c26)={vddd} v(c27)=0 v(c28)=0 v(c29)={vddd} v(c30)=0 v(c31)={vddd}
.include $ROOT/benches/idle_mixed.spice

.else

* Copies of every element for the .noise points. Each copy has its input driven and its node
* held by a sense source at the levels that the transient shows at one instant of its edge.
* The sense current's .noise is the white noise current of the element into its node.
* The stage copies keep the schematic tgswitch and dbuf. The drawn stage has the same devices
* and its extraction adds only capacitance, which the driven and held nodes take up.
vsup vdd 0 {vdd}
vgnd vss 0 0

* .noise refers its input to a source with an AC value
vref ref vss 0 ac 1

* loop gate with launch high, driven on its feedback input
vnzgatea nzgate_ina vss 0
vnzgateb nzgate_inb vss 0
xnzgatea nzgate_ina vss vdd vdd nzgate_a nzgate_idlea vdd vss loopgate
xnzgateb vss nzgate_inb vdd vdd nzgate_idleb nzgate_b vdd vss loopgate
vsgatea nzgate_a vss 0
vsgateb nzgate_b vss 0
hsgatea nzsense_gatea vss vsgatea 1
hsgateb nzsense_gateb vss vsgateb 1

* stage switch, straight, driven from a buffer output
vnzswitcha nzswitch_ina vss 0
vnzswitchb nzswitch_inb vss 0
xnzswitcha nzswitch_ina vss nzswitch_a nzswitch_idlea vss vdd vss tgswitch
xnzswitchb vss nzswitch_inb nzswitch_idleb nzswitch_b vss vdd vss tgswitch
vsswitcha nzswitch_a vss 0
vsswitchb nzswitch_b vss 0
hsswitcha nzsense_switcha vss vsswitcha 1
hsswitchb nzsense_switchb vss vsswitchb 1

* parity switch, driven from a loop gate output
vnzparitya nzparity_ina vss 0
vnzparityb nzparity_inb vss 0
xnzparitya nzparity_ina vss nzparity_a nzparity_idlea vss vdd vss tgswitch
xnzparityb vss nzparity_inb nzparity_idleb nzparity_b vss vdd vss tgswitch
vsparitya nzparity_a vss 0
vsparityb nzparity_b vss 0
hsparitya nzsense_paritya vss vsparitya 1
hsparityb nzsense_parityb vss vsparityb 1

* First buffer inverter, driven on the buffer input, sensed at the middle node. That node has
* no pin, so the sense source reaches it by its name in dbuf.
vnzfirsta nzfirst_ina vss 0
vnzfirstb nzfirst_inb vss 0
xnzfirsta nzfirst_ina nzfirst_outa vdd vss dbuf
xnzfirstb nzfirst_inb nzfirst_outb vdd vss dbuf
vsfirsta xnzfirsta.mid vss 0
vsfirstb xnzfirstb.mid vss 0
hsfirsta nzsense_firsta vss vsfirsta 1
hsfirstb nzsense_firstb vss vsfirstb 1

* second buffer inverter, driven on the middle node by name, sensed at the buffer output
xnzseconda vss nzsecond_a vdd vss dbuf
xnzsecondb vss nzsecond_b vdd vss dbuf
vnzseconda xnzseconda.mid vss 0
vnzsecondb xnzsecondb.mid vss 0
vsseconda nzsecond_a vss 0
vssecondb nzsecond_b vss 0
hsseconda nzsense_seconda vss vsseconda 1
hssecondb nzsense_secondb vss vssecondb 1

.endif

.control
set num_threads=1
save v(vdd) v(outa) v(outb)
+ v(xcore.gatea) v(xcore.gateb) v(xcore.ina) v(xcore.inb)
+ v(xcore.xsor.a16) v(xcore.xsor.b16) v(xcore.xsor.xstage16.sa) v(xcore.xsor.xstage16.sb)
+ v(xcore.xsor.xstage16.xbufa_mid) v(xcore.xsor.xstage16.xbufb_mid) v(xcore.xsor.a17) v(xcore.xsor.b17)

* Three passes. Each stop halts the transient at the end of one pass, so the run ends
* after pass 3 at every corner. 40 ns is far beyond three passes at ss_cold.
stop when v(outa) < 0.3
tran 10p 40n uic
let pass_end = time[length(time) - 1]
if pass_end < 39n
  delete all
  stop when v(outa) > 0.9
  resume
end
let pass_end = time[length(time) - 1]
if pass_end < 39n
  delete all
  stop when v(outa) < 0.3
  resume
end
let pass_end = time[length(time) - 1]
if pass_end < 39n
  delete all
  stop when v(outb) < 0.3
  resume
end
delete all

let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10

* skew at the end of each pass
meas tran ta1 when v(outa)=$&half fall=1 td=300p
meas tran tb1 when v(outb)=$&half fall=1 td=300p
meas tran ta2 when v(outa)=$&half rise=1 td=300p
meas tran tb2 when v(outb)=$&half rise=1 td=300p
meas tran ta3 when v(outa)=$&half fall=2 td=300p
meas tran tb3 when v(outb)=$&half fall=2 td=300p
let skew1_ps = (tb1 - ta1) * 1e12
let skew2_ps = (tb2 - ta2) * 1e12
let skew3_ps = (tb3 - ta3) * 1e12
let skew_pass2_ps = skew2_ps - skew1_ps
let skew_pass3_ps = skew3_ps - skew2_ps
let dosc_ps = skew3_ps - skew1_ps
let pass_ns = (ta3 - ta1) / 2 * 1e9
let launch_offset_ps = skew1_ps - skew_pass3_ps
print skew1_ps skew_pass2_ps skew_pass3_ps dosc_ps pass_ns launch_offset_ps

* Edges for the jitter estimate, pass 2 rising and pass 3 falling at the array nodes. The
* instants lie along each element's edge in units of its 10-90 % transition from its 50 %
* crossing, the same list as in benches/chain.py. At each instant the input and the node
* voltage are read for the .noise copies. ngspice reads a minus sign between listed values as
* a subtraction, so the list is given shifted by 3 and moved back.
compose instants values 0 0.5 1 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 5 5.5 6
let instants = instants - 3
let count = length(instants)

meas tran mid_gate_a_2 when v(xcore.gatea)=$&half rise=1 td=300p
meas tran tr_gate_a_2 trig v(xcore.gatea) val=$&low rise=1 td=300p targ v(xcore.gatea) val=$&high rise=1 td=300p
meas tran mid_gate_b_2 when v(xcore.gateb)=$&half rise=1 td=300p
meas tran tr_gate_b_2 trig v(xcore.gateb) val=$&low rise=1 td=300p targ v(xcore.gateb) val=$&high rise=1 td=300p
meas tran mid_gate_a_3 when v(xcore.gatea)=$&half fall=2 td=300p
meas tran tr_gate_a_3 trig v(xcore.gatea) val=$&high fall=2 td=300p targ v(xcore.gatea) val=$&low fall=2 td=300p
meas tran mid_gate_b_3 when v(xcore.gateb)=$&half fall=2 td=300p
meas tran tr_gate_b_3 trig v(xcore.gateb) val=$&high fall=2 td=300p targ v(xcore.gateb) val=$&low fall=2 td=300p
let in_gate_a_2 = vector(count)
let node_gate_a_2 = vector(count)
let k = 0
while k < count
  let at = mid_gate_a_2 + instants[k] * tr_gate_a_2
  meas tran value find v(outa) at=$&at
  let in_gate_a_2[k] = value
  meas tran value find v(xcore.gatea) at=$&at
  let node_gate_a_2[k] = value
  let k = k + 1
end
let in_gate_b_2 = vector(count)
let node_gate_b_2 = vector(count)
let k = 0
while k < count
  let at = mid_gate_b_2 + instants[k] * tr_gate_b_2
  meas tran value find v(outb) at=$&at
  let in_gate_b_2[k] = value
  meas tran value find v(xcore.gateb) at=$&at
  let node_gate_b_2[k] = value
  let k = k + 1
end
let in_gate_a_3 = vector(count)
let node_gate_a_3 = vector(count)
let k = 0
while k < count
  let at = mid_gate_a_3 + instants[k] * tr_gate_a_3
  meas tran value find v(outa) at=$&at
  let in_gate_a_3[k] = value
  meas tran value find v(xcore.gatea) at=$&at
  let node_gate_a_3[k] = value
  let k = k + 1
end
let in_gate_b_3 = vector(count)
let node_gate_b_3 = vector(count)
let k = 0
while k < count
  let at = mid_gate_b_3 + instants[k] * tr_gate_b_3
  meas tran value find v(outb) at=$&at
  let in_gate_b_3[k] = value
  meas tran value find v(xcore.gateb) at=$&at
  let node_gate_b_3[k] = value
  let k = k + 1
end

meas tran mid_switch_a_2 when v(xcore.xsor.xstage16.sa)=$&half rise=1 td=300p
meas tran tr_switch_a_2 trig v(xcore.xsor.xstage16.sa) val=$&low rise=1 td=300p targ v(xcore.xsor.xstage16.sa) val=$&high rise=1 td=300p
meas tran mid_switch_b_2 when v(xcore.xsor.xstage16.sb)=$&half rise=1 td=300p
meas tran tr_switch_b_2 trig v(xcore.xsor.xstage16.sb) val=$&low rise=1 td=300p targ v(xcore.xsor.xstage16.sb) val=$&high rise=1 td=300p
meas tran mid_switch_a_3 when v(xcore.xsor.xstage16.sa)=$&half fall=2 td=300p
meas tran tr_switch_a_3 trig v(xcore.xsor.xstage16.sa) val=$&high fall=2 td=300p targ v(xcore.xsor.xstage16.sa) val=$&low fall=2 td=300p
meas tran mid_switch_b_3 when v(xcore.xsor.xstage16.sb)=$&half fall=2 td=300p
meas tran tr_switch_b_3 trig v(xcore.xsor.xstage16.sb) val=$&high fall=2 td=300p targ v(xcore.xsor.xstage16.sb) val=$&low fall=2 td=300p
let in_switch_a_2 = vector(count)
let node_switch_a_2 = vector(count)
let k = 0
while k < count
  let at = mid_switch_a_2 + instants[k] * tr_switch_a_2
  meas tran value find v(xcore.xsor.a16) at=$&at
  let in_switch_a_2[k] = value
  meas tran value find v(xcore.xsor.xstage16.sa) at=$&at
  let node_switch_a_2[k] = value
  let k = k + 1
end
let in_switch_b_2 = vector(count)
let node_switch_b_2 = vector(count)
let k = 0
while k < count
  let at = mid_switch_b_2 + instants[k] * tr_switch_b_2
  meas tran value find v(xcore.xsor.b16) at=$&at
  let in_switch_b_2[k] = value
  meas tran value find v(xcore.xsor.xstage16.sb) at=$&at
  let node_switch_b_2[k] = value
  let k = k + 1
end
let in_switch_a_3 = vector(count)
let node_switch_a_3 = vector(count)
let k = 0
while k < count
  let at = mid_switch_a_3 + instants[k] * tr_switch_a_3
  meas tran value find v(xcore.xsor.a16) at=$&at
  let in_switch_a_3[k] = value
  meas tran value find v(xcore.xsor.xstage16.sa) at=$&at
  let node_switch_a_3[k] = value
  let k = k + 1
end
let in_switch_b_3 = vector(count)
let node_switch_b_3 = vector(count)
let k = 0
while k < count
  let at = mid_switch_b_3 + instants[k] * tr_switch_b_3
  meas tran value find v(xcore.xsor.b16) at=$&at
  let in_switch_b_3[k] = value
  meas tran value find v(xcore.xsor.xstage16.sb) at=$&at
  let node_switch_b_3[k] = value
  let k = k + 1
end

meas tran mid_first_a_2 when v(xcore.xsor.xstage16.xbufa_mid)=$&half fall=1 td=300p
meas tran tr_first_a_2 trig v(xcore.xsor.xstage16.xbufa_mid) val=$&high fall=1 td=300p targ v(xcore.xsor.xstage16.xbufa_mid) val=$&low fall=1 td=300p
meas tran mid_first_b_2 when v(xcore.xsor.xstage16.xbufb_mid)=$&half fall=1 td=300p
meas tran tr_first_b_2 trig v(xcore.xsor.xstage16.xbufb_mid) val=$&high fall=1 td=300p targ v(xcore.xsor.xstage16.xbufb_mid) val=$&low fall=1 td=300p
meas tran mid_first_a_3 when v(xcore.xsor.xstage16.xbufa_mid)=$&half rise=2 td=300p
meas tran tr_first_a_3 trig v(xcore.xsor.xstage16.xbufa_mid) val=$&low rise=2 td=300p targ v(xcore.xsor.xstage16.xbufa_mid) val=$&high rise=2 td=300p
meas tran mid_first_b_3 when v(xcore.xsor.xstage16.xbufb_mid)=$&half rise=2 td=300p
meas tran tr_first_b_3 trig v(xcore.xsor.xstage16.xbufb_mid) val=$&low rise=2 td=300p targ v(xcore.xsor.xstage16.xbufb_mid) val=$&high rise=2 td=300p
let in_first_a_2 = vector(count)
let node_first_a_2 = vector(count)
let k = 0
while k < count
  let at = mid_first_a_2 + instants[k] * tr_first_a_2
  meas tran value find v(xcore.xsor.xstage16.sa) at=$&at
  let in_first_a_2[k] = value
  meas tran value find v(xcore.xsor.xstage16.xbufa_mid) at=$&at
  let node_first_a_2[k] = value
  let k = k + 1
end
let in_first_b_2 = vector(count)
let node_first_b_2 = vector(count)
let k = 0
while k < count
  let at = mid_first_b_2 + instants[k] * tr_first_b_2
  meas tran value find v(xcore.xsor.xstage16.sb) at=$&at
  let in_first_b_2[k] = value
  meas tran value find v(xcore.xsor.xstage16.xbufb_mid) at=$&at
  let node_first_b_2[k] = value
  let k = k + 1
end
let in_first_a_3 = vector(count)
let node_first_a_3 = vector(count)
let k = 0
while k < count
  let at = mid_first_a_3 + instants[k] * tr_first_a_3
  meas tran value find v(xcore.xsor.xstage16.sa) at=$&at
  let in_first_a_3[k] = value
  meas tran value find v(xcore.xsor.xstage16.xbufa_mid) at=$&at
  let node_first_a_3[k] = value
  let k = k + 1
end
let in_first_b_3 = vector(count)
let node_first_b_3 = vector(count)
let k = 0
while k < count
  let at = mid_first_b_3 + instants[k] * tr_first_b_3
  meas tran value find v(xcore.xsor.xstage16.sb) at=$&at
  let in_first_b_3[k] = value
  meas tran value find v(xcore.xsor.xstage16.xbufb_mid) at=$&at
  let node_first_b_3[k] = value
  let k = k + 1
end

meas tran mid_second_a_2 when v(xcore.xsor.a17)=$&half rise=1 td=300p
meas tran tr_second_a_2 trig v(xcore.xsor.a17) val=$&low rise=1 td=300p targ v(xcore.xsor.a17) val=$&high rise=1 td=300p
meas tran mid_second_b_2 when v(xcore.xsor.b17)=$&half rise=1 td=300p
meas tran tr_second_b_2 trig v(xcore.xsor.b17) val=$&low rise=1 td=300p targ v(xcore.xsor.b17) val=$&high rise=1 td=300p
meas tran mid_second_a_3 when v(xcore.xsor.a17)=$&half fall=2 td=300p
meas tran tr_second_a_3 trig v(xcore.xsor.a17) val=$&high fall=2 td=300p targ v(xcore.xsor.a17) val=$&low fall=2 td=300p
meas tran mid_second_b_3 when v(xcore.xsor.b17)=$&half fall=2 td=300p
meas tran tr_second_b_3 trig v(xcore.xsor.b17) val=$&high fall=2 td=300p targ v(xcore.xsor.b17) val=$&low fall=2 td=300p
let in_second_a_2 = vector(count)
let node_second_a_2 = vector(count)
let k = 0
while k < count
  let at = mid_second_a_2 + instants[k] * tr_second_a_2
  meas tran value find v(xcore.xsor.xstage16.xbufa_mid) at=$&at
  let in_second_a_2[k] = value
  meas tran value find v(xcore.xsor.a17) at=$&at
  let node_second_a_2[k] = value
  let k = k + 1
end
let in_second_b_2 = vector(count)
let node_second_b_2 = vector(count)
let k = 0
while k < count
  let at = mid_second_b_2 + instants[k] * tr_second_b_2
  meas tran value find v(xcore.xsor.xstage16.xbufb_mid) at=$&at
  let in_second_b_2[k] = value
  meas tran value find v(xcore.xsor.b17) at=$&at
  let node_second_b_2[k] = value
  let k = k + 1
end
let in_second_a_3 = vector(count)
let node_second_a_3 = vector(count)
let k = 0
while k < count
  let at = mid_second_a_3 + instants[k] * tr_second_a_3
  meas tran value find v(xcore.xsor.xstage16.xbufa_mid) at=$&at
  let in_second_a_3[k] = value
  meas tran value find v(xcore.xsor.a17) at=$&at
  let node_second_a_3[k] = value
  let k = k + 1
end
let in_second_b_3 = vector(count)
let node_second_b_3 = vector(count)
let k = 0
while k < count
  let at = mid_second_b_3 + instants[k] * tr_second_b_3
  meas tran value find v(xcore.xsor.xstage16.xbufb_mid) at=$&at
  let in_second_b_3[k] = value
  meas tran value find v(xcore.xsor.b17) at=$&at
  let node_second_b_3[k] = value
  let k = k + 1
end

* With par = 1 the parity switch crosses, so ina follows gateb and inb follows gatea.
meas tran mid_parity_a_2 when v(xcore.ina)=$&half rise=1 td=300p
meas tran tr_parity_a_2 trig v(xcore.ina) val=$&low rise=1 td=300p targ v(xcore.ina) val=$&high rise=1 td=300p
meas tran mid_parity_b_2 when v(xcore.inb)=$&half rise=1 td=300p
meas tran tr_parity_b_2 trig v(xcore.inb) val=$&low rise=1 td=300p targ v(xcore.inb) val=$&high rise=1 td=300p
meas tran mid_parity_a_3 when v(xcore.ina)=$&half fall=2 td=300p
meas tran tr_parity_a_3 trig v(xcore.ina) val=$&high fall=2 td=300p targ v(xcore.ina) val=$&low fall=2 td=300p
meas tran mid_parity_b_3 when v(xcore.inb)=$&half fall=2 td=300p
meas tran tr_parity_b_3 trig v(xcore.inb) val=$&high fall=2 td=300p targ v(xcore.inb) val=$&low fall=2 td=300p
let in_parity_a_2 = vector(count)
let node_parity_a_2 = vector(count)
let k = 0
while k < count
  let at = mid_parity_a_2 + instants[k] * tr_parity_a_2
  meas tran value find v(xcore.gateb) at=$&at
  let in_parity_a_2[k] = value
  meas tran value find v(xcore.ina) at=$&at
  let node_parity_a_2[k] = value
  let k = k + 1
end
let in_parity_b_2 = vector(count)
let node_parity_b_2 = vector(count)
let k = 0
while k < count
  let at = mid_parity_b_2 + instants[k] * tr_parity_b_2
  meas tran value find v(xcore.gatea) at=$&at
  let in_parity_b_2[k] = value
  meas tran value find v(xcore.inb) at=$&at
  let node_parity_b_2[k] = value
  let k = k + 1
end
let in_parity_a_3 = vector(count)
let node_parity_a_3 = vector(count)
let k = 0
while k < count
  let at = mid_parity_a_3 + instants[k] * tr_parity_a_3
  meas tran value find v(xcore.gateb) at=$&at
  let in_parity_a_3[k] = value
  meas tran value find v(xcore.ina) at=$&at
  let node_parity_a_3[k] = value
  let k = k + 1
end
let in_parity_b_3 = vector(count)
let node_parity_b_3 = vector(count)
let k = 0
while k < count
  let at = mid_parity_b_3 + instants[k] * tr_parity_b_3
  meas tran value find v(xcore.gatea) at=$&at
  let in_parity_b_3[k] = value
  meas tran value find v(xcore.inb) at=$&at
  let node_parity_b_3[k] = value
  let k = k + 1
end

* hand the transient's figures to the jitter arithmetic
set edges = singlepass_edges.txt
echo "skew1_ps = $&skew1_ps" > $edges
echo "skew_pass2_ps = $&skew_pass2_ps" >> $edges
echo "skew_pass3_ps = $&skew_pass3_ps" >> $edges
echo "pass_ns = $&pass_ns" >> $edges
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let value = instants[$k]
  echo "instant_$k = $&value" >> $edges
end
foreach element gate switch first second parity
  foreach edge a_2 b_2 a_3 b_3
    let value = tr_{$element}_{$edge}
    echo "transition_{$element}_{$edge} = $&value" >> $edges
  end
end
set tranplot = $curplot

* Copies in place of the core, set to each instant of the pass 2 edges and then of the pass 3
* edges. The list of indices is that of the instants.
alterparam copies = 1
reset
foreach pass 2 3
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    setplot $tranplot
    foreach element gate switch first second parity
      foreach side a b
        let value = in_{$element}_{$side}_{$pass}[$k]
        alter vnz{$element}{$side} dc = $&value
        let value = node_{$element}_{$side}_{$pass}[$k]
        alter vs{$element}{$side} dc = $&value
      end
    end
    foreach element gate switch first second parity
      foreach side a b
        noise v(nzsense_{$element}{$side}) vref lin 2 1e9 2e9
        let density = onoise_total^2 / 1e9
        echo "density_{$element}_{$side}_{$pass}_$k = $&density" >> $edges
      end
    end
  end
end
rusage time
.endc
.end
