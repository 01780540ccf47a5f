Primitive test cells
====================

The test cells prove the layout primitives on circuits that the multiplier will use. Each is drawn by
the library, compared with an xschem schematic that is drawn apart from the layout code, and signed
off in ``signoff/primitives.toml`` against the primitives' specification. The figures below come from
``signoff run signoff/primitives.toml`` on the extracted netlist, unless a line names another run.

mirror12
--------

``mirror12`` is a 1:2 PMOS mirror at 200 nA, the kind of mirror that makes the multiplier's pedestal
current 2*IB from ``ib``. The input device MA is diode-connected. The output device MB sources twice
its current into ``out``.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Kind
     - Normal operation
   * - ``vdd``
     - supply, also the n-well
     - 1.08 V to 1.32 V
   * - ``vss``
     - substrate tie
     - 0 V
   * - ``in``
     - input, diode
     - 200 nA drawn out of the pin
   * - ``out``
     - output
     - 400 nA out of the pin, pin from 0.3 V to VDD - 0.3 V

Sizing
~~~~~~

The unit device is a stack of three gates in series, each W = 6 um and L = 8.3 um, so that it
behaves like one device of 6/24.9 um. The input has one unit and the output two. Three conditions
set the size:

* **Output range.** VSG is 0.47 V at tt and 0.54 V at ss_cold, and the saturation voltage is 0.13 V
  to 0.18 V, so the output stays saturated down to VSD = 0.3 V. Because VSG lies near the middle of
  the output's VSD range, the error from output conductance splits between the two ends.
* **Ratio error.** With an effective length of 24.9 um, gds/Id is 0.007 /V at mid range. Gate
  leakage from the input node (about 0.17 % of 200 nA at tt, 0.4 % at ff_hot) shifts the ratio
  negative and grows with gate area, which limits how much extra area helps.
* **Mismatch.** The mirror sits in moderate inversion (gm/Id = 12.3 /V at tt). The sigma of the
  ratio error is then about 0.28 % at 448 um^2 of gate (200 seeds of the sweep below).

We keep every finger within the PCell's range of L = 10 um, where the kit's models are
characterised. Single fingers of L <= 10 um missed the mismatch row at every size tried up to
1200 um^2: long and wide fingers drift into weak inversion, where gm/Id rises as fast as the area
lowers sigma, and at L = 10 um the output conductance already costs about 0.4 % at mid range.

These figures come from a schematic-level sizing sweep with the kit's models (94 candidate sizes at
the five corners, ideal 200 nA input, 30 seeds at tt, 200 seeds for the finalists). The sweep's
decks are not kept in the repository. A selection:

.. list-table:: Candidate sizes (schematic, worst nominal error over the five corners, mismatch at tt)
   :header-rows: 1

   * - Unit
     - Units in, out
     - Gate area (um^2)
     - Worst nominal error (%)
     - Mismatch sigma (%)
     - Mean +- 3 sigma, worst over the output range (%)
   * - 4/10
     - 1, 2
     - 120
     - 0.90 (fs_cold)
     - 0.61
     - -2.30 / +2.49
   * - 4/10
     - 4, 8
     - 480
     - 1.00 (fs_cold)
     - 0.50
     - -1.62 / +2.35
   * - 10/10
     - 4, 8
     - 1200
     - 0.84
     - 0.38
     - -1.18 / +1.84
   * - 8/10, two in series
     - 1, 2
     - 480
     - 0.43
     - 0.28
     - -1.10 / +1.16
   * - 6/8.3, three in series
     - 1, 2
     - 448
     - 0.57 (ff_hot)
     - 0.28
     - -1.23 / +0.96

We chose three gates in series over two because the larger stack holds sigma at the same area with a
smaller positive error at the bottom of the output range.

Layout
~~~~~~

The row is B A B of three-gate units, with one dummy unit at each end. The dummies' gates, sources,
drains and inner diffusions are tied together below the row and to ``vdd``. A poly bar above the row
joins the active gates and ends in contact pads beyond the dummies; the left pad is tied to the drain
bus of A, which makes MA a diode. The drain buses of A and B run on Metal2 below the row, and every
source strip runs down to the n-well tie ring, which is ``vdd``. A substrate tie ring around it is
``vss``. The cell is 2158 um^2 (``mirror12.area_um2``) with 110 fF of wiring capacitance
(``mirror12.wiring_fF``). It is clean in the kit's DRC deck and matches its schematic in LVS
(10 devices, 4 ports).

Results
~~~~~~~

.. list-table:: mirror12 after extraction
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``mirror_ratio``, least and greatest over 0.3 V to VDD - 0.3 V (%)
     - -1 to +1
     - -0.40 / +0.09
     - -0.41 / +0.11
     - -0.55 / -0.16
     - -0.45 / +0.05
     - -0.42 / +0.24
   * - ``mirror_mismatch``, mean - 3 sigma and mean + 3 sigma over 30 seeds at VDD/2 (%)
     - -1.5 to +1.5
     - -0.59 / +0.64
     -
     -
     -
     -

The worst ratio error is -0.55 % at ff_hot with the output at VDD - 0.3 V, where gate leakage and
the short VSD add. The mismatch row leaves the most margin at the output's mid point. Note that the
bench measures mismatch at VDD/2 only. At the top of the output range the nominal -0.4 % adds to the
spread, and the schematic sweep put mean - 3 sigma there at -1.25 % (200 seeds).

Hand calculation
~~~~~~~~~~~~~~~~

The mismatch sigma expected from Pelgrom's law, with the kit's mismatch parameters (2.2 mV um for
the threshold and 0.33 % um for the current factor of sg13_lv_pmos, read from the kit's mismatch
library) and gm/Id from an operating point, is

    sigma = sqrt((gm/Id * 2.2 mV)^2 + (0.33 %)^2) / sqrt(W*L of a unit) * sqrt(1/1 + 1/2)

which gives 0.27 % for gm/Id = 12.3 /V and a unit of 149 um^2. The 30-seed run of the sign-off above
gives a 3-sigma half-width of 0.61 %, a sigma of 0.20 %, which is 0.75 of the hand value. The
200-seed run of the sizing sweep gave 0.29 % on the schematic, 1.06 of the hand value, so we read the
low 30-seed figure as the chance of a small sample (a 30-sample sigma is good to about 13 %). The
kit also varies each device's W by 4 nm and L by 2 nm, which adds 0.05 % in quadrature.

The ratio error from output conductance is estimated as the mean of gds/Id at VSD = VSG and at the
end point, times the VSD difference, plus the leakage offset. The test ``tests/test_mirror_handcalc.py``
repeats both estimates against a schematic simulation and fails when the two differ by a factor of 2
or disagree in sign.

tlquad
------

``tlquad`` is one up-down translinear quad of sg13_lv_pmos, the loop at the heart of every squarer.
M1 and M4 have their gates on ``g`` and their sources on ``a`` and ``c``. M2 (gate ``a``) and M3
(gate ``c``) share the source ``b``. Around the loop the source-gate voltages add as
VSG1 + VSG2 = VSG3 + VSG4, so in weak inversion I1*I2 = I3*I4. Each device sits in an n-well tied to
its own source, so that no device sees body effect.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Kind
     - Normal operation
   * - ``g``
     - gate bias of M1 and M4
     - 0.20 V to 0.25 V, a generated bias
   * - ``a``, ``c``
     - sources and wells of M1 and M4, gates of M2 and M3
     - I1 and I4 fed in from vdd
   * - ``b``
     - common source and well of M2 and M3
     - I2 + I3 fed in from vdd
   * - ``d1`` to ``d4``
     - drains
     - from vss up to G - 0.1 V
   * - ``vss``
     - substrate tie ring
     - 0 V

Benches
~~~~~~~

The ``quad`` bench forces I1 into ``a``, I4 = I1*I2/I3 into ``c`` and I2 + I3 into ``b``, each from
vdd, and lets the loop split the current of ``b``. I1, I2 and I3 each take nine levels, 25 nA and
then 34 nA to 1.2 uA in equal ratios, and every point whose I4 also lies in 25 nA to 1.2 uA counts
(461 points). All four drain currents are measured. The sweep repeats at G = 0.20 V and 0.25 V,
with the four drains on vss and at G - 0.1 V, the highest that the squarer's sinks may leave them.
``law_error_pct`` is the greatest \|I1*I2/(I3*I4) - 1\| over the whole grid, and
``squarer_law_error_pct`` the same over points with all four currents from 34 nA up. The bench also
prints the stack: the highest ``a``, ``b`` and ``c``, the least headroom vdd - V(b) left to the
feeds, and the least VSG and VSD of M1 and M4. A sweep that loses points adds 1000 % to both
figures, so that it cannot pass.

The ``quad_mc`` bench runs one operating point a mismatch sample, with all four currents at 200 nA,
G at 0.22 V and the drains at 0.12 V, and prints the signed loop error.

Sizing
~~~~~~

Every loop device is 24 fingers of W = 10 um and L = 1.8 um (W = 240 um, W/L = 133,
W*L = 432 um^2). No size meets the law rows. The two ends of the current range pull W/L in opposite
directions:

* **Cold corners, 1.2 uA.** At ss_cold and fs_cold a device of W/L near 130 is in moderate inversion
  at 1.2 uA, and the curvature of VSG(I) costs about 3 %. The worst point is I1 = 1.2 uA, I2 = 25 nA,
  I3 = 157 nA, I4 = 192 nA. A larger W/L helps here.
* **Hot corners, 25 nA to 34 nA.** At ff_hot the least VSG of M1 and M4 falls to 10 mV, so with the
  drains at G - 0.1 V the least VSD is 0.11 V, 3.6 UT at 85 C, and M4 leaves saturation. The drain
  junction leakage along the gate edge (about 0.4 nA for 160 um of width at 85 C) adds to the small
  currents as well, and it scales with W. A smaller W/L and a smaller W help here.
* **Mismatch.** The ``quad_mismatch`` row needs W*L of about 170 um^2 or more, and W*L = W^2/(W/L),
  so the two conditions above cannot be had with a small device either.

The sizes come from a schematic sweep with the kit's models of 1303 sizes (W from 20 um to 640 um,
L from 0.3 um to 4 um, finger widths from 2 um to 10 um), through the ``quad`` and ``quad_mc``
benches with a scratch cell. The sweep's scripts are scratch work and are not kept in the
repository. Its best worst-corner figure was 2.78 % for ``law_error_pct`` and 2.33 % for
``squarer_law_error_pct``, both at sizes that miss the mismatch row. A second sweep of some 750
sizes in the fresh review (``doc/design_review.rst``, review of the quad law) added series stacks,
0.3 um fingers, L up to 10 um and unequal sizes for M1 and M4 against M2 and M3. Its best was
2.69 %, with M1 and M4 of 20 x 10/1.0 um and M2 and M3 of 20 x 10/1.4 um, and the mismatch row was
not run on it. Since neither law row can be
met, we chose the size for the margin of the mismatch row, at a cost of 0.3 % on the locked law row
against the sweep's best. A selection:

.. list-table:: Candidates (schematic; law figures at tt / ss_cold / ff_hot / sf_hot / fs_cold; mismatch at tt, seeds 1 to 30)
   :header-rows: 1

   * - Fingers x W / L (um)
     - W*L (um^2)
     - ``law_error_pct`` (%)
     - ``squarer_law_error_pct`` (%)
     - Mean - 3 sigma / mean + 3 sigma (%)
   * - 8 x 10 / 0.65
     - 52
     - 2.02 / 2.78 / 2.82 / 1.99 / 2.73
     - 2.02 / 2.77 / 2.38 / 1.84 / 2.73
     - -5.14 / +4.72
   * - 12 x 10 / 0.8
     - 96
     - 1.56 / 2.29 / 3.25 / 2.01 / 2.25
     - 1.56 / 2.28 / 2.33 / 1.56 / 2.24
     - -3.80 / +3.51
   * - 64 x 5 / 0.8
     - 256
     - 0.76 / 0.49 / 10.33 / 5.31 / 0.49
     - 0.49 / 0.49 / 7.01 / 3.72 / 0.49
     - -2.37 / +2.24
   * - 20 x 10 / 1.5
     - 300
     - 1.96 / 3.04 / 2.99 / 1.91 / 2.99
     - 1.96 / 3.02 / 2.07 / 1.45 / 2.97
     - -2.18 / +2.02
   * - 24 x 10 / 1.53
     - 367
     - 1.55 / 2.50 / 3.62 / 2.32 / 2.45
     - 1.55 / 2.48 / 2.47 / 1.61 / 2.43
     - -1.98 / +1.83
   * - 24 x 10 / 1.8 (drawn)
     - 432
     - 1.99 / 3.13 / 3.12 / 2.12 / 3.08
     - 1.99 / 3.10 / 2.14 / 1.47 / 3.05
     - -1.83 / +1.69
   * - 24 x 10 / 2.0
     - 480
     - 2.32 / 3.59 / 2.86 / 2.10 / 3.53
     - 2.32 / 3.56 / 2.02 / 1.51 / 3.50
     - -1.73 / +1.60
   * - 64 x 10 / 4.0
     - 2560
     - 1.62 / 2.75 / 6.13 / 5.66 / 2.67
     - 1.62 / 2.72 / 4.18 / 3.82 / 2.65
     - -0.78 / +0.72

The three attempts on the project's own row are kept as records in ``doc/records`` and named in the
row's ``out_of_reach``: wide and short devices (64 x 5 / 0.8, which holds 0.5 % at the cold corners
and tt only), long devices at moderate W/L (24 x 10 / 2.0, best at ff_hot), and the valley between
the two (24 x 10 / 1.53).

Stack
~~~~~

.. list-table:: Stack of the drawn cell (``signoff sim signoff/primitives.toml quad`` on the extracted netlist, least or greatest over the grid)
   :header-rows: 1

   * - Corner
     - Highest ``a`` and ``c`` (V)
     - Highest ``b`` (V)
     - vdd - V(b) (V)
     - Least VSG of M1, M4 (V)
     - Least VSD of M1, M4 (V)
   * - tt, 1.20 V
     - 0.517
     - 0.784
     - 0.416
     - 0.145
     - 0.245
   * - ss_cold, 1.08 V
     - 0.619
     - 0.988
     - 0.092
     - 0.275
     - 0.375
   * - ff_hot, 1.08 V
     - 0.410
     - 0.569
     - 0.511
     - 0.010
     - 0.112
   * - sf_hot, 1.32 V
     - 0.434
     - 0.618
     - 0.702
     - 0.035
     - 0.136
   * - fs_cold, 1.32 V
     - 0.596
     - 0.942
     - 0.378
     - 0.252
     - 0.352

Two stack inequalities of the plan fail here. At ss_cold and 1.08 V the feeds of ``b`` keep only
0.092 V, less than the 0.1 V to 0.2 V that a current source from vdd needs. That worst point has all
four currents at 1.2 uA with G at 0.25 V. With G at 0.20 V the same point keeps 0.142 V, so the G
generator must sit near the bottom of its range when cold. At ff_hot the drains of
M1 and M4 at G - 0.1 V leave 0.11 V of VSD at 25 nA, which is not saturation at 85 C. The squarer
must therefore hold the drains of M1 and M4 lower than G - 0.1 V, and its feeds need either a lower
G at ss_cold or a loop that does not run 1.2 uA in M2 or M3 there.

Layout
~~~~~~

M1 and M4 are each split into two halves of 12 fingers, and the wells are placed left to right as
M1, M4, M2 with M3, M4, M1, so that all four devices share one centroid. Each half is one row with a
dummy finger at each end, a poly bar on ``g`` above and a drain bus on Metal2 below, inside its own
n-well and ntap ring, which is its source (``a`` or ``c``). M2 and M3 form a two-row cross in the
middle well, drawn by ``gauge_quad.pair``: the bottom row is A B A B ..., the top row is its mirror
image, and the top row is placed upside down, so that the gate heads of both rows face a channel
of four gate buses between them. A Metal3 riser at each end of the pair joins the buses of one net.
The sources of every group run to their ntap ring. The nets leave on Metal3 stubs to Metal4 tracks
above (``g``, ``a``, ``c``, ``b``) and below (``d1``, ``d4``, ``d2``, ``d3``) the wells, and a
substrate tie ring (``vss``) closes the cell. Wells at different potentials keep 2.4 um between
their tie rings.

The cell is 12163 um^2 (``tlquad.area_um2``) with 750 fF of wiring capacitance
(``tlquad.wiring_fF``). It is clean in the kit's DRC deck and matches its schematic in LVS
(7 devices once parallel fingers are merged, 9 ports).

Results
~~~~~~~

.. list-table:: tlquad after extraction (``signoff run signoff/primitives.toml``)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``quad_law`` (%)
     - at most 2
     - 2.00
     - 3.14
     - 3.04
     - 2.02
     - 3.09
   * - ``quad_law_squarer``, own row (%)
     - at most 0.5
     - 2.00
     - 3.10
     - 2.08
     - 1.43
     - 3.06
   * - ``quad_mismatch``, mean - 3 sigma and mean + 3 sigma over 30 seeds (%)
     - -3 to +3
     - -2.57 / +2.21
     -
     -
     -
     -

Both law rows are missed and stay open in ``signoff/pending``. The cold corners bind: a scratch run
of the schematic with the drains on vss alone gives ``law_error_pct`` of 1.90 % at tt, 3.04 % at
ss_cold, 2.33 % at ff_hot, 2.12 % at sf_hot and 2.97 % at fs_cold, so lower drains would help the
hot corners only. The mismatch row is met with 0.43 %
of margin. On the extracted netlist every finger draws its own mismatch, and the 30 seeds give a
sigma of 0.80 %, against 0.59 % on the schematic's one instance a device. The schematic gave 0.71 %
over 200 seeds, so the extracted figure lies at the high end of what 30 samples scatter.

Along the class-A squarer's own path (I1 = I2 = u + IC, I3 = 800 nA, I4 = (u + IC)^2/800 nA) the
drawn size does better than on the grid. At tt, with G at 0.22 V and the drains on vss, a scratch run
of the schematic gives +0.18 % at zero input (I4 = 400 nA), +0.12 % at I4 = 1166 nA and +1.0 % at
I4 = 34 nA. The plan's finding O5 quotes -0.27 % for W = 200 um and L = 2 um at zero input, as the
error of I4. The same scratch run at that size gives a law error of +0.25 %, which is I4 low by
0.25 %, so the two agree in size and sense.

Hand calculation
~~~~~~~~~~~~~~~~

The loop error over mismatch expected from Pelgrom's law, with the kit's parameters (2.2 mV um for
the threshold and 0.33 % um for the current factor of sg13_lv_pmos, read from the kit's mismatch
library) and gm/Id = 31.7 /V at 200 nA from an operating point, is

    sigma = 2 * sqrt((gm/Id * 2.2 mV)^2 + (0.33 %)^2) / sqrt(W*L of a device)

because the four equal currents add in quadrature. That gives 0.67 % for 432 um^2. The schematic
gives 0.59 % over seeds 1 to 30 and 0.71 % over 200 seeds, and the extracted 30 seeds 0.80 %.

The law error at one grid point at tt (I1 = 260.5 nA, I2 = 156.6 nA, I3 = 1.2 uA, I4 = 34 nA,
G = 0.20 V, drains on vss) is estimated from one device's VSG(I) and gm/Id at the four currents.
The loop splits ``b`` as I2(1 + x) and I3 - I2*x, where

    x = -(VSG1 + VSG2 - VSG3 - VSG4) / (Id/gm at I2 + (I2/I3) * Id/gm at I3)

and the law error is (1 + x)/(1 - x*I2/I3) - 1. The device curve gives +1.900 %, and the quad
+1.901 % at the same point. ``tests/test_quad_handcalc.py`` repeats both comparisons on the
schematic and fails when the two differ by a factor of 2 or in sign.

cascode12
---------

``cascode12`` is a 1:2 cascoded NMOS mirror at 200 nA, the kind of copy that carries a pedestal
current in the multiplier while its drain moves. It is drawn as two stacked diodes. The input current
enters ``in`` through the input cascode MCA, whose gate and drain are both ``in``, and then flows
through the input device MA, whose gate and drain are joined at the inner node ``xa``. The output
device MB shares the gate ``xa`` and sits under the output cascode MCB, whose gate is ``in``. The
cascode holds the drain of MB at the drain of MA, so the output sinks twice the input current from
``out`` over the whole output range. The cell needs no bias pin.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Kind
     - Normal operation
   * - ``in``
     - input, stacked diodes
     - 200 nA drawn into the pin, pin at 0.26 V (ff_hot) to 0.56 V (ss_cold), 0.41 V at tt
   * - ``out``
     - output
     - 400 nA drawn into the pin, pin from 0.3 V to VDD - 0.3 V
   * - ``vss``
     - ground, the substrate tie ring
     - 0 V

The source that feeds ``in`` from vdd must let the pin rise to 0.56 V, which leaves it 0.52 V at
ss_cold and 1.08 V.

Bias
~~~~

We tried the self-biased forms first, with every gate of the input stack on ``in``. Such a stack is
one composite transistor, and its input diode sits at its own VGS, which at ff_hot falls to 0.11 V
(3.6 UT) for main devices large enough to match. The top device of the input stack then leaves
saturation while the top device of the output stack does not, and the copy ran 5.4 % to 6.2 % high
at ff_hot for every cascode tried (W = 25 um to 50 um, L = 1 um to 4 um). Narrow main devices raise
that VGS but miss the mismatch row.

A fixed ``vcas`` was not simulated, because the stacked diodes need none. It would set the drain of
MB to ``vcas`` less the VGS of the cascode, and that VGS follows the NMOS threshold, while the VGS of
MA alone moves from 0.09 V (ff_hot) to 0.24 V (ss_cold). The drain of MB must stay above about 3 UT
while the cascode keeps its own 3 to 4 UT below 0.3 V, a window of about 0.1 V that no fixed voltage
keeps over that spread. The stacked diodes set the drain of MB to the VGS of MA at every corner. At
the bottom of the range at ss_cold the output cascode keeps only 0.06 V and is in triode, but MB
stays saturated, and the error is -0.11 %.

Sizing
~~~~~~

Every finger, main or cascode, is a stack of four gates in series of L = 10 um. A main gate is
W = 10 um, so that a main finger behaves like one device of 10/40 um, and a cascode gate is W = 4 um.
The input has three main fingers and the output six, each under its own cascode finger. Three
conditions set the size:

* **Mismatch.** The NMOS threshold mismatch of 3.9 mV um is 1.8 times the PMOS figure, and four
  gates of the PCell's greatest L give an effective length of 40 um. The main devices run in
  moderate inversion (gm/Id = 25.6 /V at tt) with 1200 um^2 of gate in the input. Going from two
  input fingers to three lowered sigma from 0.37 % to 0.34 % (200 seeds), and four would give
  0.31 % for about a quarter more area.
* **Output conductance.** The drain of MB sits at the VGS of MA, 0.16 V at tt and 0.09 V at ff_hot.
  At ff_hot that is only 3 UT, gds/Id of MB is 2.6 /V, and the error rises by 1.1 %/V with the
  output, the steepest slope of the five corners. A single cascode gate of L = 10 um rose to +1.8 %
  at ff_hot, so the cascode has the same four-gate stack as the main devices.
* **Cascode width.** A narrower cascode raises ``in`` and the drain of MCA, which lowers the positive
  error at ff_hot, but it needs more drain voltage at the bottom of the range. W = 4 um puts ff_hot
  at -0.22 % and +0.37 %. Gate leakage, drawn from ``in`` and ``xa``, shifts the ratio by -0.1 % at
  tt and -0.36 % at ff_hot.

These figures come from a schematic-level sizing sweep with the kit's models (five corners, ideal
200 nA input, 30 seeds at tt, 200 seeds for the finalists). The sweep's decks are scratch work and
are not kept in the repository. A selection:

.. list-table:: Candidates (schematic, least and greatest nominal error over the five corners, mismatch at tt)
   :header-rows: 1

   * - Form
     - Main finger
     - Cascode finger
     - Fingers in, out
     - Least / greatest nominal error (%)
     - Mismatch sigma (%)
     - Mean - 3 sigma / mean + 3 sigma (%)
   * - simple mirror
     - 2/10, four in series
     - none
     - 1, 2
     - -1.07 (ss_cold) / +4.86 (fs_cold)
     -
     -
   * - all gates on ``in``
     - 2/10, four in series
     - 10/10, four in series
     - 3, 6
     - -0.12 (fs_cold) / +0.83 (ff_hot)
     - 0.47
     - -0.98 / +1.81
   * - all gates on ``in``
     - 10/10, four in series
     - 50/2
     - 2, 4
     - +0.01 (fs_cold) / +6.15 (ff_hot)
     - 0.36
     - -0.60 / +1.56
   * - stacked diodes
     - 10/10, four in series
     - 10/10, one gate
     - 2, 4
     - -0.10 (ss_cold) / +1.79 (ff_hot)
     - 0.36
     - -1.08 / +1.10
   * - stacked diodes
     - 10/10, three in series
     - 5/10, three in series
     - 2, 4
     - -0.13 (ss_cold) / +0.62 (ff_hot)
     - 0.42
     - -1.30 / +1.25
   * - stacked diodes
     - 10/10, four in series
     - 5/10, four in series
     - 2, 4
     - -0.31 (ff_hot) / +0.12 (ff_hot)
     - 0.37 (200 seeds)
     - -1.19 / +1.00 (200 seeds)
   * - stacked diodes
     - 10/10, four in series
     - 4/10, four in series
     - 3, 6
     - -0.22 (ff_hot) / +0.37 (ff_hot)
     - 0.34 (200 seeds)
     - -1.10 / +0.95 (200 seeds)
   * - stacked diodes
     - 10/10, four in series
     - 4/10, four in series
     - 4, 8
     - -0.15 (fs_cold) / +0.67 (ff_hot)
     - 0.31 (200 seeds)
     - -1.00 / +0.86 (200 seeds)

We chose three and six fingers with the 4 um cascode. Two and four fingers met both rows too, but
their 30-seed figure on the kit cell of the tests reached -1.47 %, which leaves no room for the
spread of a 30-sample estimate.

Layout
~~~~~~

The cell is drawn by ``gauge_quad.mirror`` with ``stacked=True``. The main row is B A B B A B B A B,
a common-centroid order, with one dummy finger at each end. The cascode row above it repeats the
order, and each cascode finger stands on the drain of the main finger below it. The dummies of both
rows have their gates, sources, drains and inner diffusions tied together and to the substrate tie
ring, which is ``vss``. The poly bar of the cascode row is tied to the drain bus of A on Metal2 above
the rows, which is ``in``. The drains of the three main A fingers are joined by a Metal2 track between
the rows, and the left pad of the main poly bar is tied to that track, which makes MA a diode on
``xa``. The drain bus of B is ``out``. The cell is 10399 um^2 (``cascode12.area_um2``, 468 um by
22 um) with 771 fF of wiring capacitance (``cascode12.wiring_fF``). It is clean in the kit's DRC
deck and matches its schematic in LVS (74 devices, 3 ports).

Results
~~~~~~~

.. list-table:: cascode12 after extraction
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``cascode_ratio``, least and greatest over 0.3 V to VDD - 0.3 V (%)
     - -1 to +1
     - -0.12 / -0.05
     - -0.11 / -0.01
     - -0.22 / +0.37
     - -0.12 / +0.19
     - -0.15 / -0.09
   * - ``cascode_mismatch``, mean - 3 sigma and mean + 3 sigma over 30 seeds at VDD/2 (%)
     - -1.5 to +1.5
     - -1.08 / +0.92
     -
     -
     -
     -

The worst ratio error is +0.37 % at ff_hot with the output at VDD - 0.3 V, where MA and MB run at
only 3 UT of drain voltage. The schematic gives the same figures within 0.01 %. The mismatch row is
the tighter one, with 0.42 % of margin on the extracted netlist. The 200-seed schematic run gives
-1.10 % and +0.95 %. Note that mismatch is measured at VDD/2 only, as for ``mirror12``.

Hand calculation
~~~~~~~~~~~~~~~~

The mismatch sigma expected from Pelgrom's law, with the kit's mismatch parameters (3.9 mV um for
the threshold and 0.5 % um for the current factor of sg13_lv_nmos, read from the kit's mismatch
library) and gm/Id of the main devices from an operating point, is

    sigma = sqrt((gm/Id * 3.9 mV)^2 + (0.5 %)^2) / sqrt(W*L of the input) * sqrt(1/1 + 1/2)

which gives 0.35 % for gm/Id = 25.6 /V and 1200 um^2 of main gate in the input. The 200-seed
schematic run gives 0.33 %, and the 30-seed run of the sign-off 0.33 %. The cascodes add little,
because a threshold error of MCB moves the drain of MB, which the saturated MB barely feels.

The ratio error over the output range is estimated as

    error(Vout) = -Igate / Iin + gds/Id (MB) * gds/gms (MCB) * (Vout - V(in))

The first term is the gate current drawn from ``in`` and ``xa`` before the input current reaches MA.
The second is the output conductance of the cascode: the output moves the source of MCB by gds/gms
of MCB, and that moves the current of MB by its own gds/Id. At tt, gds/Id of a main finger is
0.19 /V and gds/gms of a cascode finger is 1/200, which gives 0.097 %/V against 0.096 %/V in the
simulation. At ff_hot they are 2.6 /V and 1/190, which gives 1.37 %/V against 1.08 %/V. The test
``tests/test_cascode12.py`` repeats both estimates against a schematic simulation at tt and ff_hot,
and fails when the slope differs by a factor of 1.5 or the error at either end of the range by a
factor of 2, or when a sign disagrees. The slope estimate covers the middle of the range only. At
the bottom, where the output cascode enters triode, it is not modelled.
