Squarer study, attempt 3 (fast_gate): gate-offset trims with fast, scaled loops
===============================================================================

This attempt is the class-A multiplier with a gate-offset trim in each squarer, rebuilt around the
levers of the bound: the loops run at k = 1/4 of the baseline's currents on devices 14 times smaller,
the gain 1/k is applied once to the difference current, and the static feeds of the baseline are
gone. It was drawn twice. The first drawing missed every row at its worst corner, and its offset and
nonlinearity at the corners came from systematic drift. The second drawing takes its pedestal from a
replica squarer at zero input and keeps its copies saturated at ff_hot. That removes the drift at zero
input and brings THD under its row, but its larger mismatch leaves the offset further out than in the
first drawing, and it still misses supply, bandwidth, noise and every nonlinearity row at ss_cold.
Because the offset row must stay in reach, the first drawing (commit f9c133c) is the one in the tree
and the one ``signoff/multiplier.toml`` judges, now as ``xschem/multiplier.sch``. The second is kept
in git history at commit 3d66641, and its figures stay in this record and in the study's table. The record stands for the attempt in
any row's out_of_reach list.

First drawing (commit f9c133c)
------------------------------

At commit f9c133c the schematic is ``xschem/study/fast_gate/multiplier.sch`` with its squarer
``fg_square``, both written by ``xschem/generator/study_fast_gate.py``, and the candidate is
``gauge_quad/candidates/study_fast_gate.toml``. The same circuit is now ``xschem/multiplier.sch``
with its squarer ``squarer``, written by ``xschem/generator/multiplier.py``, and the candidate is
``gauge_quad/candidates/multiplier.toml``; the netlists of the two differ only in comments and in
the squarer's name.

- Each input enters its own PMOS diode (4 fingers of 4/2 um), biased by an NMOS copy of
  Ia = 17/12 IB, so the diode carries Ia - Ix. One-finger copies of it feed nodes a and b of the
  squarers directly, so no PMOS diode of u + IC sits inside a squarer. Squarer 3 takes one copy of
  each input and so sees IC = 2 Ia. Squarers 1 and 2 take the other half of IC from a static diode.
- Every squarer works on k (IC - u): I1 = I2 = k (IC - u), I3 = 4 k IB = 200 nA and I4 = k (IC - u)^2/(4 IB).
  The loop devices are four fingers of 8/1 um (W*L = 32 um^2 against 432 um^2 in the baseline),
  each in its own well. MP, MF and MO copy I4 at 1:1:1 on 2/1 um fingers.
- The sink under d3 is a self-cascoded copy (10/10 um over three feet of 0.75/10 um) of one shared
  reference. MB1, the 4 k IB into b, is a copy of a shared PMOS bias on 10/10 um fingers.
- The gate of M1 is fed from G through RT (rppd, about 600 kohm), and the DAC drives (code - 16)
  units of IB/192 through it, 0.62 mV a code.
- Squarers 1 and 2 source k I4 into node d. Squarer 3's output turns through an NMOS mirror and
  leaves d as a sink, so the stacked diode at d carries k (2 IB - Ix Iy/(2 IB)). A cascoded copy of
  four times that is taken off ``iout``, and ``mirror12`` sources the pedestal 2 IB from a cascoded
  NMOS copy of IB, as in the baseline.
- The shared bias nodes (the sink reference, the PMOS bias and the static IC diode) each carry a MIM
  capacitor of about 5 pF.

These changes were made while drawing, from scratch runs of single benches and operating points at
tt, ss_cold and ff_hot:

- Squarer 3 first sank its output with a second NMOS on d3. Its drain sat 0.3 V to 0.5 V below MN's,
  and the NMOS output conductance of this kit made that a gain error of 12 % to 27 %. It was replaced
  by the turning mirror.
- A diode under MN, meant to lift d3 above the sink's knee at ff_hot, left M3 with 55 mV at tt and
  Ix = Iy = -200 nA. It was removed.
- The turning mirror and the output mirror were first drawn with narrow upper devices. At ff_hot
  their lower devices then worked at 20 mV to 45 mV of drain voltage, and the turning mirror gave
  up to 19 % more than its input. Both were redrawn with long, narrow lower devices.
- The ib diode was first 48 fingers of 2/20 um, which left the ``ib`` pin at 0.12 V at ff_hot and
  the copies of IB off by several percent there. It became 24 fingers of 1/20 um (0.20 V at ff_hot).
- THD at 50 kHz was 10.1 % at tt and 4.5 % at 5 kHz, where the static transfer gives 0.46 %. The
  drains on d3 and b pulled the shared bias nodes through the gate capacitance of the sinks and
  feeds. Ideal 1 nF capacitors on these nodes gave 0.59 % at 5 kHz and 4.6 % at 50 kHz. The drawn
  5 pF gave 6.0 %.
- With a trim step of 1 % a code, two of four mismatch samples at tt saturated a code, so RT was
  doubled. Six samples then kept every code inside 7 to 20.

Its run held the trimmed offset at tt (-6.8 nA to +5.8 nA over 40 samples), but the untrimmed offset
on the nominal models moved from -7.8 nA at tt to +13.6 nA at ss_cold and -27 nA at ff_hot, which the
codes found at 27 C cannot follow. The bandwidth at ff_hot collapsed to 8 kHz, a dip between 5 kHz
and 50 kHz where the sinks' upper devices left saturation and their gate capacitance coupled d3 into
the shared reference.

Second drawing (commit 3d66641)
-------------------------------

We took the first drawing apart on the nominal models with every code at 16, with 0 V sources in
series with the copies and their references. Each figure below is a copy's current against its
reference at zero input unless it says otherwise. The first two rows and the offset are of the first
drawing as it stood, the others were taken with the bias copies already redrawn as below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term of the first drawing
     - tt
     - ss_cold
     - ff_hot
   * - copies of Ia (MAX, MAY, MST) against 17/12 and 17/24 of IB
     - +0.24 %
     - +0.06 %
     - +1.98 %
   * - copy of IB into the pedestal mirror (MPE)
     - +0.17 %
     - -0.02 %
     - +1.61 %
   * - splitter copies into a, against a quarter of their diode
     - +1.38 %
     - +0.60 %
     - +1.61 %
   * - splitter copies into b, against a quarter of their diode
     - +0.80 %
     - -1.72 %
     - +1.39 %
   * - MB1 less the sink (nA)
     - -0.07
     - -1.80
     - +2.60
   * - sink against its reference
     - -0.22 %
     - -0.07 %
     - -1.46 %
   * - untrimmed offset at zero input (nA)
     - -9.05
     - +10.3
     - -24.8

A common error of every squarer at zero input moves the output by that error times I4(0) = 401 nA,
so the splitter copies account for about +13 nA at ss_cold against tt, most of it in the copies into
b. These have 0.18 V of drain voltage there (0.15 V at Ix = Iy = -200 nA), where a PMOS copy of this
kit has left its flat region. These
changes were drawn:

- **The pedestal comes from a replica.** ``fg_replica`` (at commit 3d66641) is ``fg_square`` at half scale and at zero
  input, without a trim: two loop fingers a device, one copy of the static diode into each of a and
  b, four fingers of MB1, two of the sink, one of MP, MF and MO, and MN of 0.5/16 um, so that it
  works at the squarers' current densities and node voltages. Its k I4(0)/2 is turned at 1:4 by
  MQ/MQO into the input of ``mirror12``, which sources twice that into ``iout``. Every drift that the
  squarers share at zero input then moves the pedestal too, and the pedestal no longer depends on
  the 17:6 ratio of IC. ``mirror12`` stays, so a 1:1 fault in it still takes half the pedestal.
- **The bias copies stay saturated at ff_hot.** The lower devices of the ib diode and of every
  copy of IB are 0.3/40 um in place of 1/20 um. Node nb rose from 0.086 V to 0.148 V at ff_hot, and
  the copies of Ia and of IB hold within 0.14 % at all three corners. The ``ib`` pin reads 0.27 V at
  ff_hot and 0.63 V at ss_cold.
- **The output mirror matches the turning mirror.** The lower devices of the output mirror are
  0.3/12 um, which keeps xd above 0.2 V at ff_hot and brings node d within 25 mV of n3 at
  Ix = Iy = -200 nA at all three corners (0.458 V and 0.468 V at tt, 0.650 V and 0.672 V at ss_cold,
  0.274 V and 0.269 V at ff_hot). MO of every squarer then works on nearly the same drain voltage.
  A narrower turning mirror (0.15/6 um) was tried as well. Squarer 3's MO then ran 1.7 % below MF at
  ss_cold and Ix = Iy = -200 nA, and the output error there was -26 nA against -15 nA with 0.5/3 um,
  so the turning mirror kept its 0.5/3 um.
- **The sinks are small.** The sink under d3 and its reference are 2/2 um over three feet of
  0.15/2 um, the same W/L as before on a twenty-fifth of the area. At ff_hot the upper device still
  leaves saturation where d3 is low, but its gate now couples little of d3 into the shared reference.
  In scratch runs at ff_hot a 5/5 um sink gave 6.5 % of THD and a 2/2 um sink over the old feet gave
  3.4 %.
- **The trim step is wider.** The small sinks and the replica, whose mismatch no code corrects, widen
  the spread of the codes. A sign-off run of commit 22972b1, with RT at 600 kohm, was stopped after
  its offset bench at tt had saturated a code on 4 of 40 samples (trimmed offsets of 98 nA and
  -69 nA on two of them). RT is now about 830 kohm, 0.86 mV a code. On 12 scratch samples at tt the
  codes then ran from 5 to 29, and 2 of the 12 still saturated a code.

The nominal untrimmed offset is now -0.93 nA at tt, -2.86 nA at ss_cold and +4.00 nA at ff_hot, and
the supply 6.21 uA at tt. These were tried and not drawn:

- A G made as vdd less two source-gate voltages of a replica of the loop devices less a drop on
  rppd, so that b sits 0.25 V below vdd at every corner. The error at Ix = Iy = -200 nA at ss_cold
  moved only from -24 nA to -23 nA, and the offset drift came back (-11 nA at ss_cold and +10 nA at
  ff_hot, estimated for a trim at tt).
- A longer MN (0.3/16 um and 0.3/24 um) to lift d3 above the sink's knee. M3 left saturation at
  ff_hot, where the error at Ix = Iy = -200 nA reached -143 nA.
- A plain sink of 0.5/20 um or 1/20 um in place of the self-cascode. The error at Ix = Iy = -200 nA
  grew from -8 nA to -16 nA at tt. An NMOS of this kit at 0.5/20 um still changes 6 % between 0.3 V
  and 0.6 V of drain voltage.
- Splitter copies of 4/4 um or 8/2 um. The copies into b moved by less than 0.6 % at ss_cold.
- A replica drawn at half the W/L on devices of twice the length, to cut its mismatch. The changed
  lengths moved its currents (untrimmed offset -127 nA at tt, -386 nA at ss_cold, +476 nA at
  ff_hot), so the replica must use the squarers' own lengths.
- A replica at the squarers' full scale. Its drift was as small (-1.2 nA, -3.1 nA and +2.8 nA
  untrimmed), but the supply rose to 6.61 uA and 2 of 12 scratch samples at tt still saturated a
  code.
- The sinks back at 10/10 um with the replica. 2 of 12 scratch samples at tt saturated a code, and
  THD at ff_hot read 12.4 % in an earlier scratch run of that form, so the small sinks were kept.

Sizing against the runs
-----------------------

``python -m gauge_quad.sizing study_fast_gate`` (now ``multiplier``) was run before the first drawing, first at k = 1/8
(supply 3.93 uA at 240 nA, peaking 12.8 dB, THD 6.1 %) and then at k = 1/4 (5.88 uA, 1.01 MHz,
5.1 dB, 0.59 %), which was drawn. For the second drawing it was run on the first drawing's candidate
once the replica had been tried in scratch runs, and again on the candidate updated to what is drawn.
The table gives both candidates as drawn beside the two sign-off runs. Offsets and the nonlinearity
over mismatch are mean + 3 sigma of 40 samples, the offset as its lower and upper bound. Estimates
given as three figures are for tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 7 7 7 7 7 7 6

   * - Row
     - Estimate, first
     - Estimate, second
     - tt, first
     - tt, second
     - ss_cold, first
     - ss_cold, second
     - ff_hot, first
     - ff_hot, second
     - Limit
   * - supply (uA)
     - 5.79 at Ix = Iy = -200 nA, 3.92 at zero input
     - 6.19 at Ix = Iy = -200 nA, 4.31 at zero input
     - 5.79
     - 6.21
     - 5.70
     - 6.07
     - 5.89
     - 6.27
     - 3
   * - supply_current_240na (uA)
     - 6.54
     - 7.01
     - 7.44
     - 8.29
     - 7.61
     - 8.64
     - 7.30
     - 7.90
     - 3
   * - nonlinearity (%)
     - not estimated
     - not estimated
     - 5.24
     - 3.73
     - 8.11
     - 9.87
     - 13.2
     - 6.62
     - 4
   * - nonlinearity_mc (%)
     - 10.4, 15.2, 9.4
     - 23.3, 30.8, 20.5
     - 12.6
     - 33.5
     - 23.9
     - 53.4
     - 22.3
     - 36.1
     - 4
   * - nonlinearity_ib_range (%)
     - not estimated
     - not estimated
     - 6.13
     - 4.39
     - 19.4
     - 11.3
     - 17.1
     - 4.12
     - 4
   * - output_offset (nA)
     - 215 untrimmed, drift not estimated
     - 581 untrimmed, mean +2.2
     - -6.83 to 5.80
     - -29.3 to 25.5
     - +1.09 to +27.1
     - -41.7 to 32.6
     - -19.0 to -0.0979
     - -33.1 to 49.2
     - 8
   * - thd (%)
     - 0.49, 0.37, 0.75
     - 0.59, 0.46, 0.91
     - 6.04
     - 1.19
     - 0.785
     - 1.29
     - 8.05
     - 1.89
     - 3
   * - thd_ib_range (%)
     - 0.88, 0.68, 1.08
     - 0.86, 0.66, 1.05
     - 3.37
     - 2.73
     - 4.48
     - 4.93
     - 12.0
     - 4.45
     - 3
   * - bandwidth (MHz)
     - 1.82, 2.27, 1.51
     - 1.74, 2.17, 1.46
     - 1.46
     - 0.328
     - 0.346
     - 0.321
     - 0.0082
     - 0.333
     - 1 (min)
   * - peaking (dB)
     - 3.34, 2.66, 3.84
     - 2.89, 2.18, 3.42
     - 0.0826
     - 0.140
     - 0.0003
     - 0.204
     - 1.44
     - 0.0981
     - 2
   * - bandwidth_both_inputs (MHz)
     - 0.515, 0.647, 0.426
     - 0.503, 0.632, 0.417
     - 0.586
     - 0.328
     - 0.346
     - 0.321
     - 0.0082
     - 0.333
     - 1 (min)
   * - peaking_both_inputs (dB)
     - 3.34, 2.66, 3.84
     - 2.89, 2.18, 3.42
     - 0.434
     - 0.140
     - 0.359
     - 0.204
     - 2.95
     - 0.0981
     - 2
   * - output_noise (pA/rtHz)
     - 7.25 (ss_cold)
     - 8.71 (ss_cold)
     - 8.30
     - 9.20
     - 8.59
     - 9.74
     - 7.34
     - 8.18
     - 1 (stretch)

The other corners of the second run are in ``doc/study/fast_gate_second.csv``: sf_hot and fs_cold
pass THD (1.32 % and 1.19 %) and fail bandwidth (0.290 MHz and 0.376 MHz), and fs_cold reads 4.15 %
of nonlinearity. The first run's figures at those corners are in ``doc/study/fast_gate.csv``.

Rows missed, and why
--------------------

Neither drawing is better on every row. The second drawing removes the drift at zero input, the
ff_hot dip and the THD misses, and brings the nominal nonlinearity at tt and ff_hot down. It is worse
on the offset and the nonlinearity over mismatch, on the bandwidth at tt and on supply. On the offset
row, which the planted fault needs, the first drawing remains the better one (-19 nA to +27 nA at
its worst corner against -42 nA to +49 nA).

- **Offset.** On the nominal models the second drawing's untrimmed offset is -0.9 nA at tt, -2.9 nA
  at ss_cold and +4.0 nA at ff_hot, so the systematic drift is gone. Over mismatch it misses for two
  reasons. First, 2 of 40 samples saturate a code at each corner, and the worse of each pair reads
  -52 nA at tt, -62 nA at ss_cold and +84 nA at ff_hot of trimmed offset, which alone set the
  3 sigma figure. Without them the trimmed offset is
  -0.1 nA +- 2.8 nA at tt, -3.1 nA +- 8.3 nA at ss_cold and +6.6 nA +- 4.9 nA at ff_hot. Second,
  that spread at the corners means the mismatch now drifts with temperature in a way that a gate
  offset on M1 does not follow. The small sinks (2/2 um), the narrow bias copies (0.3/40 um) and the
  untrimmed replica all added mismatch in NMOS devices. Which of them carries the drift was not
  separated.
- **Nonlinearity.** At ss_cold the copies into b and MB1 have 0.15 V to 0.18 V of drain voltage at
  high currents, and the error at Ix = Iy = -200 nA (-15 nA on the nominal models) sets the 9.9 %.
  No change tried that keeps b where it is gave more than a few nanoamperes back. Over mismatch the
  saturated codes and the wider spread set 33 % to 53 % (28 %, 51 % and 22 % without the saturated
  samples).
- **Supply.** The replica adds 0.39 uA, so the drawing reads 6.07 uA to 6.27 uA against 5.70 uA to
  5.89 uA. The splitter diodes, the pedestal mirror, the static IC diode, the biases and the trim
  DACs take 2.3 uA at 240 nA before any squarer, so the row stays out of reach at any k.
- **Bandwidth.** The ff_hot dip is gone (0.333 MHz against 8 kHz), but at tt the response from Ix
  with Iy at +200 nA now ends at 0.328 MHz against 1.46 MHz, and every corner reads 0.29 MHz to
  0.38 MHz. In scratch runs the 10/10 um sinks gave 1.08 MHz at tt in that case and the 2/2 um and
  5/5 um sinks 0.33 MHz. The cause was not found.
- **THD at 160 nA and 240 nA.** With the codes at the ends of their wider range the thd_ib row reads
  2.73 % at tt and 4.45 % to 4.93 % at ss_cold and ff_hot.
- **Noise.** The replica's output reaches ``iout`` through a gain of 8, which adds to the white noise
  of the gain 1/k (8.2 pA/rtHz to 9.8 pA/rtHz).

What the sizing cannot express: the coupling of shared bias nodes through the gates of the sinks (its
THD reads 0.46 % to 0.91 %), the self-cascoded sink below its knee (its stack entry extrapolates the
table to a negative d3 at ff_hot), the drift of copies with their drain voltages over temperature,
and NMOS devices longer than its table's 10 um, which it takes at their W/L. Its mismatch terms for
the small sinks and narrow bias copies read larger than the runs (581 nA of untrimmed offset at
3 sigma against -130 nA to +211 nA in the scratch samples), and it places no trim on the replica.

Runs
----

- First drawing: ``signoff run signoff/study/fast_gate.toml -j 2`` on commit f9c133c, schematic
  netlist ``build/netlist/study/fast_gate/multiplier.spice``, all five corners, 40 mismatch samples at
  tt, ss_cold and ff_hot for ``offset`` and ``dc_mc``.
- Second drawing: ``signoff run signoff/study/fast_gate.toml -j 4`` on commit 3d66641, the same
  netlist path and samples. Its figures are copied in ``doc/study/fast_gate_second.csv``. A run on commit
  22972b1 was stopped during its offset bench and gave no figures.
- The scratch runs named above used the decks of ``tests/multiplier_runs.py`` (offset, dc, thd and
  ac_inputs at tt, ss_cold and ff_hot on the nominal models, and the offset bench on 6 to 12 seeds
  at tt) and operating points of the netlist with its copies probed. They are not kept.
