Squarer study
=============

The squarer decides every row of the multiplier at once, so we settled it by building three whole
multipliers beside the class-A baseline and running each through the same benches and rows. Each
attempt was sized with ``gauge_quad.sizing`` before it was drawn, drawn in xschem from real devices
of the kit only, and run with ``signoff run signoff/study/NAME.toml`` on its schematic at all five
corners, with the output offset and the nonlinearity over mismatch on 40 samples at tt, ss_cold and
ff_hot. Every configuration of the study held the benches and own rows of
``signoff/multiplier.toml`` and left out the 2:1 fault.

The chosen attempt is now the multiplier of the main path ("Multiplier"). The baseline and the
attempts that were not chosen left the tree with their generators, schematics, candidates and
configurations. The table names where each ran; git history holds each file at that commit.

.. list-table::
   :header-rows: 1
   :widths: 8 30 22 20 20

   * - Attempt
     - Squarer
     - Schematic, written by (at the run's commit)
     - Run (commit)
     - Record
   * - 1
     - class-AB of the source paper, inputs attenuated by 1/6, loops at IB/2, gain of 40 once at
       the difference, current trims
     - ``xschem/study/class_ab``, ``study_class_ab.py``
     - 1f54142
     - "Squarer study, attempt 1: class-AB squarer with attenuated inputs"
   * - 2
     - class-A, IC = 17/6 IB, loops at IB/2 on 2400 um^2 devices, three current trims
     - ``xschem/study/current_trim``, ``study_current_trim.py``
     - f6a1b39
     - "Squarer study, attempt 2: class-A squarer with current trims"
   * - 3
     - class-A, gate-offset trims, loops at IB/4 on 32 um^2 devices, input diodes common to both
       paths, gain of 4 once at the difference
     - ``xschem/study/fast_gate``, ``study_fast_gate.py``; now ``xschem/multiplier.sch``,
       ``multiplier.py``
     - f9c133c
     - "Squarer study, attempt 3 (fast_gate): gate-offset trims with fast, scaled loops"
   * - baseline
     - class-A, gate-offset trims, loops at IB on 432 um^2 devices
     - ``xschem/multiplier.sch``, ``multiplier.py``
     - 5da10e2
     - "Multiplier" at commit 2731022

The records hold each circuit, its sizing report before and after drawing, every figure of its run
beside the estimate, and why each row misses. Each can stand in a row's ``out_of_reach`` list.

Attempts
--------

**Attempt 1, class-AB with attenuated inputs.** The paper's loop holds I1 = I2, so its output
I3 + I4 = sqrt(u^2 + 4 I^2) carries the pedestal but no linear term. At the paper's full input the
law alone leaves 17.3 %, so the inputs are attenuated by 1/6 with the loops at IB/2, which leaves
2.35 % on the ideal law, and the difference of the three squarers is amplified 40 times once. The
even law gives a gain error no feedthrough, so gate-offset codes would leave the trim search
singular, and the codes are offset currents into both inputs and into the difference node. This
attempt is the only one inside the supply row (2.64 uA to 2.69 uA, estimate 2.64 uA). Everything
else is lost to the gain of 40. The signal current in a squarer is 1/12 of the baseline's, so its
output pole at node s, which carries IB/24 into the mirror of 40, sits near 3 kHz (estimate 41 kHz
to 72 kHz, from a table that stops at L = 10 um), and THD at 50 kHz reads 53 % to 212 %. The same
gain multiplies every copy error near node s, so the untrimmed offset has a sigma of 131 nA to
147 nA and the trimmed offset reads up to 147 nA at 3 sigma.

**Attempt 2, class-A with current trims.** The loop devices are sized at the point where current
trims meet the nonlinearity over mismatch, 48 fingers of 10/5 um at half the baseline's loop
currents. Supply falls to 15.5 uA to 15.8 uA (estimate 15.5 uA), and the trimmed offset holds at
tt (-4.4 nA to +4.8 nA). A current trim found at 27 C does not follow threshold mismatch with
temperature, as finding T1 said, and the spread over mismatch grows from 0.66 % at tt to 2.78 % at
ss_cold. The large loops set poles near 0.13 MHz to 0.17 MHz with 3.8 dB to 5.4 dB of peaking, and
THD at 50 kHz reads 12 % to 17 %.

**Attempt 3, class-A with gate-offset trims sized for speed.** Each input enters one PMOS diode
whose one-finger copies feed the loop nodes of the squarers directly, so the input pole is common to
both paths. The loops run at IB/4 on devices 14 times smaller than the baseline's, the trims are
gate offsets of 0.62 mV a code, and the difference of the three outputs is amplified four times
once. Supply falls to 5.7 uA to 5.9 uA (estimate 5.79 uA). At tt the attempt meets bandwidth
(1.46 MHz, estimate 1.82 MHz) and peaking (0.08 dB) with Ix at 0; with Ix at +200 nA both fail. Its
trimmed offset holds (-6.8 nA to +5.8 nA), so the gate-offset trims cover the mismatch of the small
loops there. THD meets at the cold corners (0.79 % and 1.02 %). The hot corners lose it. The
untrimmed offset drifts from -7.8 nA at tt to +13.6 nA at ss_cold and -27 nA at ff_hot, which codes
found at 27 C cannot follow, and the sink under d3 leaves saturation at ff_hot, where a dip in the
response reads as a bandwidth of 8 kHz.

A second drawing of attempt 3 (commit 3d66641, run there) went after those drifts. It takes the
pedestal from a replica squarer at zero input at half scale, puts the bias copies and the output
mirror on long, narrow lower devices that stay saturated at ff_hot, and makes the sinks small so
that they couple little of d3 into their shared reference. THD then meets at every corner (1.19 %
to 1.89 %), and so do both peaking rows (0.20 dB at worst). The hot dip is gone (0.29 MHz to
0.38 MHz), and the nominal nonlinearity falls to 9.87 % at worst. The small sinks and the replica add
mismatch that the codes no longer cover, though: the trimmed offset reads -29 nA to +26 nA at tt
and up to 49 nA at ff_hot, and the nonlinearity over mismatch 53 %, with the supply at 6.3 uA.

Every row
---------

Each cell is the decisive figure of the row at that corner: the greatest for an upper bound, the
least for a lower bound, both ends for a two-sided row, over the ``ib`` points of a row where it has
several. A missed figure is in bold. Offsets and the nonlinearity over mismatch are mean +- 3 sigma
of 40 samples.

.. include:: study/table.rst

Estimates against simulation
----------------------------

The sizing of the drawn attempt was held against one run of its schematic at tt for each kind of
estimate, within a factor of 1.5 (2 for a sigma from twelve samples), by a test that is now part of
``tests/test_multiplier_compare.py`` ("Multiplier", section "Estimates against simulation"). On the
first drawing of attempt 3 (commit f9c133c) a scratch run of those comparisons gave:

.. list-table::
   :header-rows: 1

   * - Estimate
     - Sizing
     - Simulation at tt
   * - supply at the worst input, against the dc sweep
     - 5.79 uA
     - 5.79 uA
   * - bandwidth of the specification's case, against the ac bench
     - 1.82 MHz
     - 1.46 MHz
   * - output noise at zero input, against ``.noise``
     - 6.81 pA/rtHz
     - 8.30 pA/rtHz
   * - sigma of the untrimmed offset, against 12 mismatch seeds
     - 56.1 nA
     - 61.8 nA

The other attempts' records give their estimates beside their full runs.

Decision
--------

Attempt 3 in its first drawing is drawn, and ``signoff/multiplier.toml`` now judges its schematic,
``xschem/multiplier.sch``. It is the only attempt that breaks the bound between matching, bandwidth
and supply anywhere: at tt it meets the offset, and bandwidth and peaking with Ix at 0 (with Ix
at +200 nA both fail), with loops of 32 um^2 and a fifth of the baseline's supply. Attempt 1 meets
supply alone and misses bandwidth by 300 times and THD by 20 to 70 times, which no sizing of a gain
of 40 on a loop at IB/2 can mend. Attempt 2 keeps the matching near the offset budget but loses it
at the cold and hot corners, and its large loops miss bandwidth and THD by eight to thirty times.

The second drawing meets three rows that the first misses, but it moves the offset from the row at
tt to four times the row, and the offset row must stay in reach, because the planted 2:1 fault is
caught by it. So the first drawing is kept, and the second stands in the table and the record as
what the small sinks cost. The offset row is in reach in the first drawing in the sense that matters
for the planted 2:1 fault. Its
trimmed offset over mismatch holds at tt, and what misses at ss_cold and ff_hot is a systematic
drift measured without mismatch, with its causes found one at a time (the copies into b against
those into a at ss_cold, MB1 against the sink and the Ia copies at ff_hot, the sink and the turning
mirror near their knees at ff_hot). Those are design faults of the drawing and not the bound.

A fresh review of this choice (design review, "Review of the squarer study's choice") found that
the drift is not all. The one-finger splitter copies sit outside the loops and carry more mismatch
than three gain codes can null, which leaves the nonlinearity over mismatch at about 6.5 % at tt by
the ideal law (R6), and the sizing of the drawn attempt already misses supply, peaking and the
bandwidth of both inputs before any drift (R7). The supply row is out of reach with this input stage
at any loop scale (2.3 uA of it is the input diodes, the pedestal mirror and the biases), and
bandwidth is the row to give up if the bound holds, as the architecture requires. Neither is
written as out of reach yet, because the next drawing (larger or trimmed splitter copies, a leaner
input stage) has not been tried. Every row of the drawn attempt stays in ``signoff/pending`` with
its figure.
