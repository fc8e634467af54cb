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
xlaunch launch launch_in vddd vss sg13g2_buf_2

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

* At rest the array idles high with every buffer's middle node low. The transient starts from
* these levels (uic) without an operating point, because Newton's method on the 64 inverters
* in series needs thousands of iterations and fails at ss_cold for some mismatch samples. The
* nodes left out settle well before launch, and every measure waits for the launch (td).
.ic v(launch)=0 v(par)={vddd}
.ic v(c0)={vddd} v(c1)=0 v(c2)={vddd} v(c3)={vddd} v(c4)=0 v(c5)=0 v(c6)={vddd} v(c7)={vddd}
+ v(c8)={vddd} v(c9)=0 v(c10)=0 v(c11)=0 v(c12)={vddd} v(c13)={vddd} v(c14)={vddd} v(c15)={vddd}
+ v(c16)=0 v(c17)=0 v(c18)=0 v(c19)=0 v(c20)={vddd} v(c21)={vddd} v(c22)={vddd} v(c23)=0
+ v(c24)=0 v(c25)={vddd} v(c26)={vddd} v(c27)=0 v(c28)=0 v(c29)={vddd} v(c30)=0 v(c31)={vddd}
.ic v(xcore.ina)={vdd} v(xcore.inb)={vdd} v(xcore.fba)={vdd} v(xcore.fbb)={vdd}
+ v(outa)={vdd} v(outb)={vdd}
.ic v(xcore.xsor.a1)={vdd} v(xcore.xsor.a2)={vdd} v(xcore.xsor.a3)={vdd} v(xcore.xsor.a4)={vdd}
+ v(xcore.xsor.a5)={vdd} v(xcore.xsor.a6)={vdd} v(xcore.xsor.a7)={vdd} v(xcore.xsor.a8)={vdd}
+ v(xcore.xsor.a9)={vdd} v(xcore.xsor.a10)={vdd} v(xcore.xsor.a11)={vdd} v(xcore.xsor.a12)={vdd}
+ v(xcore.xsor.a13)={vdd} v(xcore.xsor.a14)={vdd} v(xcore.xsor.a15)={vdd} v(xcore.xsor.a16)={vdd}
+ v(xcore.xsor.a17)={vdd} v(xcore.xsor.a18)={vdd} v(xcore.xsor.a19)={vdd} v(xcore.xsor.a20)={vdd}
+ v(xcore.xsor.a21)={vdd} v(xcore.xsor.a22)={vdd} v(xcore.xsor.a23)={vdd} v(xcore.xsor.a24)={vdd}
+ v(xcore.xsor.a25)={vdd} v(xcore.xsor.a26)={vdd} v(xcore.xsor.a27)={vdd} v(xcore.xsor.a28)={vdd}
+ v(xcore.xsor.a29)={vdd} v(xcore.xsor.a30)={vdd} v(xcore.xsor.a31)={vdd}
.ic v(xcore.xsor.b1)={vdd} v(xcore.xsor.b2)={vdd} v(xcore.xsor.b3)={vdd} v(xcore.xsor.b4)={vdd}
+ v(xcore.xsor.b5)={vdd} v(xcore.xsor.b6)={vdd} v(xcore.xsor.b7)={vdd} v(xcore.xsor.b8)={vdd}
+ v(xcore.xsor.b9)={vdd} v(xcore.xsor.b10)={vdd} v(xcore.xsor.b11)={vdd} v(xcore.xsor.b12)={vdd}
+ v(xcore.xsor.b13)={vdd} v(xcore.xsor.b14)={vdd} v(xcore.xsor.b15)={vdd} v(xcore.xsor.b16)={vdd}
+ v(xcore.xsor.b17)={vdd} v(xcore.xsor.b18)={vdd} v(xcore.xsor.b19)={vdd} v(xcore.xsor.b20)={vdd}
+ v(xcore.xsor.b21)={vdd} v(xcore.xsor.b22)={vdd} v(xcore.xsor.b23)={vdd} v(xcore.xsor.b24)={vdd}
+ v(xcore.xsor.b25)={vdd} v(xcore.xsor.b26)={vdd} v(xcore.xsor.b27)={vdd} v(xcore.xsor.b28)={vdd}
+ v(xcore.xsor.b29)={vdd} v(xcore.xsor.b30)={vdd} v(xcore.xsor.b31)={vdd}
.ic v(xcore.xsor.sa0)={vdd} v(xcore.xsor.sa1)={vdd} v(xcore.xsor.sa2)={vdd} v(xcore.xsor.sa3)={vdd}
+ v(xcore.xsor.sa4)={vdd} v(xcore.xsor.sa5)={vdd} v(xcore.xsor.sa6)={vdd} v(xcore.xsor.sa7)={vdd}
+ v(xcore.xsor.sa8)={vdd} v(xcore.xsor.sa9)={vdd} v(xcore.xsor.sa10)={vdd} v(xcore.xsor.sa11)={vdd}
+ v(xcore.xsor.sa12)={vdd} v(xcore.xsor.sa13)={vdd} v(xcore.xsor.sa14)={vdd} v(xcore.xsor.sa15)={vdd}
+ v(xcore.xsor.sa16)={vdd} v(xcore.xsor.sa17)={vdd} v(xcore.xsor.sa18)={vdd} v(xcore.xsor.sa19)={vdd}
+ v(xcore.xsor.sa20)={vdd} v(xcore.xsor.sa21)={vdd} v(xcore.xsor.sa22)={vdd} v(xcore.xsor.sa23)={vdd}
+ v(xcore.xsor.sa24)={vdd} v(xcore.xsor.sa25)={vdd} v(xcore.xsor.sa26)={vdd} v(xcore.xsor.sa27)={vdd}
+ v(xcore.xsor.sa28)={vdd} v(xcore.xsor.sa29)={vdd} v(xcore.xsor.sa30)={vdd} v(xcore.xsor.sa31)={vdd}
.ic v(xcore.xsor.sb0)={vdd} v(xcore.xsor.sb1)={vdd} v(xcore.xsor.sb2)={vdd} v(xcore.xsor.sb3)={vdd}
+ v(xcore.xsor.sb4)={vdd} v(xcore.xsor.sb5)={vdd} v(xcore.xsor.sb6)={vdd} v(xcore.xsor.sb7)={vdd}
+ v(xcore.xsor.sb8)={vdd} v(xcore.xsor.sb9)={vdd} v(xcore.xsor.sb10)={vdd} v(xcore.xsor.sb11)={vdd}
+ v(xcore.xsor.sb12)={vdd} v(xcore.xsor.sb13)={vdd} v(xcore.xsor.sb14)={vdd} v(xcore.xsor.sb15)={vdd}
+ v(xcore.xsor.sb16)={vdd} v(xcore.xsor.sb17)={vdd} v(xcore.xsor.sb18)={vdd} v(xcore.xsor.sb19)={vdd}
+ v(xcore.xsor.sb20)={vdd} v(xcore.xsor.sb21)={vdd} v(xcore.xsor.sb22)={vdd} v(xcore.xsor.sb23)={vdd}
+ v(xcore.xsor.sb24)={vdd} v(xcore.xsor.sb25)={vdd} v(xcore.xsor.sb26)={vdd} v(xcore.xsor.sb27)={vdd}
+ v(xcore.xsor.sb28)={vdd} v(xcore.xsor.sb29)={vdd} v(xcore.xsor.sb30)={vdd} v(xcore.xsor.sb31)={vdd}
.ic v(xcore.xsor.xbufa0.mid)=0 v(xcore.xsor.xbufa1.mid)=0 v(xcore.xsor.xbufa2.mid)=0
+ v(xcore.xsor.xbufa3.mid)=0 v(xcore.xsor.xbufa4.mid)=0 v(xcore.xsor.xbufa5.mid)=0
+ v(xcore.xsor.xbufa6.mid)=0 v(xcore.xsor.xbufa7.mid)=0 v(xcore.xsor.xbufa8.mid)=0
+ v(xcore.xsor.xbufa9.mid)=0 v(xcore.xsor.xbufa10.mid)=0 v(xcore.xsor.xbufa11.mid)=0
+ v(xcore.xsor.xbufa12.mid)=0 v(xcore.xsor.xbufa13.mid)=0 v(xcore.xsor.xbufa14.mid)=0
+ v(xcore.xsor.xbufa15.mid)=0 v(xcore.xsor.xbufa16.mid)=0 v(xcore.xsor.xbufa17.mid)=0
+ v(xcore.xsor.xbufa18.mid)=0 v(xcore.xsor.xbufa19.mid)=0 v(xcore.xsor.xbufa20.mid)=0
+ v(xcore.xsor.xbufa21.mid)=0 v(xcore.xsor.xbufa22.mid)=0 v(xcore.xsor.xbufa23.mid)=0
+ v(xcore.xsor.xbufa24.mid)=0 v(xcore.xsor.xbufa25.mid)=0 v(xcore.xsor.xbufa26.mid)=0
+ v(xcore.xsor.xbufa27.mid)=0 v(xcore.xsor.xbufa28.mid)=0 v(xcore.xsor.xbufa29.mid)=0
+ v(xcore.xsor.xbufa30.mid)=0 v(xcore.xsor.xbufa31.mid)=0
.ic v(xcore.xsor.xbufb0.mid)=0 v(xcore.xsor.xbufb1.mid)=0 v(xcore.xsor.xbufb2.mid)=0
+ v(xcore.xsor.xbufb3.mid)=0 v(xcore.xsor.xbufb4.mid)=0 v(xcore.xsor.xbufb5.mid)=0
+ v(xcore.xsor.xbufb6.mid)=0 v(xcore.xsor.xbufb7.mid)=0 v(xcore.xsor.xbufb8.mid)=0
+ v(xcore.xsor.xbufb9.mid)=0 v(xcore.xsor.xbufb10.mid)=0 v(xcore.xsor.xbufb11.mid)=0
+ v(xcore.xsor.xbufb12.mid)=0 v(xcore.xsor.xbufb13.mid)=0 v(xcore.xsor.xbufb14.mid)=0
+ v(xcore.xsor.xbufb15.mid)=0 v(xcore.xsor.xbufb16.mid)=0 v(xcore.xsor.xbufb17.mid)=0
+ v(xcore.xsor.xbufb18.mid)=0 v(xcore.xsor.xbufb19.mid)=0 v(xcore.xsor.xbufb20.mid)=0
+ v(xcore.xsor.xbufb21.mid)=0 v(xcore.xsor.xbufb22.mid)=0 v(xcore.xsor.xbufb23.mid)=0
+ v(xcore.xsor.xbufb24.mid)=0 v(xcore.xsor.xbufb25.mid)=0 v(xcore.xsor.xbufb26.mid)=0
+ v(xcore.xsor.xbufb27.mid)=0 v(xcore.xsor.xbufb28.mid)=0 v(xcore.xsor.xbufb29.mid)=0
+ v(xcore.xsor.xbufb30.mid)=0 v(xcore.xsor.xbufb31.mid)=0

.else

* Jitter estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the jitter is estimated from .noise on copies of each element. After the
* transient every copy gets its input at the value that the transient shows at the moment its
* switching node crosses vdd/2, and that node is held at vdd/2 through a sense source. The
* sense current is the switching current and its .noise is the white noise current of the
* element. The node is held, so its load does not enter.
vsup vdd 0 {vdd}
vgnd vss 0 0

* .noise refers its input to a source with an AC value
vhalf half vss {vdd/2} ac 1

* loop gate with launch high, driven on its feedback input
vnzgatea nzgate_fba vss 0
vnzgateb nzgate_fbb vss 0
xnzgatea nzgate_fba vss vdd vdd nzgate_a nzgate_idlea vdd vss loopgate
xnzgateb vss nzgate_fbb vdd vdd nzgate_idleb nzgate_b vdd vss loopgate
vsgatea nzgate_a half 0
vsgateb nzgate_b half 0
hsgatea nzsense_gatea vss vsgatea 1
hsgateb nzsense_gateb vss vsgateb 1

* stage switch, straight, driven from a buffer output
vnzswitcha nzswitch_ina vss 0
vnzswitchb nzswitch_inb vss 0
xnzswitcha nzswitch_ina vss nzswitch_a nzswitch_idlea vss vdd vss tgswitch
xnzswitchb vss nzswitch_inb nzswitch_idleb nzswitch_b vss vdd vss tgswitch
vsswitcha nzswitch_a half 0
vsswitchb nzswitch_b half 0
hsswitcha nzsense_switcha vss vsswitcha 1
hsswitchb nzsense_switchb vss vsswitchb 1

* parity switch, driven from an array output
vnzparitya nzparity_ina vss 0
vnzparityb nzparity_inb vss 0
xnzparitya nzparity_ina vss nzparity_a nzparity_idlea vss vdd vss tgswitch
xnzparityb vss nzparity_inb nzparity_idleb nzparity_b vss vdd vss tgswitch
vsparitya nzparity_a half 0
vsparityb nzparity_b half 0
hsparitya nzsense_paritya vss vsparitya 1
hsparityb nzsense_parityb vss vsparityb 1

* First buffer inverter, driven on the buffer input, sensed at the middle node. That node has
* no pin, so the sense source reaches it by its name in dbuf.
vnzfirsta nzfirst_ina vss 0
vnzfirstb nzfirst_inb vss 0
xnzfirsta nzfirst_ina nzfirst_outa vdd vss dbuf
xnzfirstb nzfirst_inb nzfirst_outb vdd vss dbuf
vsfirsta xnzfirsta.mid half 0
vsfirstb xnzfirstb.mid half 0
hsfirsta nzsense_firsta vss vsfirsta 1
hsfirstb nzsense_firstb vss vsfirstb 1

* second buffer inverter, driven on the middle node by name, sensed at the buffer output
xnzseconda vss nzsecond_a vdd vss dbuf
xnzsecondb vss nzsecond_b vdd vss dbuf
vnzseconda xnzseconda.mid vss 0
vnzsecondb xnzsecondb.mid vss 0
vsseconda nzsecond_a half 0
vssecondb nzsecond_b half 0
hsseconda nzsense_seconda vss vsseconda 1
hssecondb nzsense_secondb vss vssecondb 1

.endif

.control
set num_threads=1
save v(vdd) v(outa) v(outb)
+ v(xcore.ina) v(xcore.inb) v(xcore.fba) v(xcore.fbb)
+ v(xcore.xsor.a16) v(xcore.xsor.b16) v(xcore.xsor.sa16) v(xcore.xsor.sb16)
+ v(xcore.xsor.xbufa16.mid) v(xcore.xsor.xbufb16.mid) v(xcore.xsor.a17) v(xcore.xsor.b17)

* Three passes. Each stop halts the transient at the end of one pass, so the run ends
* after pass 3 at every corner. 40 ns is far beyond three passes at ss_cold.
stop when v(outa) < 0.3
tran 5p 40n uic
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
print skew1_ps skew_pass2_ps skew_pass3_ps dosc_ps pass_ns

* Edges for the jitter estimate, pass 2 rising and pass 3 falling at the array nodes. Each
* element's transition (10 to 90 %) and its input at the moment its node crosses vdd/2.
meas tran tr_gate_a_2 trig v(xcore.ina) val=$&low rise=1 td=300p targ v(xcore.ina) val=$&high rise=1 td=300p
meas tran tr_gate_b_2 trig v(xcore.inb) val=$&low rise=1 td=300p targ v(xcore.inb) val=$&high rise=1 td=300p
meas tran tr_gate_a_3 trig v(xcore.ina) val=$&high fall=2 td=300p targ v(xcore.ina) val=$&low fall=2 td=300p
meas tran tr_gate_b_3 trig v(xcore.inb) val=$&high fall=2 td=300p targ v(xcore.inb) val=$&low fall=2 td=300p
meas tran in_gate_a_2 find v(xcore.fba) when v(xcore.ina)=$&half rise=1 td=300p
meas tran in_gate_b_2 find v(xcore.fbb) when v(xcore.inb)=$&half rise=1 td=300p
meas tran in_gate_a_3 find v(xcore.fba) when v(xcore.ina)=$&half fall=2 td=300p
meas tran in_gate_b_3 find v(xcore.fbb) when v(xcore.inb)=$&half fall=2 td=300p

meas tran tr_switch_a_2 trig v(xcore.xsor.sa16) val=$&low rise=1 td=300p targ v(xcore.xsor.sa16) val=$&high rise=1 td=300p
meas tran tr_switch_b_2 trig v(xcore.xsor.sb16) val=$&low rise=1 td=300p targ v(xcore.xsor.sb16) val=$&high rise=1 td=300p
meas tran tr_switch_a_3 trig v(xcore.xsor.sa16) val=$&high fall=2 td=300p targ v(xcore.xsor.sa16) val=$&low fall=2 td=300p
meas tran tr_switch_b_3 trig v(xcore.xsor.sb16) val=$&high fall=2 td=300p targ v(xcore.xsor.sb16) val=$&low fall=2 td=300p
meas tran in_switch_a_2 find v(xcore.xsor.a16) when v(xcore.xsor.sa16)=$&half rise=1 td=300p
meas tran in_switch_b_2 find v(xcore.xsor.b16) when v(xcore.xsor.sb16)=$&half rise=1 td=300p
meas tran in_switch_a_3 find v(xcore.xsor.a16) when v(xcore.xsor.sa16)=$&half fall=2 td=300p
meas tran in_switch_b_3 find v(xcore.xsor.b16) when v(xcore.xsor.sb16)=$&half fall=2 td=300p

meas tran tr_first_a_2 trig v(xcore.xsor.xbufa16.mid) val=$&high fall=1 td=300p targ v(xcore.xsor.xbufa16.mid) val=$&low fall=1 td=300p
meas tran tr_first_b_2 trig v(xcore.xsor.xbufb16.mid) val=$&high fall=1 td=300p targ v(xcore.xsor.xbufb16.mid) val=$&low fall=1 td=300p
meas tran tr_first_a_3 trig v(xcore.xsor.xbufa16.mid) val=$&low rise=2 td=300p targ v(xcore.xsor.xbufa16.mid) val=$&high rise=2 td=300p
meas tran tr_first_b_3 trig v(xcore.xsor.xbufb16.mid) val=$&low rise=2 td=300p targ v(xcore.xsor.xbufb16.mid) val=$&high rise=2 td=300p
meas tran in_first_a_2 find v(xcore.xsor.sa16) when v(xcore.xsor.xbufa16.mid)=$&half fall=1 td=300p
meas tran in_first_b_2 find v(xcore.xsor.sb16) when v(xcore.xsor.xbufb16.mid)=$&half fall=1 td=300p
meas tran in_first_a_3 find v(xcore.xsor.sa16) when v(xcore.xsor.xbufa16.mid)=$&half rise=2 td=300p
meas tran in_first_b_3 find v(xcore.xsor.sb16) when v(xcore.xsor.xbufb16.mid)=$&half rise=2 td=300p

meas tran tr_second_a_2 trig v(xcore.xsor.a17) val=$&low rise=1 td=300p targ v(xcore.xsor.a17) val=$&high rise=1 td=300p
meas tran tr_second_b_2 trig v(xcore.xsor.b17) val=$&low rise=1 td=300p targ v(xcore.xsor.b17) val=$&high rise=1 td=300p
meas tran tr_second_a_3 trig v(xcore.xsor.a17) val=$&high fall=2 td=300p targ v(xcore.xsor.a17) val=$&low fall=2 td=300p
meas tran tr_second_b_3 trig v(xcore.xsor.b17) val=$&high fall=2 td=300p targ v(xcore.xsor.b17) val=$&low fall=2 td=300p
meas tran in_second_a_2 find v(xcore.xsor.xbufa16.mid) when v(xcore.xsor.a17)=$&half rise=1 td=300p
meas tran in_second_b_2 find v(xcore.xsor.xbufb16.mid) when v(xcore.xsor.b17)=$&half rise=1 td=300p
meas tran in_second_a_3 find v(xcore.xsor.xbufa16.mid) when v(xcore.xsor.a17)=$&half fall=2 td=300p
meas tran in_second_b_3 find v(xcore.xsor.xbufb16.mid) when v(xcore.xsor.b17)=$&half fall=2 td=300p

* With par = 1 the parity switch returns outb to fba and outa to fbb.
meas tran tr_parity_a_2 trig v(xcore.fba) val=$&high fall=1 td=300p targ v(xcore.fba) val=$&low fall=1 td=300p
meas tran tr_parity_b_2 trig v(xcore.fbb) val=$&high fall=1 td=300p targ v(xcore.fbb) val=$&low fall=1 td=300p
meas tran tr_parity_a_3 trig v(xcore.fba) val=$&low rise=1 td=300p targ v(xcore.fba) val=$&high rise=1 td=300p
meas tran tr_parity_b_3 trig v(xcore.fbb) val=$&low rise=1 td=300p targ v(xcore.fbb) val=$&high rise=1 td=300p
meas tran in_parity_a_2 find v(outb) when v(xcore.fba)=$&half fall=1 td=300p
meas tran in_parity_b_2 find v(outa) when v(xcore.fbb)=$&half fall=1 td=300p
meas tran in_parity_a_3 find v(outb) when v(xcore.fba)=$&half rise=1 td=300p
meas tran in_parity_b_3 find v(outa) when v(xcore.fbb)=$&half rise=1 td=300p

* hand the transient's figures to the jitter arithmetic
set edges = singlepass_edges.txt
echo "skew1_ps = $&skew1_ps" > $edges
echo "skew_pass2_ps = $&skew_pass2_ps" >> $edges
echo "skew_pass3_ps = $&skew_pass3_ps" >> $edges
echo "pass_ns = $&pass_ns" >> $edges
foreach element gate switch first second parity
  foreach edge a_2 b_2 a_3 b_3
    let value = tr_{$element}_{$edge}
    echo "transition_{$element}_{$edge} = $&value" >> $edges
  end
end
set tranplot = $curplot

* copies in place of the core, biased at the pass 2 edges and then at the pass 3 edges
alterparam copies = 1
reset
foreach pass 2 3
  setplot $tranplot
  foreach element gate switch first second parity
    foreach side a b
      let value = in_{$element}_{$side}_{$pass}
      alter vnz{$element}{$side} dc = $&value
    end
  end
  op
  foreach element gate switch first second parity
    foreach side a b
      let value = i(vs{$element}{$side})
      echo "current_{$element}_{$side}_{$pass} = $&value" >> $edges
    end
  end
  foreach element gate switch first second parity
    foreach side a b
      noise v(nzsense_{$element}{$side}) vhalf lin 2 1e9 2e9
      let density = onoise_total^2 / 1e9
      echo "noise_{$element}_{$side}_{$pass} = $&density" >> $edges
    end
  end
end
rusage time
.endc
.end
