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
