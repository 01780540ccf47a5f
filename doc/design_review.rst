Design review
=============

This table follows every finding against the plan from the failing case to the run that closes it.
It holds the findings of "Design review of the plan" and the cases of the project issue "Cases from
a second review of the plan". A finding is covered only when the run that must show it has been made
on a built cell. Until then it stays open under the issue that will build what covers it. The plan
is "gauge-quad architecture".

Severity is our own judgement as circuit designers. A case that would fail a binding row, or make a
binding row pass when it should fail, is high. A case that costs margin, a stretch row or the order
of work is medium or low.

Findings of the first review
----------------------------

The library core (``gauge_quad.kit``, ``device``, ``mirror``, ``pair``, ``quad``, ``guard``,
``route``, ``rules``, ``devices`` and ``sizing``) and the test cells ``mirror12``, ``tlquad`` and
``cascode12`` with their benches are built. The squarer, the multiplier and the reference are not.
The sizing figures in the table come from ``python -m gauge_quad.sizing`` and
``tests/test_sizing_compare.py`` at the commit that added the module, and ``doc/sizing.rst`` gives
them in full.

The ``mirror12`` figures in the table come from ``signoff run signoff/primitives.toml`` on the
extracted netlist of ``mirror12``, at the commit that made each unit three gates of W = 6 um and
L = 8.3 um in series. We repeated that run on a copy of the commit's files and got the same figures.
The ``tlquad`` and ``cascode12`` figures come from the same command at the commit that drew
``tlquad`` at 24 fingers of W = 10 um and L = 1.8 um, and ``doc/primitives.rst`` gives them corner by
corner. DRC and LVS are clean in both runs.

.. list-table:: Findings of "Design review of the plan"
   :header-rows: 1
   :widths: 12 26 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that must cover it
     - State
   * - B1, supply counted at zero input
     - At Ix = Iy = +200 nA the three class-A squarers draw about 10 uA before any mirror, three
       times the 3 uA row.
     - high
     - ``gauge_quad.sizing`` sums every branch from vdd at the worst input, and the squarer study
       uses scaled loop currents with outputs summed in place.
     - The study's supply estimate against the dc sweep at its worst point.
     - Sizing part covered. ``gauge_quad.sizing`` sums every branch over the dc grid of inputs and
       at zero input, budgeted at ``ib`` = 240 nA. On the comparison squarer it gives 8.79 uA at
       u = +400 nA against 8.73 uA from the dc sweep at tt (``test_supply_against_the_dc_sweep``).
       The class-A baseline draws 25.5 uA at Ix = Iy = +200 nA (29.1 uA at 240 nA). The study's
       three attempts sum 2.64 uA, 15.5 uA and 5.79 uA against 2.64 uA, 15.6 uA and 5.79 uA from
       their dc sweeps at tt ("Squarer study"), and ``tests/test_multiplier_compare.py`` holds the
       judged multiplier's sum against its sweep. Only attempt 1 meets the row.
   * - B2, offset terms left out
     - About 20 terms of some 400 nA weight share the 8 nA budget, not four loop terms, and n*UT
       falls to 24 mV at ss_cold.
     - high
     - ``sizing`` lists every term with its weight and budgets \|mean\| + 3 sigma at the worst
       corner, with 20 % kept back for a 40-sample estimate.
     - The estimate against the 40-seed offset run at one corner.
     - Covered for the estimate. ``sizing`` lists every term with its weight and judges
       \|mean\| + 3 sigma at tt, ss_cold and ff_hot against the row less 20 %. On the comparison
       squarer the estimate's sigma is 5.8 nA against 6.9 nA over 40 seeds at tt
       (``test_offset_against_forty_seeds``), and \|mean\| + 3 sigma holds within 0.67 of the
       runs at tt and ss_cold. At ff_hot it reads 0.55 of the run's, a listed miss
       (``doc/sizing.rst``). The baseline lists 53 random terms and reaches 58 nA at ss_cold.
   * - B3, bound between offset, bandwidth and supply
     - Loop devices sized for the offset row have poles of 0.15 MHz to 0.45 MHz, and 1 MHz needs
       some 20 uA of supply.
     - high
     - The bound and its levers are written in the plan. The offset row is kept, and bandwidth is
       the row given up if three attempts fail.
     - The squarer study's three attempts, every row at tt, ss_cold and ff_hot.
     - Estimate covered. ``sizing`` gives the bound as the pole per uA of the heaviest loop device
       sized for an equal share of the budget: 0.59 MHz per uA for the comparison squarer (14
       random terms) and 0.15 MHz per uA for the baseline (53 terms), against the plan's 0.77 MHz
       per uA for 16 terms at the whole 8 nA (``test_bound_by_hand``). The squarer study ran three
       attempts with every row at the five corners ("Squarer study"). Attempt 3 breaks the bound at
       tt: 1.46 MHz with Ix at 0 (it fails with Ix at +200 nA), with its trimmed offset inside
       -6.8 nA to +5.8 nA over 40 samples, on loops of 32 um^2 and 5.8 uA in all. At ss_cold and
       ff_hot it misses the offset (+27.1 nA, -19.0 nA) on a drift measured without mismatch, and
       the bandwidth on a sink that leaves saturation at ff_hot. Attempt 1 meets the supply (2.7 uA)
       and misses bandwidth 300 times, attempt 2 misses bandwidth 7 to 32 times at 15.8 uA.
       Attempt 3 is drawn, and no row is given up yet.
   * - B4, irrational IC
     - IC = 2*sqrt(2)*IB drawn as 14:5 leaves +8 nA at the output, which is the whole offset
       budget.
     - medium
     - The mirror primitive takes any m:n (17:6 leaves -1.4 nA). The ratio error is a mean term of
       the offset budget, or IC comes from a geometric-mean loop.
     - The library's m:n ratio tests, and the offset estimate with the ratio term listed.
     - Library part covered. ``gauge_quad.mirror`` draws 17:6 and 6:17 with exact finger counts
       read from the drawn cell (``tests/test_mirror.py``). The baseline candidate lists the 17:6
       ratio as a mean term of -1.39 nA.
   * - L1, two paths with unequal poles
     - The gain from Ix is squarer 3 (1.91) less squarer 1 (1.41). A faster squarer 3 lets the
       response rise towards 11.7 dB, and THD at 50 kHz reaches 5 % to 9 % with poles near
       0.3 MHz.
     - high
     - A 2 dB peaking row, a two-path model in ``sizing``, and the poles of the two paths matched
       within a ratio of 1.4 at every corner.
     - The ac bench at all five corners.
     - Model and bench built, and both rows are missed. The pole-ratio rule is withdrawn (T3).
       ``sizing`` evaluates both inputs with the other at +200 nA and -200 nA at every corner, each
       node's pole taken at the case's operating point. On the multiplier's schematic at tt it
       gives 0.261 MHz and 2.55 dB with the other input at +200 nA, where ``ac_inputs`` reads
       0.238 MHz and 2.26 dB, and 0.095 MHz and no peaking at -200 nA, where the bench reads
       0.105 MHz and none (``test_two_path_model_against_ac``). The ``ac`` bench reads 0.222 MHz to
       0.278 MHz and 2.07 dB to 2.72 dB over the five corners (``signoff run
       signoff/multiplier.toml`` at commit 5da10e2), against 1 MHz and 2 dB.
   * - L2, stack headroom
     - B sits two source-gate voltages above G. A strong-inversion feed has no room at ss_cold and
       1.08 V, and a grounded G takes M4 out of saturation at ff_hot.
     - high
     - G is a generated bias of 0.20 V to 0.25 V, and the stack inequalities are written per
       corner in ``sizing``.
     - The stack check of ``sizing`` at all five corners with a case just past each inequality,
       and the quad bench at every corner.
     - Quad stack measured, and two inequalities fail. The ``quad`` bench runs G at 0.20 V and
       0.25 V with the drains on vss and at G - 0.1 V at all five corners, and prints the stack.
       At ss_cold and 1.08 V the feeds of B keep 0.092 V. At ff_hot, with the drains at G - 0.1 V,
       M1 and M4 keep 0.11 V of VSD at 25 nA and leave saturation. The stack check of ``sizing`` runs
       every inequality at every corner over the inputs, with cases 1 mV either side
       (``test_stack_one_millivolt_either_side``), and matches the operating point of the
       comparison squarer within 10 mV on nodes a, b and c and within 70 mV on d3. It finds the
       sink under d3 out of saturation at ff_hot and u = -400 nA, as the operating point does.
   * - L3, NMOS copies whose drain moves
     - An NMOS copy at 200 nA changes by 6 % to 8 % over 0.3 V of drain, which puts -46 nA to
       -67 nA on the output through the pedestal copies.
     - high
     - Copies of pedestal currents are cascoded, and ``mirror12`` is drawn as the PMOS mirror that
       makes the pedestal.
     - The mirror bench over the whole output range, and a bench of the cascoded NMOS copy.
     - Covered. ``mirror12`` holds -0.55 % to +0.24 % from 0.3 V to VDD - 0.3 V at all five corners
       (worst at ff_hot), and -0.59 % to +0.64 % at mean +- 3 sigma over 30 seeds at tt. The
       cascoded NMOS copy ``cascode12`` holds -0.22 % to +0.37 % over the same range (worst at
       ff_hot) and -1.08 % to +0.92 % over 30 seeds, in the own rows ``cascode_ratio`` and
       ``cascode_mismatch``.
   * - L4, a fault that cannot be caught yet
     - While the offset row fails, the 2:1 mirror drawn 1:1 turns no passing item into a failing
       one, so its fault entry shows nothing.
     - medium
     - ``multiplier:faults`` stays on the locked pending list until the offset row passes. The
       fault's patch changes the schematic and the layout generator together, so that LVS passes
       on the copy.
     - ``signoff run`` with the fault entered, once the offset row passes.
     - open (the multiplier)
   * - L5, smaller cases
     - A pedestal taken at a sink drives a branch negative. An NMOS start-up device leaks near
       10 nA at ff_hot. The ``ib`` pin sits near 0.2 V at ff_hot, below the reference's old 0.3 V
       load range. The quad row stopped at 500 nA while the loop runs to 1166 nA. The noise estimate
       left out loop gains of 1.4 to 1.9.
     - medium
     - The pedestal is added on the sourcing side, the start-up injects through a PMOS, the load
       range starts at 0.1 V, the quad row reaches 1.2 uA, and the noise estimate is weighted by
       the loop gains.
     - The reference's dc bench over the new range, its startup bench at ff_hot, the quad bench
       over the new range, and the noise estimate against ``.noise``.
     - Quad range measured. The ``quad`` bench covers loop currents from 25 nA to 1.2 uA, and both
       law rows are missed after extraction (3.14 % and 3.10 %, both at ss_cold). The noise estimate
       weights each source by its gain to the output and gives 1.96 pA/rtHz at 10 kHz against
       1.88 pA/rtHz from ``.noise`` of the comparison squarer (``test_noise_against_noise_analysis``).
       On the class-A baseline at tt (commit 2731022) it gave 3.69 pA/rtHz at zero input and
       6.46 pA/rtHz at Ix = Iy = 200 nA, where the ``noise`` bench read 4.85 pA/rtHz and
       8.27 pA/rtHz. On the judged multiplier it gives 6.81 pA/rtHz and 3.11 pA/rtHz against
       8.30 pA/rtHz and 4.61 pA/rtHz (``test_noise_estimate_against_noise_bench``, "Multiplier",
       section "Estimates against simulation"). ``sizing`` lists each mirror size against the
       shortest length that holds its flicker noise at 10 kHz within its white noise
       (``flicker_lengths``). In the baseline MO and MF were drawn at 8 um where 10 um is needed at
       1168 nA, with flicker at 0.98 of white noise. The stretch row reads 7.3 pA/rtHz to
       8.8 pA/rtHz on the judged multiplier against 1 pA/rtHz. The multiplier's pedestal is
       sourced into the output node ("Multiplier", section "Circuit"). The rest is open (the reference for
       the start-up and the load range).
   * - O1, the noise bench reads zero
     - With ``iout`` held by an ideal source, ``.noise`` of that node reads exactly 0 and meets
       the 1 pA/sqrt(Hz) row. ngspice-45 refuses ``.noise`` on a current.
     - low
     - The bench senses the load current through a 1 ohm current-controlled voltage source, and a
       figure of exactly zero fails.
     - The noise bench on a 200 nA PMOS mirror within a factor of 2 of the hand value.
     - Covered. The ``noise`` bench senses the load current through a 1 ohm CCVS and prints no
       figure when a density is zero or not finite. On a 200 nA PMOS mirror of W = 4 um and
       L = 10 um at tt it reads 0.402 pA/rtHz, against 0.358 pA/rtHz of shot noise from its two
       devices (``test_noise_of_a_mirror_against_shot_noise``). The noiseless stand-in and a noise
       input without an AC value leave the figure unprinted.
   * - O2, the supply figure can pick the smallest draw
     - ngspice gives i(vdd) negative while the supply delivers current, so the greatest i(vdd)
       over the sweep is the smallest draw. A figure of -2.0 uA would pass where the worst point
       draws 3.4 uA.
     - high
     - The bench prints the greatest of -i(vdd), positive.
     - The dc bench at tt on the schematic against the ``sizing`` sum at Ix = Iy = +200 nA, and a
       short test with two unequal draws in both orders.
     - Covered. The ``dc`` bench prints the greatest of -i(vdd), positive, and reads 26.12 uA at tt
       on the multiplier's schematic, where ``sizing`` sums 26.11 uA at Ix = Iy = +200 nA and
       19.41 uA at zero input. ``tests/test_multiplier_benches.py`` picks the larger of two unequal
       draws of either slope on the stand-in.
   * - O3, extraction leaves out the well capacitance
     - The kit's Magic rules give no n-well capacitance, so each loop well (about 0.11 pF beside
       0.9 pF of Cgg) is missing and the extracted bandwidth reads 5 % to 10 % high, where the row
       sits at the bound.
     - high
     - ``sizing`` counts the well junctions, and the multiplier is signed off on a netlist that adds
       them as capacitors measured from the layout (``extracted = "path"``).
     - The ac bench at tt with and without the well capacitors against ``sizing``, and a hand
       calculation of one well.
     - Sizing part covered. ``sizing`` counts each loop well from the kit's diode parameters
       (``well``). One well of 730 um^2 and 132 um of edge gives 119 fF at zero bias, and an ngspice
       run of the kit's diode agrees (``tests/test_devices.py``). The two-path model now takes each
       loop well at its node's voltage in each case. A scratch AC run of the multiplier's schematic
       at tt with the model's wells added as capacitors moved the spec case from 0.238 MHz and
       2.26 dB to 0.242 MHz and 2.49 dB ("Sizing", section "The baseline's two-path model"). The netlist with the wells measured
       from the layout is open, because the multiplier has no layout.
   * - O4, the held output sits above the squarer's output device
     - With G at 0.25 V node C sits near 0.53 V while the bench holds ``iout`` at 0.60 V, so M4
       would conduct backwards if its drain were the output.
     - high
     - The output is taken through copies, which are counted in the supply, offset and stack
       budgets.
     - The stack check of ``sizing`` with the output branch at vdd/2 at all five corners, and a
       case just past the limit.
     - Covered in ``sizing``. The candidates hold MO against vdd/2 and the pedestal against vdd/2
       at all five corners. MO keeps 328 mV at ff_hot in the baseline.
   * - O5, the quad's 2 % row does not protect the multiplier
     - A law error common to the three squarers leaves that error times 400 nA at the output. A
       quad at the 2 % row gives 8 nA of offset and about 5 % nonlinearity.
     - medium
     - A binding project row of 0.5 % over 34 nA to 1.2 uA with real drain voltages. The locked
       row stays.
     - The quad bench against the ideal 21 by 21 grid at tt.
     - Row written and measured, not met. The own row ``quad_law_squarer`` (0.5 % over 34 nA to
       1.2 uA, drains on vss and at G - 0.1 V) reads 3.10 % at ss_cold after extraction and is
       recorded as out of reach with three attempts in ``doc/records``. The finding's -0.27 % at
       W = 200 um and L = 2 um is the error of I4 at zero input. A scratch run of the quad at that
       size and point gives a law error of +0.25 %, which is I4 low by 0.25 %.

Cases of the second review
--------------------------

The five cases concern the multiplier and the reference. The multiplier's schematic and its
benches are built, the reference is not. We checked the
arithmetic of each case on the ideal class-A squarer law and, for case 2, with the kit's resistor
models. Every case is listed in ``signoff/pending`` under the row named below. The scripts and their
outputs are scratch work and are not kept in the repository.

.. list-table:: Verdicts
   :header-rows: 1
   :widths: 8 40 14 38

   * - Case
     - Subject
     - Verdict
     - Row in ``signoff/pending``
   * - 1
     - Nonlinearity over mismatch, with the offset trim held
     - held
     - ``multiplier:spec:nonlinearity_mc/schematic``
   * - 2
     - Resistor corners and the reference's temperature pairing
     - partly held
     - ``release:crossings``
   * - 3
     - A start-up row that passes when the reference never starts
     - held
     - ``reference:spec:startup``
   * - 4
     - An ac bench with one input in one quadrant
     - held
     - ``multiplier:spec:bandwidth_both_inputs/schematic`` and
       ``multiplier:spec:peaking_both_inputs/schematic``
   * - 5
     - IC at the low end of the reference's range
     - held
     - ``multiplier:spec:nonlinearity_ib_range/schematic``,
       ``multiplier:spec:supply_current_240na/schematic`` and
       ``multiplier:spec:thd_ib_range/schematic``

Case 1, nonlinearity over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dc bench runs without mismatch, and the offset bench measures only at zero input. An offset trim
is a constant at the output, so it removes the error at zero input and nothing else. A loop device's
threshold error scales its squarer's I4 by a fixed factor, and I4 grows with the input. A trimmed
design can then pass every row while many samples miss the 4 % nonlinearity row.

The case holds. At Ix = Iy = +200 nA the squarers carry I4 of 1166 nA, 733 nA and 733 nA, against
400 nA each at zero input. With a relative error e1, e2 and e3 in squarers 1, 2 and 3, the error
left after the trim is 766*e3 - 333*e1 - 333*e2, whose weights add to 899 nA in quadrature. No other
point of the 21 by 21 sweep weighs more. Without a trim the weights are the full 1166, 733 and
733 nA (1560 nA in quadrature), because the zero-input offset then counts in the nonlinearity figure
too. The output spans 200 nA peak to peak.

.. list-table:: Output error at Ix = Iy = +200 nA from loop mismatch (Python on the ideal class-A law, no devices)
   :header-rows: 1

   * - Design
     - Error per squarer at 1 sigma
     - 1 sigma (nA)
     - 3 sigma (nA)
     - Share of 200 nA
   * - trimmed, matching relaxed by three (0.45 % per loop device)
     - 0.9 %
     - 8.1
     - 24.3
     - 12.1 %
   * - untrimmed, 0.15 % per loop device
     - 0.3 %
     - 4.7
     - 14.0
     - 7.0 %
   * - untrimmed, 0.15 % per squarer
     - 0.15 %
     - 2.3
     - 7.0
     - 3.5 %

The case's untrimmed figure of 14 nA needs the plan's 0.15 % read as the share of one loop device,
so that four devices give 0.3 % per squarer, and the untrimmed weights. That is the plan's reading,
and the same design then shows only 6.2 nA at zero input at 3 sigma, inside the 8 nA offset row.
Read per squarer, the untrimmed design sits just inside the row at 3.5 %. Copies of IC add to this,
because their error is doubled by the square law and also grows with the input. The figures are the
3-sigma spread at one point, and a sample's greatest error over the sweep can only be larger.

The multiplier is not built yet. The own row in ``multiplier:spec:nonlinearity_mc`` runs the dc
sweep on each mismatch sample with the trim code that the offset search found at 27 C and 1.2 V, and
judges mean + 3 sigma of the nonlinearity figure against 4 %. It belongs in the squarer study's
third attempt as well, because the trim is the lever that attempt relies on.

Case 2, resistor corners and the reference's temperature pairing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case has two parts. The first says that both the PTAT current and the VGS/R current go as 1/R,
so the resistor corners alone fill the 180 nA to 220 nA window (286/234 = 1.222 = 220/180). The
second says that the reference's corners pair wcs only with -40 C and bcs only with 85 C, so a
current that is 10 % low hot and 10 % high cold reads about 200 nA at every corner and 244 nA at bcs
and -40 C, which no corner runs.

We ran one rppd resistor in ngspice-45 (an operating point with 200 nA forced through W = 1 um,
L = 1000 um and no bends) on the sections ``res_typ``, ``res_bcs`` and ``res_wcs`` of the kit's
resistor corner library at -40 C, 27 C and 85 C. A second resistor of W = 0.5 um and L = 50 um gave
the same ratios within 0.1 %.

.. list-table:: rppd resistance relative to typical at 27 C (257.0 kohm), ngspice operating point of one resistor, W = 1 um, L = 1000 um
   :header-rows: 1

   * - Resistors
     - -40 C
     - 27 C
     - 85 C
   * - typical
     - 0.990
     - 1.000
     - 1.011
   * - bcs
     - 0.891
     - 0.900
     - 0.910
   * - wcs
     - 1.089
     - 1.100
     - 1.112

The corners sit at exactly 0.900 and 1.100 of typical at every temperature, and the resistor's own
drift from -40 C to 85 C is 2.1 %. A current that goes as 1/R therefore moves by +11.1 % at bcs
and -9.1 % at wcs. The temperature behaviour of the reference comes from its transistors, not from
rppd.

The first part is wrong for the row it names. ``output_spread`` has ``samples = 30``, so it runs its
samples at tt with typical resistors only, and the resistor corners never enter it. The row that
sees them is ``output_current``, 160 nA to 240 nA, a ratio of 1.5 against the corners' 1.222. The
corners use about half of that window, and a reference that is 200 nA at tt keeps +8.0 % at bcs
and -12.0 % at wcs for temperature, supply, transistor corners and the mirrors. A resistor trim is
therefore not needed by the arithmetic of the rows.

The second part holds. The case's current at each pairing of resistors and temperature:

.. list-table:: Current that is 10 % low at 85 C and 10 % high at -40 C, with the resistor corners above
   :header-rows: 1

   * - Resistors and temperature
     - Reference corners that run it
     - Current (nA)
   * - typical, 27 C
     - tt
     - 200.0
   * - bcs, 85 C
     - ff_hot, ss_hot
     - 200.0
   * - wcs, -40 C
     - ss_cold, ff_cold
     - 200.0
   * - bcs, -40 C
     - none
     - 244.4
   * - wcs, 85 C
     - none
     - 163.6

The reference is not built yet. The crossing runs in ``release:crossings`` now include bcs at -40 C
and wcs at 85 C, and a current outside 160 nA to 240 nA at either counts against ``output_current``.
A resistor trim is needed only if those crossings fail.

Case 3, a start-up row that passes without start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``startup`` figure is the time until every output is within 2 % of its own final value. A core
that stays in its zero state has a final value of leakage, which it reaches as the 10 us supply ramp
ends, so it reads settled at about 10 us against the 50 us row.

The case holds. Only the startup bench begins from rest, and the dc bench can settle on the running
state whether or not the start-up circuit works, so no other row sees the fault. The leakage of the
plan's old NMOS start-up device (near 10 nA at ff_hot) would read as settled in the same way.

The reference is not built yet. The own condition in ``reference:spec:startup`` starts the bench
from discharged nodes with no initial conditions on the core, and fails unless every final output is
within 2 % of the dc bench's running value and inside 160 nA to 240 nA, at every corner.

Case 4, one input in one quadrant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac bench drives ``ix`` with Iy = 200 nA DC, so squarer 2 never carries signal in that bench. The
plan's lever of a slow, large squarer 2 relies on that. With AC into ``iy`` and Ix = 200 nA DC the
gain is squarer 3 ((IC + Ix)/(2*IB) = 1.914) less squarer 2 (IC/(2*IB) = 1.414), and a slow
squarer 2 lets the response rise. In the bench's own conditions (Ix = 0 DC), Iy = -200 nA also moves
squarer 3's I4 from 733 nA to 167 nA, which slows it.

The case holds. We evaluated the two-pole difference 1.914/(1 + jf/2 MHz) - 1.414/(1 + jf/0.5 MHz)
in Python from 1 kHz to 1 GHz.

.. list-table:: Two-pole model of the gain from ``iy`` (Python, squarer 3 at 2 MHz, squarer 2 at 0.5 MHz)
   :header-rows: 1

   * - Point
     - \|H\|
     - Against low frequency
   * - low frequency
     - 0.500
     - 0 dB
   * - 1 MHz
     - 1.264
     - +8.1 dB
   * - greatest, at 0.96 MHz
     - 1.265
     - +8.1 dB
   * - high-frequency limit
     - 1.914
     - +11.7 dB

The order of the paths also turns over between quadrants. With AC into ``ix`` and Iy = -200 nA,
squarer 3 weighs 0.914 and squarer 1 weighs 1.414, so the faster path is now the larger one if
squarer 3 slows down. The same two poles in that order give 5.8 dB of peaking. Matching the poles
within 1.4 at one quadrant is therefore not enough.

The own rows ``bandwidth_both_inputs`` and ``peaking_both_inputs`` run the ``ac_inputs`` bench,
which drives each input with the other at +200 nA and at -200 nA and judges the worst bandwidth and
peaking. On the multiplier's schematic the cases into ``ix`` and into ``iy`` read alike, because the
squarers are drawn alike. The worst bandwidth is 0.097 MHz to 0.124 MHz, with the other input at
-200 nA, and the worst peaking 2.07 dB to 2.72 dB, with the other input at +200 nA
(``signoff run signoff/multiplier.toml`` at commit 5da10e2, five corners). The lever of a slow
squarer 2 is withdrawn in "gauge-quad architecture".

Case 5, IC at the low end of the reference's range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

IC is made from ``ib`` (a finger ratio or a geometric-mean loop), so it follows the reference, which
meets its row anywhere from 160 nA to 240 nA. The inputs do not follow it, and squarer 3 still sees
400 nA at full input. Lowering IC towards 400 nA to cut the pedestal weight then cuts squarer 3 off
at the low end.

.. list-table:: IC = 2*sqrt(2)*ib and squarer 3 at +-400 nA input (Python on the ideal class-A law)
   :header-rows: 1

   * - ib (nA)
     - IC (nA)
     - IC over 400 nA
     - Smallest I1 = I2 of squarer 3 (nA)
     - Loop currents of squarer 3 (nA)
   * - 160
     - 453
     - 1.13
     - 53
     - 4.3 to 1136
   * - 200
     - 566
     - 1.41
     - 166
     - 34 to 1166
   * - 240
     - 679
     - 1.70
     - 279
     - 81 to 1212

The case holds. The baseline survives at 160 nA with 53 nA left in squarer 3's feed, but any IC
below 500 nA at 200 nA (a margin under 1.25) cuts it off at 160 nA. Even the baseline takes the loop
outside the quad's rows at both ends of the range of ib (down to 4.3 nA at 160 nA, up to 1212 nA at
240 nA, against 25 nA or 34 nA to 1.2 uA). The multiplier's own benches feed ``ib`` from an ideal
200 nA source, so only the cell in which the reference feeds the multiplier would see this, and that
cell comes last.

The own rows ``nonlinearity_ib_range``, ``supply_current_240na`` and ``thd_ib_range`` run dc and
thd at ib = 160 nA and 240 nA with the other input at -200 nA, and ``sizing`` holds IC above
440 nA at 160 nA (``ic_at_160na``). The squarer study must carry the same bound on the pedestal
lever.

Review of the quad law
----------------------

The claim that the locked ``quad_law`` row (2 %) and the own ``quad_law_squarer`` row (0.5 %) are
out of reach with sg13_lv_pmos was given to one fresh reviewer, with the requirements, the
``quad`` bench, the drawn cell and the three attempt records, and nothing of the design's history.
The review ran scratch decks of the schematic with the kit's models, hand calculations and a
sweep of some 750 more sizes. It ran neither extraction nor ``signoff run``. The claim held.

.. list-table:: Findings of the review of the quad law
   :header-rows: 1
   :widths: 8 36 36 20

   * - Finding
     - Case and run
     - Result
     - Action
   * - R1
     - Index decoding, mask and bias conditions, read back from a data file of the tt run.
     - Correct. 461 points a bias condition, 344 in the own row's range. With the drains at
       G - 0.1 V the two values of G give the same error, since the loop shifts as a whole.
     - none
   * - R2
     - The figure recomputed from the currents fed into ``a`` and ``c`` in place of the drains.
     - Never milder than the drain reading (3.51 % against 3.12 % at ff_hot). The drawn cell also
       fails with the drains on vss alone (3.04 % at ss_cold).
     - none
   * - R3
     - ss_cold worst point, loop solved from one device's VSG(I).
     - The slope factor rises from 1.195 at 25 nA to 1.248 at 1.2 uA. The curve predicts -3.17 %,
       the bench gives -3.13 %.
     - Mechanism confirmed.
   * - R4
     - ff_hot, drains at G - 0.1 V, M4 at 25 nA with VSD of 0.112 V.
     - exp(-VSD/UT) gives 2.6 %, and PSP moves VSG by 0.89 mV for 2.4 %. Holding this term to
       0.5 % needs W/L near 34, where the cold corners reach 3.9 % to 4.7 %.
     - Mechanism confirmed.
   * - R5
     - ff_hot with the drains on vss, PSP's current terms at one point.
     - Drain junction current along the gate edge of 0.19 nA to 0.59 nA a device, gate current
       of 0.08 nA to 0.18 nA. It is the main term with the drains on vss.
     - Mechanism confirmed.
   * - R6
     - 386 equal sizes (finger widths 0.3 um to 10 um, 1, 2 or 4 gates in series), 12 refined
       families and 351 unequal sizes of M1 and M4 against M2 and M3.
     - Best 2.69 % (M1 and M4 of 20 x 10/1.0 um, M2 and M3 of 20 x 10/1.4 um), against the
       2.78 % first stated. Mismatch was not run on it. Best for the own row 2.59 %.
     - ``signoff/pending`` and ``doc/primitives.rst`` give 2.69 %.
   * - R7
     - Feed headroom vdd - V(b) at ss_cold, split by G.
     - 0.092 V at G = 0.25 V and 0.142 V at G = 0.20 V.
     - ``doc/primitives.rst`` asks for G near 0.20 V when cold. A check of its own waits for the
       stack check of ``sizing``.
   * - R8
     - The testbench netlists in ``build/`` held an older copy of the cell after the schematic
       changed, because their rule did not depend on the cells' schematics.
     - Sign-off was not affected, since it drops the deck's copy of the cell.
     - The Makefile rule now depends on the cells' schematics, and the tests drop the deck's copy
       of the cell as the sign-off does.

Review of the own layout checks
-------------------------------

The own checks (``gauge_quad.rules``), the group marks of the generators and the removed guard
ring fault went to a fresh review, given the requirements and the change only. It built the three
layouts, ran the check on them and on the fault's patched copy, drew 76 small layouts, and ran the
latch-up and metal cases through the kit's runner as well. Its scripts are scratch work and are not
kept. Each finding was then written as a case
in ``tests/cases/rules_cases.py`` with its test in ``tests/test_rules.py``, except where the state
says otherwise, and all of those tests pass on the commit that took in the review.

.. list-table:: Findings of the review of the own layout checks
   :header-rows: 1
   :widths: 16 34 8 42

   * - Finding
     - Failing case
     - Severity
     - State
   * - Two wide lines
     - Two Metal1 lines 0.5 um wide and 0.20 um apart passed M1.e, and likewise on Metal3, at
       M1.f widths and on TopMetal2. The wide line's own edge shielded the pair. The kit's deck
       passes them too.
     - high
     - closed. The space check is no longer shielded (``test_two_wide_lines_side_by_side``).
   * - nSD.block layer
     - N+ 50 um from its tie under the nSD drawing layer (7/0) passed, because the map gave
       nSD.block as 7/0. Activ under the real nSD.block (7/21) was counted as N+.
     - high
     - closed. The map and ``kit.NSD_BLOCK`` give 7/21
       (``test_only_the_block_layer_takes_activ_out_of_n_plus``).
   * - Run edge by edge
     - A line 0.21 um from a bus over 6.4 um, broken by landings into edges under 1 um, and a bus
       edge that steps every 0.8 um, passed M1.e. The kit's deck measures the same way.
     - medium
     - closed. The run is the length of each joined stretch under the limit
       (``test_run_adds_up_along_short_edges``).
   * - Ring open in Metal1
     - A ring closed in Activ with a 0.5 um gap in its Metal1 passed, although ``guard.is_closed``
       calls it open.
     - medium
     - closed (``test_ring_open_in_metal1_is_flagged``).
   * - Ring joined at a corner
     - A ring whose two sides meet at one point passed, because the merge joined them. The kit's
       deck flags the corner as Activ width and space.
     - medium
     - closed in ``rules`` and in ``guard.is_closed`` (``test_ring_meeting_at_a_corner_is_open``).
   * - Tie bar across a ring
     - A ring with a tie bar between the two rows of its group was flagged, because no single hole
       held the whole group.
     - medium
     - closed. The group must lie inside the ring's outline (``test_ring_with_a_tie_bar_across_passes``).
   * - Lost ring inside a larger ring
     - A group with no ring of its own passed inside a ptap ring 14 um away. No built layout has
       such a group, so the planted fault still fails.
     - medium
     - partly closed. A ring that also holds other Activ is no longer the group's own
       (``test_ring_shared_with_other_devices_is_not_the_groups_own``). A larger ring that holds
       this group alone still passes, because no distance to the ring is bounded. Open, and written
       down in the layout check notes.
   * - No checked layer
     - A layout with shapes only on layers outside the map reported 0 violations.
     - medium
     - closed. It is refused (``test_broken_input_raises[foreign_layers]``).
   * - Mark under another attribute or misspelt
     - A mark with a misspelt prefix, or under attribute 2, was ignored, and a mark ending in a
       superscript digit stopped the run with a traceback.
     - low
     - closed. All three are refused as garbled (``test_broken_input_raises``).
   * - Off-axis limit
     - N+ 19.997 um from a tie's corner was flagged as over 20 um.
     - low
     - closed. Parts near the limit are judged by their exact distance
       (``test_island_exactly_at_the_limit_off_axis``).
   * - Group split over cells
     - A group with instances in two parent cells is counted once for each cell.
     - low
     - open. The violation is still reported. Written down in the layout check notes.
   * - Ring with one contact
     - A closed ring with a single contact counts as contacted.
     - low
     - open. Written down in the layout check notes.
   * - Run time
     - LU.b took 14 s for 1000 violations, growing with the square of the count.
     - low
     - open. Written down in the layout check notes.

Findings of the review of the trim change
-----------------------------------------

The review of the trim change (T1 to T5) led to gate-offset trims. The multiplier ("Multiplier") is
the first built with them. The dynamic figures below come from
``signoff run signoff/multiplier.toml`` at commit 5da10e2 on the schematic at the five corners, and
the estimates from ``python -m gauge_quad.sizing multiplier`` at commit 1a151f7.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Finding
     - Fix
     - State
   * - T1, current trims raise the poles 1.2 to 1.65 times, not nine
     - The bound is restated with ``dc_mc`` as the matching row, and gate-offset trims are claimed
       for the multiplier only once the squarer study shows them there.
     - Run, and neither kind of trim holds the matching row. Attempts 2 and 3 of the squarer study
       ran ``dc_mc`` and ``thd`` at the five corners. With current trims on loops of 2400 um^2
       (attempt 2) the nonlinearity over mismatch reads 4.07 % at tt, 16.6 % at ss_cold and
       11.3 % at ff_hot, and THD 12 % to 17 %. With gate-offset trims on loops of 32 um^2 (attempt
       3) it reads 12.6 %, 23.9 % and 22.3 %, and THD 0.79 % to 9.1 %. Attempt 3's poles rose as
       the plan said, and its trimmed offset holds at tt on loops 75 times smaller than attempt 2's,
       but its nominal nonlinearity (5.2 % at tt, 13.2 % at ff_hot) already fails the row before any
       mismatch, so the gate-offset lever is not yet shown on the whole multiplier.
   * - T2, THD at ``ib`` = 160 nA with the other input at -200 nA
     - The IC margin is set from a THD run at 160 nA with the trims at the ends of their ranges,
       and the class-AB squarer is kept as the alternative.
     - Bench built, and the row is missed. ``thd_ib`` runs 160 nA and 240 nA with the other input
       at -200 nA, with the codes found and with every code at 0 and at 31, and the own row
       ``thd_ib_range`` reads 7.5 % to 11.1 % at 160 nA and 4.0 % to 13.1 % at 240 nA. A gate-offset
       code moves a squarer's gain by at most about 8 %, so squarer 3's M4 falls to 19 nA at
       ss_cold and 160 nA, not to the 0.25 nA of the current trims that the finding took. The worst
       case is 240 nA at ss_cold, where the feeds of node b leave saturation at 1.08 V. The
       distortion estimate of ``sizing`` gives 10.1 % to 13.1 % at 160 nA, 1.33 to 1.35 times the
       bench at ss_cold, and misses the 240 nA case because it holds no headroom at b. The class-AB
       alternative is attempt 1 of the squarer study.
   * - T3, no fixed pole ratio holds at both signs
     - The ratio rule is replaced by the two-path model at both inputs and both signs.
     - Model and bench built, and the rows are missed. ``sizing`` no longer prints a pole ratio. Its
       model puts each node's pole at the operating point of each of the four cases and gives
       0.261 MHz and 2.55 dB at tt with the other input at +200 nA and 0.095 MHz with no peaking at
       -200 nA, where ``ac_inputs`` reads 0.238 MHz and 2.26 dB, and 0.105 MHz with none
       (``test_two_path_model_against_ac``). As the finding says, the schematic peaks at one sign
       and is slowest at the other: 2.07 dB to 2.72 dB at +200 nA, 0.097 MHz to 0.124 MHz at
       -200 nA, over the five corners.
   * - S4 (case 4), AC into one input only
     - The project's ``ac`` rows drive each input with the other at +200 nA and at -200 nA.
     - Covered, and both rows are missed. ``ac_inputs`` runs the four cases at every corner and
       judges the worst: ``bandwidth_both_inputs`` reads 0.097 MHz to 0.124 MHz and
       ``peaking_both_inputs`` 2.07 dB to 2.72 dB. The static-squarer lever is withdrawn, and the
       cases into ``iy`` read as those into ``ix``.
   * - T4, a source-resistor trim carries the loop current
     - Only a gate offset, in a lead with no DC current, is allowed.
     - Covered on the schematic. Each squarer's trim is an rppd resistor in the gate lead of M1
       that carries the DAC current alone, and ``tests/test_multiplier_schematic.py`` reads the
       netlist to show that the sources of M1 to M4 hold only the loop devices, their feeds and
       their dummies.
   * - T5, the supply budget leaves nothing for 240 nA and the trims
     - ``sizing`` budgets the supply at 240 nA with the trims, and the 240 nA ``dc`` run holds the
       supply row.
     - Covered, and the row is missed. ``sizing`` gives 29.84 uA at ``ib`` = 240 nA with the DAC
       branches, and the own row ``supply_current_240na`` reads 29.8 uA to 30.9 uA on the
       schematic at the five corners, against 3 uA.
   * - S1 (case 1), nonlinearity over mismatch hidden by the offset trim
     - The project's ``dc_mc`` row with three trim codes held.
     - Row built and missed. ``nonlinearity_mc`` reads 4.54 % at tt, 13.3 % at ss_cold and
       17.0 % at ff_hot (mean + 3 sigma, 40 samples) on the schematic. The spread at tt agrees with
       the ``sizing`` draw within the factor of 2 that ``tests/test_multiplier_compare.py`` holds;
       the cold and hot corners add the nominal error of the sink of 4 IB near its knee.
   * - S5 (case 5), static part
     - IC/IB of at least 2.75, and dc at 160 nA and 240 nA with the other input at -200 nA.
     - Covered, and the nonlinearity row is missed. IC is 17/6 IB, 453 nA at 160 nA
       (``ic_at_160na`` in ``sizing``). ``nonlinearity_ib_range`` reads 0.44 % to 6.1 % and
       30.7 % at ss_cold and 240 nA.
   * - S5 (case 5), thd part
     - ``thd`` also at 160 nA and 240 nA with the other input at -200 nA.
     - Covered, and the row is missed. The own row ``thd_ib_range`` reads 3.96 % (fs_cold, 240 nA)
       to 13.1 % (ss_cold, 240 nA) over the five corners, with the codes found and at both ends.

Review of the squarer study's choice
------------------------------------

A fresh review of the choice of attempt 3 ("Squarer study") started from the locked rows, the
plan's sections on the squarer and its budgets, and the change: the study's decision, the attempt's
record and its generator. It worked from calculations on the ideal law taken from the generator,
small Python models (a 32 by 32 by 32 trim search with the benches' cost and a
200-sample mismatch draw, both with a code step of 2 % of I4 as an assumption), and four untrimmed
dc sweeps of the first drawing in ngspice at ss_cold (200 nA and 160 nA) and ff_hot (160 nA). No
trimmed or mismatch run and nothing at tt was simulated.

.. list-table::
   :header-rows: 1
   :widths: 22 48 12 18

   * - Case
     - Worked numbers
     - Verdict
     - Severity, and where it stands
   * - R1, the input diode at Ix = +200 nA
     - The diode carries Ia - Ix = 83 nA at 200 nA and 27 nA at ``ib`` = 160 nA, and cuts off only
       below 141 nA. At ss_cold MAX's cascode keeps 0.41 V to 0.49 V. At ff_hot and 160 nA its lower
       device keeps 85 mV, about 2.8 UT, which fits the record's +2 % copy error there.
     - holds, marginal at ff_hot
     - low
   * - R2, the pedestal against IC = 2 Ia
     - IC^2/(4 IB) = 2.0069 IB against the 2 IB of the mirror, -1.39 nA of systematic offset.
     - holds
     - low
   * - R3, one finger off in the IC ratio
     - An IC of squarer 3 apart from that of squarers 1 and 2 leaves (IC3 - IC1)(Ix + Iy)/(2 IB),
       2.8 % of the peak-to-peak output per 1 % of IC. One finger of Ia (35 or 33 for 34) gives 3.7 %
       to 5.3 % after the search, one finger of the static diode 5.2 % to 5.7 %. About 1.4 % of IC
       between the squarers uses the whole 4 % row.
     - breaks the margin
     - high, open: the nonlinearity rows of the drawn attempt
   * - R4, the trim range against the loop mismatch
     - One loop device has 0.39 mV at one sigma, the loop of four 0.78 mV, 4 sigma 3.1 mV or five
       codes, inside -9.9 mV to +9.3 mV.
     - holds
     - none
   * - R5, the trim range against all mismatch
     - The untrimmed offset sigma is 61.8 nA and a code moves the output about 8 nA, so 4 sigma needs
       about 18 codes a squarer against 15 or 16. The model saturated no code in 200 samples.
     - cannot tell
     - medium, open
   * - R6, what the trims leave
     - The one-finger splitter copies (1.8 % a node at one sigma) sit outside the loops, and the
       three codes are spent on the offset and the two feedthroughs. With ideal trims at 27 C the
       model gives 3.1 % +- 1.1 %, 6.5 % at mean + 3 sigma, against 4 %, in line with the 12.6 %
       of ``dc_mc`` at tt. Code steps alone leave about 7 nA of offset at 3 sigma.
     - breaks
     - high, open: ``nonlinearity_mc`` and the offset margin of the drawn attempt
   * - R7, "the misses are drift, not the bound"
     - The sizing of the drawn attempt misses rows before any drift: ``bandwidth_both_inputs``
       0.43 MHz to 0.65 MHz, peaking 2.7 dB to 3.8 dB, supply 5.79 uA, and the record finds the
       supply out of reach at any k with this input stage. Untrimmed at ff_hot and 160 nA the error
       is -44 nA at Ix = Iy = -200 nA.
     - breaks the claim
     - medium, the study's decision now says so
   * - R8, the planted 2:1 fault
     - The pedestal drops by IB, -201 nA untrimmed. The best codes of the search (0, 0, 7) leave
       -48 nA, -31 nA on each feedthrough and 58 % nonlinearity, because absorbing it needs every
       gain halved, about 37 codes. The fault fails the offset row at every corner, but so does the
       design without it.
     - holds, not yet a real test
     - medium, open: ``multiplier:faults``
   * - R9, loop collapse at ``ib`` = 160 nA
     - In the judged benches IC - u stays at 253 nA or more and I4 at 25 nA or more. At the unjudged
       point Ix = Iy = +200 nA squarer 3 runs I1 at 13 nA and I4 at 1.1 nA.
     - holds in the judged benches
     - low

The decision stands on its comparison with the other attempts, but two findings move it. The drawn
attempt misses the nonlinearity over mismatch at tt by construction (R6), because the splitter copies
outside the loops carry more mismatch than three gain codes can null, and its IC ratio leaves no
margin on the nonlinearity row (R3). Its next drawing needs larger or trimmed splitter copies, and
the supply row is out of reach with this input stage (R7), so the study's statement that no row is
given up is withdrawn.
