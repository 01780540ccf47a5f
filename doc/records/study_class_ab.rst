Squarer study, attempt 1: class-AB squarer with attenuated inputs
=================================================================

The attempt builds the whole multiplier from three class-AB squarers of the source paper ("Four-Quadrant
Weak Inversion Analog Multiplier in the 180nm Technology for Biomedical Applications", section 3,
equations 4 to 14). Each squarer holds I1 = I2 = IB/2 on an up-down quad of four sg13_lv_pmos and
forces I4 - I3 = -u/6, so that I3 I4 = (IB/2)^2 and I3 + I4 = sqrt((u/6)^2 + IB^2). The input is
attenuated by a = 1/6 and the loop runs at k = 1/2 of IB, which puts a u over the loop bias at 1/3 of
the paper's. The ideal law then leaves 2.35 % nonlinearity on the 21 by 21 grid, against 17.3 % at the
paper's full input. At commit 1f54142, where it ran, the schematic is
``xschem/study/class_ab/multiplier.sch``, written with its squarer by
``xschem/generator/study_class_ab.py``, and the sizing candidate is
``gauge_quad/candidates/study_class_ab.toml``. The study did not choose it, and these files left the
tree afterwards; git history holds them at that commit.

Circuit
-------

- M1 and M4 have their gates on g and their sources on a and c, M2 and M3 share b. M1 and M4 sit in
  wells on their sources, M2 and M3 share a well on b. M3 is diode-connected into c, so the current
  injected into c is I4 - I3.
- Each input pin sits on six stacked NMOS diodes carrying the input and 1.5 IB. One copy of a sixth
  sinks (1.5 IB + Ix)/6 from c of squarers 1 and 3, and a PMOS copy returns IB/4, so c takes -Ix/6.
  Squarer 3 gets both inputs.
- b is fed 4/3 IB. A PMOS MN takes from b what M2 and M3 leave and drives it out, so each squarer
  delivers 5/6 IB - I3. M2 drains into a diode whose copy (a third) is held against IB/6 at the gate
  of MN, which closes the loop that holds I2 at IB/2. A replica biases the cascode of that copy so
  that its drain follows d2, because the diode under M2 leaves saturation at ff_hot.
- Node s takes squarer 3 directly and squarers 1 and 2 through a 1:1 NMOS mirror, plus IB/4 + IB/24
  and the output DAC. The pedestals cancel there, and a diode at s carries IB/24 less the product
  over 40. A 1:40 mirror copies it off ``iout`` against 40 IB/24. The ideal gain is 2k/a^2 = 36. The
  drawn 40 makes up the 9 % that the quad's law loses at full input at tt (moderate inversion at
  W/L = 10), found on scratch operating points.
- Every current of the squarers and of node s is a copy of one PMOS diode (pf), so an error of pf
  against ``ib`` moves the gain and not the offset. PMOS copies are a foot under a top of twenty
  times its W/L with both gates on the diode node, so each foot sits near 4 UT whatever its drain.
- g is two PMOS source-gate voltages at IB/6 below vdd, which keeps b clear of vdd at every corner.

Trims
-----

The class-AB law is even in its input, so the codes are currents, offset binary, code 16 giving none.
No trim element touches a, b or c.

.. list-table::
   :header-rows: 1

   * - Code
     - Injects into
     - Step
     - Range at the output
   * - 1 (``t1_*``)
     - ``ix``, before the attenuation
     - IB/48 (4.2 nA)
     - the feedthrough of ``iy``, +-67 nA at the input
   * - 2 (``t2_*``)
     - ``iy``
     - IB/48
     - the feedthrough of ``ix``
   * - 3 (``t3_*``)
     - s, before the gain of 40
     - IB/192 (1.04 nA), 41.7 nA at ``iout``
     - +-667 nA, about four sigma of the untrimmed offset

Each unit is a PMOS pair switched by a PMOS that an inverter of the bit drives. The trim search of
the benches found codes on every run (16, 16, 16 on the nominal schematic at tt), and over the
mismatch runs of ``offset`` and ``dc_mc`` (40 samples at each of three corners) its system was never
singular.

Sizing estimate
---------------

``python -m gauge_quad.sizing study_class_ab`` was run on the candidate before the schematic was
drawn and again on the candidate as drawn (commit c3816ff). The sizing has no kind of trim that is an
input offset current, so its trim model, its nonlinearity over mismatch and its THD over the codes
are left out. THD was taken from ``gauge_quad.sizing.distortion`` with no trim. The long NMOS
(L = 20 um and 40 um) are taken at L = 10 um with their W/L, which understates their gate area. The
``ic_at_160na`` figure is the class-A rule and does not apply.

.. list-table::
   :header-rows: 1

   * - Row
     - Before drawing
     - As drawn
   * - supply at ib, worst input (uA)
     - 2.648
     - 2.642
   * - supply at 240 nA (uA)
     - 3.168
     - 3.170
   * - offset, mean + 3 sigma, untrimmed (nA)
     - 323 (sigma 108)
     - 662 (sigma 221), ss_cold
   * - stack margin (mV)
     - -191, the sink under M2 at ff_hot
     - +30, the attenuator copy at ss_cold
   * - bandwidth (MHz)
     - 0.013
     - 0.041 (ff_hot) to 0.072 (ss_cold)
   * - peaking (dB)
     - 0.76
     - 0.00
   * - THD at 50 kHz (%)
     - not run
     - 9.4 (tt), 8.1 (ss_cold), 10.5 (ff_hot)
   * - THD at 160 nA and 240 nA (%)
     - not run
     - 7.0 (tt), 6.1 (ss_cold), 7.7 (ff_hot)
   * - output noise at 10 kHz (pA/rtHz)
     - 35.1
     - 42.8 (sf_hot)
   * - nonlinearity (%)
     - 2.35 from the ideal law at a gain of 36
     - not estimated

The stack miss before drawing led to the sense diode under M2 and the PMOS MN, which keep d2 at
one NMOS diode voltage.

Simulated figures
-----------------

``signoff run signoff/study/class_ab.toml -j 2`` on the schematic at commit 1f54142, whose values
are copied to ``doc/study/class_ab.csv``. Rows over mismatch give mean - 3 sigma to mean + 3 sigma of
40 samples, trimmed at 27 C and 1.2 V and held.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - supply_current (uA)
     - 3
     - 2.64
     - 2.63
     - 2.69
   * - nonlinearity (%)
     - 4
     - 5.14
     - 14.0
     - 19.0
   * - thd (%)
     - 3
     - 52.8
     - 88.4
     - 212
   * - bandwidth (MHz)
     - min 1
     - 0.0032
     - 0.0035
     - 0.0032
   * - peaking (dB)
     - 2
     - 0
     - 0
     - 0
   * - output_offset (nA)
     - 8
     - -33.8 to 31.5
     - -135 to 147
     - -95.8 to 64.8
   * - output_noise (pA/rtHz)
     - 1 (stretch)
     - 17.3
     - 18.9
     - 16.2
   * - nonlinearity_mc (%)
     - 4
     - -4.1 to 18.4
     - -28.2 to 69.7
     - -28.7 to 130
   * - nonlinearity_ib_range (%), 160 nA and 240 nA
     - 4
     - 4.87 (160 nA), 6.23 (240 nA)
     - 10.2 (160 nA), 22.4 (240 nA)
     - 26.9 (160 nA), 21.8 (240 nA)
   * - supply_current_240na (uA)
     - 3
     - 3.33
     - 3.32
     - 3.35
   * - bandwidth_both_inputs (MHz)
     - min 1
     - 0.0032
     - 0.0035
     - 0.0032
   * - peaking_both_inputs (dB)
     - 2
     - 0
     - 0
     - 0
   * - thd_ib_range (%), 160 nA and 240 nA
     - 3
     - 242 (160 nA), 495 (240 nA)
     - 226 (160 nA), 337 (240 nA)
     - 235 (160 nA), 1095 (240 nA)

Untrimmed, the offset has a sigma of 131 nA at tt and 147 nA at ss_cold (sizing: 221 nA at
ss_cold), and the output code a sigma of 3.4 codes, so its range spans about 4.7 sigma. The input
codes have a sigma of 6.1 codes, and a code ends at the end of its range in 7.5 % to 10 % of the samples.

Misses
------

The attempt meets the supply at 200 nA and peaking. It misses every other row, most of them far.

- Offset and nonlinearity over mismatch. The gain of 40 applies to a difference of currents of
  100 nA to 300 nA, so every copy in the squarers and at s weighs 40 times its current, and 0.1 % of
  mismatch in one copy is several nA at the output. With five bits spanning four sigma, the output
  code steps 41.7 nA at ``iout`` and leaves up to 21 nA at 27 C. The mismatch then moves with
  temperature, which a current trim does not follow, and leaves a sigma of 47 nA at ss_cold. No
  sizing of this circuit that fits the supply brings the untrimmed sigma near the 8 nA row.
- Nonlinearity on the nominal schematic. At tt the codes stay at 16 and the -6 nA left between two
  steps of the output code costs about 3 %. At ss_cold and ff_hot the systematic offset moves by
  -17 nA and -12 nA from tt, and the squarers' law loses 8 % of its gain at ff_hot (scratch operating
  points), because the loop law of the PMOS quad drifts with temperature and every drift is
  multiplied by 40.
- Bandwidth. Node s carries IB/24 into a mirror of 41 stacked fingers sized for a gain accurate to a
  few percent, which puts its pole near 3 kHz. The pole is common to every path, so nothing peaks.
  The sizing gave 41 kHz because its table takes the long devices at L = 10 um with their W/L, a
  quarter to an eighth of their gate area. Raising the current at s costs 40 times as much supply.
- THD. With the output pole 16 times below 50 kHz, the fundamental at ``iout`` is a few nA, and the
  x^2 terms of squarers 1 and 3, which cancel at DC, no longer cancel where the two squarers' own
  poles differ at their unequal loop currents. The run did not separate the two causes. THD at
  160 nA and 240 nA is worse still (the worst of the six cases), and with every code at 0 the output
  code takes 16.7 nA from s, which carries IB/24, so the mirror at s is cut off.
- Noise. The shot noise of the feeds of b and of the squarers' outputs, 0.3 pA/rtHz to 0.4 pA/rtHz
  each, is multiplied by 40.
- Supply at 240 nA, 3.32 uA to 3.35 uA over the grid with the codes found and at their ends
  (sizing: 3.17 uA with the codes at 16). Every branch scales with ``ib``, and the input offset
  currents (1.5 IB each, needed because the inputs reach -200 nA at ``ib`` = 160 nA) take a quarter
  of the total.
- Nonlinearity at 160 nA and 240 nA. The offset and gain drifts above move with ``ib`` as well, and
  at 160 nA squarer 3 runs MN down to some 13 nA.
- At sf_hot one point of the 441 of the ``dc`` sweep (Ix = 0, Iy = -160 nA) converged to -88.7 nA,
  where an operating point alone gives -11.6 nA, so the sf_hot nonlinearity of 44 % is that point.
  The switched DAC units leave their inner nodes floating when off, which may be the cause. It was
  not run again with steered units.

The bound of the architecture shows plainly here: attenuating the inputs buys the law, but the gain
1/a^2 that restores the output multiplies the offset, the noise and every temperature drift, and the
small current that the gain is applied to sets a slow pole. The record can stand for the rows it
misses in an ``out_of_reach`` list with the figures above.
