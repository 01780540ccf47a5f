tlquad law, attempt 3: the valley between the cold and the hot corners
======================================================================

Every loop device was 24 fingers of W = 10 um and L = 1.53 um (W = 240 um, W/L = 157,
W*L = 367 um^2), the finger set of the drawn cell with only L changed.

This attempt balanced ss_cold against ff_hot on the squarer range alone. Over all sizes of the sweep
the worst corner of that figure has a floor of 2.33 % (W = 120 um, L = 0.8 um), reached along W/L of
about 150 to 155 at any W from 100 um to 300 um. That size has W*L = 96 um^2 and fails the mismatch
row (-3.80 % and +3.51 %), so we took the bottom of the same valley at a W*L that holds the mismatch
row with margin.

The two ends of the current range pull W/L in opposite directions, and the bench covers both at
every corner. ss_cold loses 2.5 % at 1.2 uA through the curvature of VSG(I). ff_hot loses 2.5 % at
34 nA with the drains at G - 0.1 V, where M4 leaves saturation. Both terms are set by W/L far more
than by W, so no choice of W, L and finger count closed the gap to 0.5 %.

.. list-table:: Schematic with the kit's models, quad and quad_mc benches (scratch sizing sweep of the tlquad issue)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``squarer_law_error_pct`` (limit 0.5)
     - 1.55
     - 2.48
     - 2.47
     - 1.61
     - 2.43
   * - ``law_error_pct`` (limit 2.0)
     - 1.55
     - 2.50
     - 3.62
     - 2.32
     - 2.45
   * - ``node_b_max_v`` (V)
     - 0.775
     - 0.982
     - 0.559
     - 0.607
     - 0.936

``loop_error_pct`` over seeds 1 to 30 at tt: mean -0.07 %, sigma 0.64 %, mean +- 3 sigma -1.98 % and
+1.83 %.
