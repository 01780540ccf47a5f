tlquad law, attempt 2: long devices at moderate W/L
===================================================

Every loop device was 24 fingers of W = 10 um and L = 2.0 um (W = 240 um, W/L = 120,
W*L = 480 um^2).

This attempt gave the hot corners everything. A lower W/L lifts VSG at 34 nA away from zero at
ff_hot, so that M1 and M4 stay saturated with the drains at G - 0.1 V, and a long L keeps the
drain-induced threshold shift small. It had the best ff_hot figure of every size run, and no size
from W = 80 um to 320 um and L = 1 um to 3 um went below 2.0 % at ff_hot. A narrow device to cut
the leakage was tried as well (W = 40 um, L = 0.4 um). It was worse at every corner (3.13 % at
ff_hot, 2.89 % at ss_cold), because the short L that keeps W/L up brings drain-induced threshold
shift, and the leakage was not the main term.

ff_hot still sits at 2.0 %. The worst point is I1 = 721 nA, I2 = 57 nA, I3 = 1.2 uA, I4 = 34 nA
with the drains at G - 0.1 V, where VSG of M4 is 27 mV and VSD is 0.127 V, about 4.1 UT at 85 C,
which alone costs some 1.6 %. With the drains on vss ff_hot gives 1.5 %, from the leakage at 34 nA
and the curvature of VSG(I). The cold corners lose what attempt 1 gained, because at W/L = 120
VSG(I) curves at 1.2 uA.

.. list-table:: Schematic with the kit's models, quad and quad_mc benches (scratch sizing sweep of the tlquad issue)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``squarer_law_error_pct`` (limit 0.5)
     - 2.32
     - 3.56
     - 2.02
     - 1.51
     - 3.50
   * - ``law_error_pct`` (limit 2.0)
     - 2.32
     - 3.59
     - 2.86
     - 2.10
     - 3.53
   * - ``node_b_max_v`` (V)
     - 0.790
     - 0.992
     - 0.576
     - 0.625
     - 0.946

``loop_error_pct`` over seeds 1 to 30 at tt: mean -0.07 %, sigma 0.56 %, mean +- 3 sigma -1.73 % and
+1.60 %.
