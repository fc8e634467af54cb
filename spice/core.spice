* core: loop gate, switch array, parity switch and arbiter
.subckt core launcha launchb par c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 outa outb q1 q2 vdd vss

* launch and feedback
xgate fba fbb launcha launchb ina inb vdd vss loopgate

* array
xsor ina inb outa outb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 vdd vss sor

* parity return, undoes an odd number of crossings
xparity outa outb fba fbb par vdd vss tgswitch

* decision
* The arbiter hangs on buffers of its own, because its latches kick their inputs when they
* resolve and, on outa and outb, that pushes a late rising edge further back.
xisolatea outa arbiter_a vdd vss dbuf
xisolateb outb arbiter_b vdd vss dbuf
xarbiter arbiter_a arbiter_b q1 q2 vdd vss arbiter

* Wire loads of the array routes until the array is drawn. The array is folded so that its end
* lies beside the loop gate, which leaves about 25 um from the parity switch to the gate
* (5 fF). The loop gate and the arbiter come with their extracted wiring.
cfba fba vss 5f
cfbb fbb vss 5f
.ends core
