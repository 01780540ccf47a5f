Squarer study, attempt 2: class-A squarer with current trims
============================================================

The attempt is the class-A multiplier of the architecture (section Squarer law) with IC = 17/6 IB
and three current trims in place of the baseline's gate-offset trims. Each squarer holds
I1 = I2 = k (u + IC), I3 = 4 k IB and I4 = k (u + IC)^2/(4 IB) on an up-down PMOS quad, with the
loop currents at k = 1/2. The output copies carry the gain 1/k once: squarer 3 drives ``iout`` through
two copies of k I4, and squarers 1 and 2 drain k I4 each into an NMOS mirror whose copy, twice as
wide, takes I4(1) + I4(2) off ``iout``. The pedestal 2 IB comes from ``mirror12``. The bias mirrors,
splitters and IC return are those of the baseline, with the splitters' copies at half width.

The loop devices are sized at the point where current trims meet the nonlinearity over mismatch
(architecture, The bound, and design review T1). Each is 48 fingers of W = 10 um and L = 5 um
(2400 um^2), which ``sizing`` puts at 0.39 % of gain error a squarer from the four loop devices.
The squarer's whole gain error is 1.9 % (squarers 1 and 2) and 2.2 % (squarer 3) at one sigma,
because the splitter copies, the sinks of 4 k IB, their NMOS references and the I4 mirrors
outweigh the loop. MN, the loop's NMOS, is 0.5/4 um, so that d3 keeps the sink in saturation
at ff_hot for most of the input range.

Trims
-----

Each code drives five binary PMOS units, steered into its node or to vss by PMOS switches, against
a cascoded NMOS sink of 16 units. Code 16 adds no current. The units are copies of ``ib``.

.. list-table::
   :header-rows: 1

   * - Code
     - Node
     - Unit
     - Nulls
     - Codes found at tt, 40 samples
     - Span
   * - 1
     - ``ix``
     - IB/60 (3.33 nA)
     - the feedthrough of Iy
     - 4 to 25, sigma 4.96 codes
     - 3.2 sigma
   * - 2
     - ``iy``
     - IB/60 (3.33 nA)
     - the feedthrough of Ix
     - 4 to 23, sigma 3.98 codes
     - 4.0 sigma
   * - 3
     - ``iout``
     - IB/40 (5 nA)
     - the offset
     - 6 to 26, sigma 3.77 codes
     - 4.2 sigma

No code saturated in the 240 samples of ``offset`` and ``dc_mc``. An input offset current shifts
both squarers that carry the input, so it moves the product to (Ix + dx)(Iy + dy)/(2 IB) and leaves
no trim element in a loop device's source (design review T4).

Sizing
------

``python -m gauge_quad.sizing study_current_trim`` describes the drawn schematic
(``gauge_quad/candidates/study_current_trim.toml`` at commit f6a1b39; the schematic, its generator
``xschem/generator/study_current_trim.py`` and the candidate left the tree after the study, and git
history holds them at that commit). The sizing holds gain trims only, so the input
codes are entered as the squarer gain step that moves the other input's feedthrough as far
(IB/60 over IC, 0.59 % a code), and the output code has no entry. Its nonlinearity over mismatch
therefore counts mismatch alone, with no systematic drift. The supply estimate holds every code at
16, while the ``dc_ib`` bench also runs the codes at 0 and 31, which move the squarer inputs by
up to 53 nA.

Figures
-------

Simulated figures come from ``signoff run signoff/study/current_trim.toml -j 2`` on the schematic at
commit f6a1b39, copied to ``doc/study/current_trim.csv``. Offset and nonlinearity over mismatch are
mean +- 3 sigma and mean + 3 sigma over 40 samples. The estimate is the sizing's figure at the corner
named, or its worst corner where it prints one figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - supply_current (uA)
     - 3
     - 15.50 (tt)
     - 15.61
     - 15.45
     - 15.76
   * - nonlinearity (%)
     - 4
     - not estimated
     - 1.74
     - 6.08
     - 4.35
   * - thd (%)
     - 3
     - 32.1, 23.1, 33.2 (codes at their ends)
     - 14.70
     - 12.26
     - 16.82
   * - bandwidth (MHz)
     - 1
     - 0.155, 0.194, 0.129
     - 0.144
     - 0.166
     - 0.129
   * - peaking (dB)
     - 2
     - 5.47, 5.01, 5.88
     - 4.48
     - 3.79
     - 5.38
   * - output_offset (nA)
     - +-8
     - 71.9 untrimmed (ss_cold)
     - -4.4 to +4.8
     - -2.5 to +25.3
     - -15.3 to +14.7
   * - nonlinearity_mc (%)
     - 4
     - 3.20, 12.40, 7.42
     - 4.07
     - 16.57
     - 11.33
   * - nonlinearity_ib_range (%), 160 nA and 240 nA
     - 4
     - not estimated
     - 0.49, 1.39
     - 4.72, 15.19
     - 4.64, 1.85
   * - supply_current_240na (uA)
     - 3
     - 17.76 (tt, codes at 16)
     - 19.15
     - 18.77
     - 19.22
   * - bandwidth_both_inputs (MHz)
     - 1
     - 0.036, 0.045, 0.030
     - 0.039
     - 0.046
     - 0.031
   * - peaking_both_inputs (dB)
     - 2
     - 5.47, 5.01, 5.88
     - 4.48
     - 3.79
     - 5.38
   * - thd_ib_range (%), 160 nA and 240 nA
     - 3
     - 98.1, 66.5, 94.1 (240 nA, codes at 0)
     - 119.3, 111.6
     - 110.0, 153.2
     - 27.3, 48.1
   * - output_noise (pA/rtHz, stretch)
     - 1
     - 8.97 (sf_hot)
     - 10.28
     - 10.03
     - 9.83

Over the same 40 samples the untrimmed offset reads 58.5, 82.5 and 50.3 nA (sigma 19.1, 23.1 and
15.8 nA), against the estimate's sigma of 23.1 nA. The nonlinearity over mismatch is
2.09 % +- 0.66 % at tt, 8.24 % +- 2.78 % at ss_cold and 5.15 % +- 2.06 % at ff_hot (mean and one
sigma), and 38 %, 48 % and 34 % at mean + 3 sigma untrimmed.

Rows missed
-----------

Only the offset at tt holds. Every other row misses at one of the three corners at least.

- nonlinearity_mc misses by four times at ss_cold. The sigma over mismatch rises from 0.66 % at tt
  to 2.78 % at ss_cold and 2.06 % at ff_hot, because a current found at 27 C holds the current-factor
  part of each error and not its threshold part, which grows as 300 K/T. This is the residual that
  the plan gave current trims (design review T1). The mean adds the nominal drift below.
- nonlinearity and output_offset drift with the corner before any mismatch. In scratch operating
  points of the ss models at zero input with the codes at 16, 16 and 17, the output moves by
  +10.7 nA from 27 C and 1.2 V to -40 C and 1.08 V (+3.0 nA from the supply alone, +5.4 nA from the
  temperature alone), and the 40 samples of ``offset`` average +11.4 nA at ss_cold. Every I4 falls
  by about 2.2 % there while the pedestal holds: the splitter copies lose 0.5 % of k IC, and b rises
  to 0.92 V, so MC2 keeps 0.16 V and delivers less than its diode. At ff_hot and Ix = Iy = +200 nA
  the output is 14 nA short of the product. At 240 nA and ss_cold the nonlinearity reaches 15.2 %,
  a point we did not trace further. The baseline's figures show drifts of the same size (7.7 % and
  8.0 % nominal nonlinearity at ss_cold and ff_hot).
- supply misses by five times. The loop scaling brings 26.1 uA of the baseline down to 15.6 uA, but
  the splitters, IC feeds and full-scale output copies stay.
- bandwidth and THD miss by eight to thirty times. The loop devices sized for matching run at half
  current, so with the other input at -200 nA the response falls 3 dB at 31 kHz to 46 kHz, and with
  it at +200 nA the two paths' unequal poles give 3.8 dB to 5.4 dB of peaking. THD at 50 kHz reads
  10.6 % to 16.8 %.
- thd_ib_range reaches 110 % to 253 % with the codes at their ends, where the input trims take
  squarer 3's loop currents further down (design review T2).
- output_noise is ten times the stretch row. The sinks of 4 k IB, their feeds and the I4 mirrors
  each carry gain 1/k to the output.

The attempt confirms the bound as the architecture states it: with current trims, the loop area
that the nonlinearity over mismatch asks for leaves the bandwidth far below 1 MHz, and the
mismatch left over temperature alone fails that row at the cold and hot corners.
