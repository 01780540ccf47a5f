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

The trim search runs inside each deck. It reads the corner's temperature and supply from a first
operating point, sets 27 C and 1.2 V, and measures the offset at (0, 0) and the slopes of Iout in Ix
and in Iy at codes 16 and with each code moved by 8. It solves the 3 x 3 system, rounds and clamps
the codes, takes one more step, tries each code one step either side, and keeps the best. Then it
restores the corner and runs the sweep with the codes held. A singular system or a figure that is
not finite prints the judged figure as 1e6, so the row fails. The search costs 24 dc analyses
and about 30 s.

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

``tests/test_multiplier_compare.py`` holds two estimates against runs of the schematic on twelve
seeds at tt. The sigma of the nonlinearity over mismatch reads 0.63 % in the ``sizing`` draw
against 0.80 % in ``dc_mc``. From 27 C to -40 C with the codes held, the offset moves by 1.04 nA at
one sigma, where ``sizing`` gives 1.10 nA from the current-factor part of every term times
(1 - 300 K/233 K); the mean move of +5.0 nA is not mismatch and is not estimated.
