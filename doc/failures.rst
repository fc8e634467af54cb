Design failures
===============

Each note gives what failed, the cause and the fix. Figures name the run that made them.

Stage too slow at ss_cold
-------------------------

The first stage (transmission gates of 0.5 um, both dbuf inverters at 1.12 um pMOS and 1.0 um
nMOS) took 184 ps at ss_cold with the wire loads of ``spice/sor.py``, against the plan's budget of
147 ps, so 25 passes at N_max = 12 could not fit the 150 ns latency limit. The plan's figure came
from the kit's Liberty tables without wire loads, and the two inverters of equal size left the
second one too weak for the switch pair that it drives. The second inverter was widened to the
kit's inv_2 size and the gates' pMOS to 0.7 um, which brought the stage to 169 ps in a sweep of
eight stages at ss, 1.08 V and -40 C (schematic, plain ngspice). That still allows only 21 passes,
so N_max is 10.

Operating point lost at ss_cold
-------------------------------

At ss, 1.08 V and -40 C the operating point of the whole loop failed ("Transient op failed,
timestep too small") while tt at -40 C and ss at 27 C converged. Leakage at the cold slow corner
is too small to define the idle nodes of the array and the latches. A shunt of 10 GOhm on every
node (``rshunt=1e10`` in the simulator options of ``signoff/atrloopkey.toml``) restores the
operating point. Its time constant with a few fF is microseconds, so it does not move a delay.
The single-pass bench starts its transient from ``.ic`` levels with ``uic`` instead, because one
of its mismatch samples at ss_cold still failed with Newton producing NaN.

The two paths couple through the select nets
---------------------------------------------

The loop did not open its eye. In the single-pass bench (tt, 40 samples) one rising pass and
one falling pass each gave a skew sigma near 8 ps, but with a correlation of -0.97, so dosc (their
sum) had a sigma of only 2 ps and the launch offset s decided many bits. At ss_cold dosc fell to a
sigma of 0.3 ps. The skew that entered the open array (tt, no mismatch) came out as follows:

============  =========================  ================================================
Input skew    Shared select nets (now)   Select nets per output with 54 fF MIM on each
============  =========================  ================================================
4.9 ps        0.3 ps                     4.9 ps
20.1 ps       1.8 ps                     20.6 ps
60.0 ps       73.8 ps                    not run
============  =========================  ================================================

Every tgswitch drives all four gates from one local select inverter and the challenge line. An
edge on one path kicks the shared gate nets through the gate capacitance of its conducting gate
and through the overlap of the gate that is off, and that changes the drive of the other path's
gate within the same few picoseconds. The two edges therefore pull together while they are
close and push apart beyond about 40 ps. Runs of the open array with other select nets showed
the two mechanisms apart:

- Shared nets with MIM decoupling (37 fF or 100 fF each) and a stronger local inverter turned the
  compression into an expansion of 1.2 to 1.35 times per pass.
- Separate gate nets for the two gates that feed outa and the two that feed outb, each pair from
  its own local inverters, compressed 20 ps to 5.8 ps without decoupling and 20 ps to 18.3 ps
  with 24 fF.
- The same with 54 fF (6 um by 6 um cap_cmim) on each of the four nets carried the skew within
  3 %, as the table shows.

The fix, separate select nets for each output with 54 fF of MIM on each, is not yet in
``cells/tgswitch.sch``. It adds four inverters to every stage. The rows mismatch_to_jitter and
loop_corners stay in ``signoff/pending`` until it is in and the corners are run again.

Controller dropped a start that followed done
---------------------------------------------

A first controller took start only while run was low. run clears one clock after done, so a
start on the clock edge after done was lost (10 failures in the logic bench). start is now taken
when the controller is not armed and either run is low or done is high, run drops for that cycle,
and the stop synchroniser is held clear while run is low so that an old stop cannot capture a
result in the next run.

d_cosim ports wider than 32 bits
--------------------------------

The ngspice shim that connects Verilator to d_cosim moves port bits with a 32-bit shift, so a
38-bit input vector mapped bit 37 onto bit 5. The wrapper ``rtl/puf_ctrl_cosim.sv`` therefore
keeps every vector within 32 bits (control[5:0] and challenge[31:0] in, status[10:0] and
sel[31:0] out) and lists them in the order of Verilator's width classes.
