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
