Corner crossings
================

Each block's shortest bench was run once where supply, temperature and process pull apart,
and where the passives sit at the opposite corner to the transistors (``make crossings``,
``signoff/crossings.toml``, schematic switch array with the extracted arbiter and loop gate,
no mismatch). The limits are those of the sign-off rows. The loop gate's figure spans its
four edges. The gain bench steps at 4 ps, which reads a gain within 0.005 of a 1 ps step at
tt, so a miss by less than that is inside the bench's own error.

.. list-table::
   :header-rows: 1

   * - Corner
     - dead_zone
     - loopgate_gain
     - skew_gain_min
     - skew_gain_max
   * - ss, 1.08 V, -40 C, typical passives
     - 8.511 (met)
     - 1 to 1.006 (met)
     - 0.9695 (missed)
     - 1.002 (met)
   * - ff, 1.08 V, 85 C, bcs passives
     - 10.08 (met)
     - 0.9999 to 1.002 (met)
     - 0.9882 (met)
     - 1.009 (met)
   * - ss, 1.2 V, 27 C, bcs passives
     - 8.463 (met)
     - 1 to 1.003 (met)
     - 0.9798 (met)
     - 1.009 (met)
   * - ff, 1.2 V, 27 C, wcs passives
     - 7.83 (met)
     - 0.9999 to 1.002 (met)
     - 0.9885 (met)
     - 1.015 (met)
