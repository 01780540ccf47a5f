Multiplier
==========

The multiplier computes Iout = 2 IB - (I4(1) + I4(2) - I4(3)) from three class-A squarers, each
holding I4 = (IC - u)^2/(4 IB) on an up-down PMOS quad, with u = Ix, Iy and Ix + Iy. It is attempt 3
of the squarer study in its first drawing ("Squarer study", section "Decision"): gate-offset trims,
loops at k = 1/4 of the plain class-A currents on small devices, the input pole common to both
paths, and the gain 1/k applied once to the difference current. The layout is not drawn yet, so
every row is judged on the schematic by ``signoff run signoff/multiplier.toml``, and every row is
still missed at some corner (``signoff/pending`` holds each with its figure).

The schematics ``xschem/multiplier.sch``, ``xschem/squarer.sch`` and the symbol
``xschem/squarer.sym`` are written by ``xschem/generator/multiplier.py``, which holds every size.
The sizing candidate is ``gauge_quad/candidates/multiplier.toml``.

The designs that the study did not choose left the tree; each is in git history where it ran and
was judged. The class-A baseline with gate-offset trims on loops at IB (loops of 432 um^2, supply
26 uA) was added at commit 35212d2 and judged with every bench at commit 5da10e2, and this page
described it up to commit 2731022. Attempt 1 (class-AB) ran at commit 1f54142, attempt 2 (current
trims) at f6a1b39, and the second drawing of attempt 3 at 3d66641. Their figures stay in the study's
table and records ("Squarer study", section "Every row").

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 60

   * - Pin
     - Kind
     - Normal operation
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V (1.08 V to 1.32 V) and 0 V, also the substrate
   * - ``ib``
     - bias input
     - 200 nA drawn into the pin, which sits on 24 stacked NMOS diodes of 1/20 um under 0.5/20 um
       (about 0.20 V at ff_hot)
   * - ``ix``, ``iy``
     - signal inputs
     - -200 nA to +200 nA, positive into the pin
   * - ``iout``
     - signal output
     - Ix*Iy/(2 IB), positive out of the pin into a load held at vdd/2
   * - ``tK_0`` to ``tK_4``
     - digital inputs
     - trim code of squarer K (1 on Ix, 2 on Iy, 3 on Ix + Iy), bit b of weight 2^b, at vdd or vss;
       offset binary, 16 is no trim

Circuit
-------

Every NMOS copy of IB is drawn as the output side of the stacked ``ib`` diodes. Each input enters
its own PMOS diode (MX, MY, four fingers of 4/2 um), which an NMOS copy biases with
Ia = 17/12 IB, so the diode carries Ia - Ix. One-finger copies of it feed nodes a and b of the
squarers directly, so no diode of u + IC sits inside a squarer and the input pole is common to both
paths. Squarer 3 takes one copy of each input and so sees IC = 2 Ia = 17/6 IB. Squarers 1 and 2 take
the other half of IC from a static PMOS diode (MA) at 2 k Ia.

Each squarer (``squarer``) works on k (IC - u): I1 = I2 = k (IC - u), I3 = 4 k IB = 200 nA and
I4 = k (IC - u)^2/(4 IB). The loop devices are four fingers of 8/1 um (32 um^2 of gate), each in
its own well, with a dummy on each of a, b and c. MB1 adds 4 k IB into b as a copy of a shared PMOS
bias (10/10 um fingers). The sink under d3 is a self-cascoded copy (10/10 um over three feet of
0.75/10 um, four wide) of one shared reference, and MN closes the loop through MP and MF, which
copy I4 at 1:1 with MO on 2/1 um fingers. The MIM capacitor CC on d3 is 12 um x 12 um.

The gate of M1 is fed from G through RT (rppd, about 600 kohm), and a DAC drives (code - 16) units
of IB/192 through RT and nothing else, about 0.62 mV a code. A gate offset moves I4 as a threshold
error of M1 does, at every temperature, and no trim element sits in a loop device's source
(finding T4). Binary PMOS units are steered into the gate lead or back into G by PMOS switches, and
a cascoded NMOS copy sinks the fixed 16 units, so each squarer returns a steady 15 units into G
whatever its code. G is set on RG (rppd) by one PMOS bias finger and those units, 0.22 V at tt in
the sizing candidate.

Squarers 1 and 2 source k I4 into node d. Squarer 3's output turns through an NMOS mirror (MTC/MT
into MTOC/MTO) and leaves d as a sink, so the stacked diode at d carries k (2 IB - Ix Iy/(2 IB)).
Its cascoded copy takes four times that off ``iout``, and ``mirror12`` sources the pedestal 2 IB
from a cascoded NMOS copy of IB. The three shared bias nodes (the sink reference, the PMOS bias and
the static diode) each carry a MIM capacitor of about 5 pF, because the drains on d3 and b pull them
with the signal otherwise.

Benches
-------

Every bench feeds ``ib`` from its own ideal source, so the supply current counts the cell alone.
Ix and Iy come from ideal current sources, and ``iout`` is held at vdd/2.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Bench
     - Measures
   * - ``dc``
     - Ix and Iy over -200 nA to +200 nA in 20 nA steps with the codes found by the trim search.
       ``supply_current_ua`` is the greatest of -i(vdd), positive (finding O2).
       ``nonlinearity_pct`` is the greatest \|Iout - Ix*Iy/(2 IB)\| over the peak-to-peak Iout,
       with IB read on the bench's own ``ib`` source. The codes, whether one is saturated, and the
       untrimmed figure are printed beside them.
   * - ``dc_mc``
     - the same on each of 40 mismatch samples, codes held
   * - ``offset``
     - Iout at Ix = Iy = 0 after the trim search, and the untrimmed figure
   * - ``dc_ib``
     - at a given ``ib`` (160 nA and 240 nA), the nonlinearity on the lines Ix = -200 nA and
       Iy = -200 nA against that ib's product, and the supply over the whole grid with the codes
       found and with every code at 0 and at 31
   * - ``ac``
     - the specification's case, AC into ``ix`` with Iy = 200 nA and Ix = 0, codes found, 50 fF on
       each input. ``bandwidth_mhz`` is the first point 3 dB below the response at 1 kHz,
       interpolated on a log scale from 40 points a decade up to 1 GHz. ``peaking_db`` is the
       greatest rise above the response at 1 kHz.
   * - ``ac_inputs``
     - the same in four cases, AC into ``ix`` with Iy at +200 nA and -200 nA, then into ``iy`` with
       Ix likewise. Each case is printed, and the worst bandwidth and the worst peaking are judged.
   * - ``thd``
     - 200 nA at 50 kHz into one input with the other at 200 nA DC, then with the inputs exchanged,
       codes found, 50 fF on each input. Eight periods are run, and harmonics 1 to 9 are taken over
       the last two on a 50 ns grid. ``thd_pct`` is the worse of the two cases, with harmonics 2 to 9
       against the fundamental.
   * - ``thd_ib``
     - the same at a given ``ib`` with the other input at -200 nA, with the codes found and with
       every code at 0 and at 31, six cases in all
   * - ``noise``
     - the output noise current at 10 kHz at Ix = Iy = 0 and at Ix = Iy = 200 nA, codes at 16.
       ``.noise`` reads exactly zero on a node held by a source (finding O1), so the load current is
       sensed through a current-controlled voltage source of 1 ohm. The greater of the two points is
       judged.

The trim search runs inside each deck. It reads the corner's temperature and supply from a first
operating point, sets 27 C and 1.2 V, and measures the offset at (0, 0) and the slopes of Iout in Ix
and in Iy at codes 16 and with each code moved by 8. It solves the 3 x 3 system, rounds and clamps
the codes, takes one more step, tries each code one step either side, and keeps the best. Then it
restores the corner and runs the sweep with the codes held. A singular system or a figure that is
not finite prints the judged figures of the static benches as 1e6, so their rows fail, and leaves
the figures of ``ac``, ``ac_inputs``, ``thd`` and ``thd_ib`` unprinted, which fails them too
because a minimum row would pass a large number. Each measurement is one nested dc sweep of 3 x 3
points, whose first point alone starts from scratch, so the search costs 12 such sweeps. In a
scratch timing of one ``offset`` sample at tt on one core the deck took 5.3 s, against 9.0 s with
the two sweeps a measurement that the search used up to commit 2731022; the codes and figures of
that sample and of the comparisons below came out the same to every printed digit.
It is held once in ``xschem/tb/trim_search.ctl``, and xschem writes it into each deck when it
netlists the bench, as it does the case loops of ``response.ctl`` and ``harmonics.ctl``. The noise
bench runs without the search, because the codes move the currents by a few percent and the
corners carry no mismatch.

Figures
-------

The simulated figures come from ``signoff run signoff/study/fast_gate.toml -j 2`` on commit
f9c133c, the sign-off run of this schematic when it was attempt 3 of the study, at all five
corners with 40 mismatch samples at tt, ss_cold and ff_hot for ``offset`` and ``dc_mc``. Its
values are kept in ``doc/study/fast_gate.csv``. Two scratch runs of ``signoff run
signoff/multiplier.toml`` on the work tree of the commit that brought this schematic to the main
path gave every value of that file again, at all five corners and to every printed digit: one with
the trim search as it stood at commit 2731022, and one with the nested sweeps described above. The estimates come
from ``python -m gauge_quad.sizing`` on the candidate as drawn ("Squarer study, attempt 3
(fast_gate): gate-offset trims with fast, scaled loops", section "Sizing against the runs").
Offsets and the nonlinearity over mismatch are mean +- 3 sigma of 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 12 12 12 12 10

   * - Row
     - Estimate
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Limit
   * - supply (uA)
     - 5.79 at Ix = Iy = -200 nA
     - 5.79
     - 5.70
     - 5.89
     - 5.83
     - 5.77
     - 3
   * - supply at ``ib`` = 240 nA (uA, own row)
     - 6.54
     - 7.44
     - 7.61
     - 7.30
     - 7.33
     - 7.71
     - 3
   * - nonlinearity (%)
     - not estimated
     - 5.24
     - 8.11
     - 13.2
     - 7.60
     - 2.97
     - 4
   * - nonlinearity over mismatch (%, own row)
     - 10.4, 15.2, 9.4 at tt, ss_cold, ff_hot
     - 12.6
     - 23.9
     - 22.3
     - not run
     - not run
     - 4
   * - nonlinearity at 160 nA and 240 nA (%, own row)
     - not estimated
     - 6.13
     - 19.4
     - 17.1
     - 9.41
     - 6.93
     - 4
   * - output offset (nA)
     - 215 untrimmed, drift not estimated
     - -6.83 to +5.80
     - +1.09 to +27.1
     - -19.0 to -0.10
     - not run
     - not run
     - 8
   * - THD at 50 kHz (%)
     - 0.49, 0.37, 0.75
     - 6.04
     - 0.79
     - 8.05
     - 9.07
     - 1.03
     - 3
   * - THD at 160 nA and 240 nA (%, own row)
     - 0.88, 0.68, 1.08
     - 3.37
     - 4.48
     - 12.0
     - 7.80
     - 2.83
     - 3
   * - bandwidth, Ix = 0 (MHz)
     - 1.82, 2.27, 1.51
     - 1.46
     - 0.346
     - 0.0082
     - 0.0219
     - 0.405
     - 1 (min)
   * - peaking, Ix = 0 (dB)
     - 3.34, 2.66, 3.84
     - 0.083
     - 0.0003
     - 1.44
     - 2.64
     - 0
     - 2
   * - bandwidth of both inputs (MHz, own row, driven input at 0)
     - 0.515, 0.647, 0.426
     - 0.586
     - 0.346
     - 0.0082
     - 0.0219
     - 0.405
     - 1 (min)
   * - peaking of both inputs (dB, own row, driven input at 0)
     - 3.34, 2.66, 3.84
     - 0.434
     - 0.359
     - 2.95
     - 2.64
     - 0.332
     - 2
   * - output noise at 10 kHz (pA/rtHz)
     - 7.25 (ss_cold)
     - 8.30
     - 8.59
     - 7.34
     - 7.82
     - 8.84
     - 1 (stretch)

At tt the multiplier meets the trimmed offset, and bandwidth and peaking with Ix at 0. With Ix
at +200 nA and Iy at +200 nA the bandwidth fails at every corner, tt included, and the peaking fails
at tt and at the cold corners. It misses supply at every corner: the splitter diodes, the pedestal
mirror, the static diode, the biases and the trim DACs take 2.3 uA at 240 nA before any squarer. The
untrimmed offset on the nominal models drifts from -7.8 nA at tt to +13.6 nA at ss_cold and -27 nA
at ff_hot, because copies at unequal drain voltages drift apart with temperature, and codes found at
27 C cannot follow. At the hot corners the sink under d3 leaves saturation and couples d3 into its
shared reference, which puts a dip in the response (8 kHz to 22 kHz) and raises THD. The record of
the attempt gives every cause that was found, and the review of the study's choice adds two (design
review, "Review of the squarer study's choice", R6 and R7): the one-finger splitter copies sit
outside the three codes, and the sizing of the drawn candidate already misses supply and the
bandwidth of both inputs before any drift.

Estimates against simulation
----------------------------

``tests/test_multiplier_compare.py`` holds each kind of estimate of ``gauge_quad.sizing`` for
this candidate against one simulation of the schematic at tt, within a factor of 1.5 (0.7 to 1.4
for the two-path bandwidth, 2 for a sigma from twelve seeds). A scratch run of the same
comparisons on the work tree of this page's commit gave:

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Estimate
     - Sizing
     - Simulation at tt
     - Bound
   * - supply at the worst input, against the dc sweep
     - 5.79 uA
     - 5.79 uA
     - 0.67 to 1.5
   * - sigma of the untrimmed offset, against 12 mismatch seeds of ``offset``
     - 56.1 nA
     - 61.8 nA
     - 0.5 to 2
   * - sigma of the offset's move from 27 C to -40 C with the codes held, same seeds
     - 3.08 nA
     - 5.12 nA (mean +10.1 nA, not estimated)
     - 0.5 to 2
   * - sigma of the nonlinearity over mismatch, against 12 seeds of ``dc_mc``
     - 2.23 %
     - 2.84 %
     - 0.5 to 2
   * - bandwidth and peaking, AC into ``ix`` at Iy = +200 nA (the ``ac`` bench's case)
     - 1.82 MHz, 3.34 dB
     - 1.46 MHz, 0.08 dB
     - 0.7 to 1.4, 1 dB: peaking missed
   * - bandwidth and peaking, AC into ``ix`` at Iy = -200 nA
     - 0.515 MHz, 0.00 dB
     - 0.586 MHz, 0.43 dB
     - 0.7 to 1.4, 1 dB
   * - output noise at 10 kHz at zero input and at Ix = Iy = 200 nA
     - 6.81 and 3.11 pA/rtHz
     - 8.30 and 4.61 pA/rtHz
     - 0.67 to 1.5

The peaking of the model at Iy = +200 nA is the one miss, and it stays in the test file as a listed
miss (a strict xfail). The model gives 3.3 dB where the run shows 0.08 dB, so the peaking that the
review of the study's choice read from the sizing (R7) is not seen in the schematic at tt with Ix at
0; with Ix at +100 nA to +200 nA the peaking row fails at tt. At the hot corners the runs peak by
1.4 dB to 2.95 dB for another cause, the dip of the sink. The noise at full input sits near the
lower end of its bound (0.67). The codes found on the twelve seeds run from 7 to 25.
