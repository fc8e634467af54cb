Corner crossings
================

Each block's shortest bench was run once where supply, temperature and process pull apart,
and where the passives sit at the opposite corner to the transistors (``make crossings``,
``signoff/crossings.toml``, schematic switch array with the extracted arbiter and loop gate,
no mismatch). The limits are those of the sign-off rows. The loop gate's figure spans its
four edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - dead_zone
     - loopgate_gain
     - skew_gain_min
     - skew_gain_max
   * - ss, 1.08 V, -40 C, typical passives
     - 8.51 (met)
     - 1 to 1.006 (met)
     - 0.9775 (met)
     - 1.01 (met)
   * - ff, 1.08 V, 85 C, bcs passives
     - 10.08 (met)
     - 0.9997 to 1.002 (met)
     - 0.9932 (met)
     - 1.017 (met)
   * - ss, 1.2 V, 27 C, bcs passives
     - 8.463 (met)
     - 1 to 1.003 (met)
     - 0.9839 (met)
     - 1.016 (met)
   * - ff, 1.2 V, 27 C, wcs passives
     - 7.83 (met)
     - 0.9998 to 1.002 (met)
     - 0.9946 (met)
     - 1.018 (met)
