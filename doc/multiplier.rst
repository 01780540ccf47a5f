Multiplier
==========

The multiplier is the class-A baseline of the architecture with a gate-offset trim in each
squarer. It computes Iout = I4(3) - I4(1) - I4(2) + 2 IB from three squarers, where each squarer
holds I4 = (u + IC)^2/(4 IB) on an up-down PMOS quad. This version works, but it misses most rows:
it is the starting point of the squarer study, which trades supply, bandwidth and matching with
measured numbers.

The schematics ``xschem/multiplier.sch``, ``xschem/squarer_t.sch`` and the symbol
``xschem/squarer_t.sym`` are written by ``xschem/generator/multiplier.py``, which holds every
size. The layout is not drawn yet, so every row is judged on the schematic.

The squarer study ("Squarer study") chose its attempt 3 over this baseline, and
``signoff/multiplier.toml`` now judges the schematic of that attempt. This page stays the
description of the baseline, which the study's table carries beside the attempts, and its benches
and figures are those that every attempt ran.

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
     - 200 nA drawn into the pin; the pin sits at 0.28 V (ff_hot) to 0.59 V (ss_cold)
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

``ib`` enters two stacked NMOS diodes (4/20 um under 0.5/20 um), and every NMOS copy of IB is
cascoded the same way: IC = 17/6 IB, 4 IB for each squarer, IB for the pedestal mirror and the
reference of the trim sinks. A PMOS diode carries IC and feeds the two input splitters, each a
stacked NMOS diode carrying Ix + IC or Iy + IC whose cascoded copies feed squarers 1 and 3, or 2
and 3. Squarer 3 gets one IC back out through the same kind of feed, diode and copy at 4/17 scale,
so that the IC it loses carries the splitters' own copy error. G is made by 3/17 of IC and the
steady trim units of the squarers in an rppd resistor of about 1.13 Mohm, 0.22 V at tt.

Each squarer (``squarer_t``) is the comparison squarer of ``doc/sizing.rst`` at its sizes, with
one change. The gate of M1 is fed from G through RT (rppd, 82.6 kohm), and a DAC drives
(code - 16) units of IB/96 through RT and nothing else. The gate then sits at
G + (code - 16) x 0.171 mV, which moves I4 by 0.54 % a code at tt. A gate offset moves I4 as a
threshold error of M1 does, at every temperature, and no trim element sits in a loop device's
source (finding T4). Binary PMOS units are steered into the gate lead or back into G by PMOS
switches, and a cascoded NMOS copy sinks the fixed 16 units, so G carries a steady 15 units from
each squarer whatever the code.

Squarer 3's output copy drives ``iout`` directly, and the pedestal 2 IB comes from ``mirror12``.
The outputs of squarers 1 and 2 drain into a stacked NMOS diode whose cascoded copy takes them off
``iout``, so nothing is taken from the drain of M4 (finding O4).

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
because a minimum row would pass a large number. The search costs 24 dc analyses and about 30 s.
It is held once in ``xschem/tb/trim_search.ctl``, and xschem writes it into each deck when it
netlists the bench, as it does the case loops of ``response.ctl`` and ``harmonics.ctl``. The noise
bench runs without the search, because the codes move the currents by a few percent and the
corners carry no mismatch.

Figures
-------

The simulated figures come from ``signoff run signoff/multiplier.toml`` on the schematic, and the
estimates from ``python -m gauge_quad.sizing multiplier`` (``gauge_quad/candidates/multiplier.toml``),
both on the commit that added the multiplier. Offsets and the nonlinearity over mismatch are
mean + 3 sigma over 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 26 26 18

   * - Figure
     - Estimate
     - Schematic
     - Row
   * - supply at Ix = Iy = +200 nA, tt
     - 26.11 uA (19.41 uA at zero)
     - 26.12 uA (25.8 uA to 26.5 uA over the corners)
     - 3 uA
   * - supply at ``ib`` = 240 nA
     - 29.84 uA
     - 29.8 uA to 30.9 uA
     - 3 uA (own row)
   * - nonlinearity, codes found
     - not estimated
     - 1.44 % (tt), 7.73 % (ss_cold), 7.99 % (ff_hot)
     - 4 %
   * - untrimmed offset, tt, ss_cold, ff_hot
     - 54.3, 75.4, 48.9 nA
     - 48.1, 74.2, 51.2 nA
     - 8 nA
   * - offset after the trim search
     - quantization and drift only
     - -1.9 to +1.8 nA (tt), +8.6 to +16.8 nA (ss_cold), -14.5 to +2.1 nA (ff_hot)
     - 8 nA
   * - nonlinearity over mismatch, codes held
     - 2.95 % (tt), 5.02 % (ss_cold), 2.79 % (ff_hot) from mismatch alone
     - 4.54 % (tt), 13.3 % (ss_cold), 17.0 % (ff_hot)
     - 4 % (own row)
   * - nonlinearity at 160 nA and 240 nA, other input at -200 nA
     - IC = 453 nA at 160 nA
     - 0.44 % to 6.1 %, and 30.7 % at ss_cold and 240 nA
     - 4 % (own row)

The multiplier misses supply by nine times, as the sizing foresaw, and the trimmed offset and the
nonlinearity at the cold and hot corners. At those corners the sink of 4 IB works near its knee and
each squarer's pedestal moves by several percent before any mismatch, which the trim, found at
27 C, does not follow. The squarer study starts from these figures.

Dynamic figures
~~~~~~~~~~~~~~~

The dynamic benches came with a later commit. Their figures come from
``signoff run signoff/multiplier.toml`` at commit 5da10e2, on the schematic at the five corners,
and the estimates from ``python -m gauge_quad.sizing multiplier`` at commit 1a151f7, whose
two-path model takes each node's pole at the case's operating point ("Sizing", section "The drawn
multiplier"). Its distortion estimate runs the lags that carry a squarer's input before the law and
the rest after it, each pole following its own current ("Sizing", section "Distortion").

.. list-table::
   :header-rows: 1
   :widths: 30 26 26 18

   * - Figure
     - Estimate
     - Schematic
     - Row
   * - bandwidth, AC into ``ix`` at Iy = +200 nA
     - 0.227 MHz to 0.308 MHz (0.261 MHz at tt)
     - 0.222 MHz to 0.278 MHz (0.238 MHz at tt)
     - 1 MHz
   * - peaking, same case
     - 2.23 dB to 2.81 dB (2.55 dB at tt)
     - 2.07 dB to 2.72 dB (2.26 dB at tt)
     - 2 dB
   * - bandwidth, worst of four cases
     - 0.080 MHz to 0.118 MHz, other input at -200 nA
     - 0.097 MHz to 0.124 MHz, other input at -200 nA
     - 1 MHz (own row)
   * - peaking, worst of four cases
     - as the first case, none at -200 nA
     - as the first case, none at -200 nA
     - 2 dB (own row)
   * - THD at 50 kHz, other input at +200 nA
     - 8.58 % (ss_cold) to 12.58 % (ff_hot), 10.86 % at tt, worst with every code at 31
     - 8.29 % (ss_cold) to 11.98 % (sf_hot), 10.32 % at tt
     - 3 %
   * - THD at ``ib`` = 160 nA and 240 nA, other input at -200 nA
     - 10.1 % to 13.1 % at 160 nA; near 3.1 % at 240 nA, where the model misses the loss of
       headroom at node b at ss_cold
     - 3.96 % (fs_cold, 240 nA) to 13.1 % (ss_cold, 240 nA)
     - 3 % (own row)
   * - output noise at 10 kHz
     - 3.69 pA/rtHz at zero input and 6.46 pA/rtHz at full input, tt
     - 4.85 pA/rtHz and 8.27 pA/rtHz at tt, 8.04 pA/rtHz to 8.28 pA/rtHz over the corners
     - 1 pA/rtHz (stretch)

The cases into ``ix`` and into ``iy`` read alike, because the three squarers are drawn alike. With
the other input at +200 nA squarer 3 carries 733 nA at zero input and is the faster of the two
paths, so the response rises about 2.3 dB before it falls. At -200 nA squarer 3 carries 167 nA, is
the slower path, and the response falls from about 0.1 MHz without peaking. No single pole ratio
holds at both signs, as the review of the trim change found (T3).

A scratch run of the thd bench with 5 kHz in place of 50 kHz gave 1.07 % at tt, so the distortion at 50 kHz
comes from the two paths' unequal poles and not from the static law. At ss_cold and ``ib`` = 240 nA
the feeds into node b of squarer 1 keep 61 mV to 111 mV and leave saturation, so that case reads
13.1 % where the same run at 1.2 V reads 2.7 % to 3.3 % (scratch runs of the thd_ib bench at commit
5da10e2, "Sizing", section "Distortion"). The noise is white, set by
some thirty branches of 0.4 uA to 1.2 uA whose shot noise reaches the output with gains near one,
so the stretch row would need far fewer and smaller branches.

``tests/test_multiplier_compare.py`` holds two estimates against runs of the schematic on twelve
seeds at tt. The sigma of the nonlinearity over mismatch reads 0.63 % in the ``sizing`` draw
against 0.80 % in ``dc_mc``. From 27 C to -40 C with the codes held, the offset moves by 1.04 nA at
one sigma, where ``sizing`` gives 1.10 nA from the current-factor part of every term times
(1 - 300 K/233 K); the mean move of +5.0 nA is not mismatch and is not estimated.
