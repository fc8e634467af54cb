* core: loop gate, parity switch, switch array and arbiter
.subckt core launcha launchb par c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 outa outb q1 q2 vdd vss

* launch and feedback
xgate outa outb launcha launchb gatea gateb vdd vss loopgate

* Parity switch, which undoes an odd number of crossings. It sits between the loop gate and the
* array, so that the launched edge passes it as every later edge does and its mismatch stays
* out of the launch offset s.
xparity gatea gateb ina inb par vdd vss tgswitch

* array
xsor ina inb outa outb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 vdd vss sor

* decision
* The arbiter hangs on buffers of its own, because its latches kick their inputs when they
* resolve and, on outa and outb, that pushes a late rising edge further back.
xisolatea outa arbiter_a vdd vss isobuf
xisolateb outb arbiter_b vdd vss isobuf
xarbiter arbiter_a arbiter_b q1 q2 vdd vss arbiter

* Return route. The two half-columns are folded so that the last stage ends beside the first.
* The loop gate sits under the last stage with the arbiter, and its outputs run 80 um across
* (one column of 77 um drawn stages) and 10 um down to the parity switch under the first stage,
* about 90 um of Metal3 at 0.14 fF/um on each of gatea and gateb. The route hangs on the loop
* gate and not on outa and outb, so that every edge crosses it, the launched one too, and the
* arbiter's buffers see a lighter array output. The loop gate, the stages and the arbiter come
* with their extracted wiring.
croutea gatea vss 12.6f
crouteb gateb vss 12.6f
.ends core
