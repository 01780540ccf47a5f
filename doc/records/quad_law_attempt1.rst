tlquad law, attempt 1: wide and short devices
=============================================

Every loop device was 64 fingers of W = 5 um and L = 0.8 um (W = 320 um, W/L = 400,
W*L = 256 um^2).

A large W/L keeps the curvature of VSG(I) at 1.2 uA small, and that curvature is what limits the
cold corners. This was the only size of the sweep that held 0.5 % at tt, ss_cold and fs_cold at once
(W/L = 300 missed ss_cold at 0.90 %, and W/L = 427 and above missed tt).

The hot corners limited it. The same W/L pulls VSG of M4 at 34 nA to -14 mV at ff_hot, so with the
drains at G - 0.1 V its source-drain voltage falls to 0.086 V (2.8 UT at 85 C) and M4 leaves
saturation. The worst ff_hot point is I1 = I3 = 1.2 uA, I2 = I4 = 34 nA with the drains at
G - 0.1 V. With the drains on vss the ff_hot error is still 3.2 %, from the junction leakage along
320 um of drain edge and the curvature of VSG(I).

.. list-table:: Schematic with the kit's models, quad and quad_mc benches (scratch sizing sweep of the tlquad issue)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``squarer_law_error_pct`` (limit 0.5)
     - 0.49
     - 0.49
     - 7.01
     - 3.72
     - 0.49
   * - ``law_error_pct`` (limit 2.0)
     - 0.76
     - 0.49
     - 10.33
     - 5.31
     - 0.49
   * - ``node_b_max_v`` (V)
     - 0.725
     - 0.947
     - 0.494
     - 0.543
     - 0.901

``loop_error_pct`` over seeds 1 to 30 at tt: mean -0.07 %, sigma 0.77 %, mean +- 3 sigma -2.37 % and
+2.24 %.
