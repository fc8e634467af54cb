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
xisolatea outa arbiter_a vdd vss isobuf
xisolateb outb arbiter_b vdd vss isobuf
xarbiter arbiter_a arbiter_b q1 q2 vdd vss arbiter

* Return route. The two half-columns are folded so that the last stage ends beside the loop
* gate, 80 um across (one column of 77 um drawn stages) and 10 um down to the gate, about 90 um
* of Metal3 at 0.14 fF/um on each of fba and fbb. The loop gate, the stages and the arbiter
* come with their extracted wiring.
cfba fba vss 12.6f
cfbb fbb vss 12.6f
.ends core
