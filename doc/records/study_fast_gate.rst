Squarer study, attempt 3 (fast_gate): gate-offset trims with fast, scaled loops
===============================================================================

This attempt is the class-A multiplier with a gate-offset trim in each squarer, rebuilt around the
levers of the bound: the loops run at k = 1/4 of the baseline's currents on devices 14 times smaller,
the gain 1/k is applied once to the difference current, and the static feeds of the baseline are
gone. It breaks the bound on speed at tt but not at the hot corners, and it misses supply, offset and
every nonlinearity row. Its record stands for the attempt in any row's out_of_reach list.

Circuit
-------

The schematic is ``xschem/study/fast_gate/multiplier.sch`` with its squarer ``fg_square``, both
written by ``xschem/generator/study_fast_gate.py``.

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
  four times that is taken off ``iout``, and ``mirror12`` sources the pedestal 2 IB as in the baseline.
- The shared bias nodes (the sink reference, the PMOS bias and the static IC diode) each carry a MIM
  capacitor of about 5 pF.

Changes made while drawing
--------------------------

These came from scratch runs of single benches and operating points at tt, ss_cold and ff_hot.

- Squarer 3 first sank its output with a second NMOS on d3. Its drain sat 0.3 V to 0.5 V below MN's,
  and the NMOS output conductance of this kit made that a gain error of 12 % to 27 %. It was replaced
  by the turning mirror.
- A diode under MN, meant to lift d3 above the sink's knee at ff_hot, left M3 with 55 mV at tt and
  Ix = Iy = -200 nA. It was removed.
- The turning mirror and the output mirror were first drawn with narrow upper devices. At ff_hot
  their lower devices then worked at 20 mV to 45 mV of drain voltage, and the turning mirror gave
  up to 19 % more than its input. Both were redrawn with long, narrow lower devices.
- The ib diode was first 48 fingers of 2/20 um, which left the ``ib`` pin at 0.12 V at ff_hot and
  the copies of IB off by several percent there. It is now 24 fingers of 1/20 um (0.20 V at ff_hot).
- THD at 50 kHz was 10.1 % at tt and 4.5 % at 5 kHz, where the static transfer gives 0.46 %. The
  drains on d3 and b pulled the shared bias nodes through the gate capacitance of the sinks and
  feeds. Ideal 1 nF capacitors on these nodes gave 0.59 % at 5 kHz and 4.6 % at 50 kHz. The drawn
  5 pF give 6.0 %.
- With a trim step of 1 % a code, two of four mismatch samples at tt saturated a code, so RT was
  doubled. Six samples then kept every code inside 7 to 20.

Sizing against the run
----------------------

``python -m gauge_quad.sizing study_fast_gate`` was run before drawing, first at k = 1/8 (supply
3.93 uA at 240 nA, peaking 12.8 dB, THD 6.1 %) and then at k = 1/4 (5.88 uA, 1.01 MHz, 5.1 dB,
0.59 %), which was drawn. The table gives the candidate as drawn beside the sign-off run. Offsets
and the nonlinearity over mismatch are mean + 3 sigma of 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12 10

   * - Row
     - Estimate
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - supply (uA)
     - 5.79 at Ix = Iy = -200 nA, 3.92 at zero input
     - 5.79
     - 5.70
     - 5.89
     - 3
   * - supply_current_240na (uA)
     - 6.54
     - 7.44
     - 7.61
     - 7.30
     - 3
   * - nonlinearity (%)
     - not estimated
     - 5.24
     - 8.11
     - 13.2
     - 4
   * - nonlinearity_mc (%)
     - 10.4, 15.2, 9.4
     - 12.6
     - 23.9
     - 22.3
     - 4
   * - nonlinearity_ib_range (%)
     - not estimated
     - 6.13
     - 19.4
     - 17.1
     - 4
   * - output_offset (nA)
     - 215 untrimmed, drift not estimated
     - -6.8 to +5.8
     - +1.1 to +27.1
     - -19.0 to -0.1
     - 8
   * - thd (%)
     - 0.49, 0.37, 0.75
     - 6.04
     - 0.79
     - 8.05
     - 3
   * - thd_ib_range (%)
     - 0.88, 0.68, 1.08
     - 3.37
     - 4.48
     - 12.0
     - 3
   * - bandwidth (MHz)
     - 1.82, 2.27, 1.51
     - 1.46
     - 0.346
     - 0.0082
     - 1
   * - peaking (dB)
     - 3.34, 2.66, 3.84
     - 0.08
     - 0.00
     - 1.44
     - 2
   * - bandwidth_both_inputs (MHz)
     - 0.515, 0.647, 0.426
     - 0.586
     - 0.346
     - 0.0082
     - 1
   * - peaking_both_inputs (dB)
     - 3.34, 2.66, 3.84
     - 0.43
     - 0.36
     - 2.95
     - 2
   * - output_noise (pA/rtHz)
     - 7.25 (ss_cold)
     - 8.30
     - 8.59
     - 7.34
     - 1 (stretch)

The other corners of the run are in ``doc/study/fast_gate.csv``: sf_hot follows ff_hot (THD
9.07 %, bandwidth 0.022 MHz) and fs_cold follows ss_cold.

Rows missed, and why
--------------------

- **Supply.** In the estimate at 240 nA the fixed part alone is 2.3 uA: the two splitter diodes
  (1.08 uA at Ix = Iy = -200 nA), the pedestal mirror (0.72 uA), the static IC diode, the biases and
  the trim DACs. The squarers at k = 1/4 add 4.3 uA. At k = 1/8 the estimate falls to 3.93 uA at 240 nA and still
  misses, so with ``mirror12`` and splitters of this kind the row is out of reach at any k. The run
  at 240 nA reads 14 % to 18 % above the estimate, because it also holds the codes at their ends.
- **Offset and nonlinearity.** At tt the trimmed offset holds (-6.8 nA to +5.8 nA), so the trims
  cover the mismatch of the small devices. Held over the corner, the codes meet a systematic drift
  that no trim at 27 C removes: the untrimmed offset at zero input moved from -7.8 nA at tt to
  +13.6 nA at ss_cold and -27 nA at ff_hot. Its parts, measured one by one, are drain-voltage errors
  of every copy that works on a different drain voltage from its diode: the splitter copies into b
  at ss_cold (2.3 % below those into a), MB1 against the sink (+2.6 nA at ff_hot), the copies of Ia
  (+3.5 % at ff_hot), and the sink and the turning mirror near their knees at ff_hot, where d3 falls
  to 0.11 V at Ix = Iy = +200 nA. The same errors set the nominal nonlinearity, and the mismatch
  adds to them in ``dc_mc``.
- **THD.** The coupling of the shared bias nodes is reduced but not removed by the 5 pF capacitors.
  What remains at 50 kHz (about 4.6 % with ideal capacitors at tt) comes from squarer 3 at its low
  end, where I4 falls to 8.7 nA and its poles near 100 kHz. ss_cold and fs_cold pass.
- **Bandwidth at the hot corners.** At ff_hot the response from Ix falls by half between 5 kHz and
  50 kHz and recovers near 300 kHz. The sinks' upper devices leave saturation at d3 and their gate
  capacitance couples d3 into the shared reference, whose hold capacitor acts only above 40 kHz.
  The figure of 8 kHz is this dip. At tt and the cold corners the response reaches 0.35 MHz to
  1.46 MHz with peaking under 0.5 dB, against 0.22 MHz to 0.28 MHz in the baseline.
- **Noise.** The gain 1/k multiplies the shot noise of every squarer branch by 4, which the estimate
  foresaw (7.25 pA/rtHz).

What the sizing cannot express: the coupling of shared bias nodes through the gates of the sinks and
feeds (so its THD reads 0.49 % to 0.75 %), the self-cascoded sink below its knee (its stack entry
extrapolates the table to a negative d3 at ff_hot), and the drift of the copies with their drain
voltages over temperature. Its peaking puts squarer 3's path through the turning mirror as a lag,
which reads 3.3 dB to 3.8 dB where the run has 0.1 dB to 1.4 dB.

Run
---

``signoff run signoff/study/fast_gate.toml -j 2`` on commit f9c133c, schematic netlist
``build/netlist/study/fast_gate/multiplier.spice``, all five corners, 40 mismatch samples at tt,
ss_cold and ff_hot for ``offset`` and ``dc_mc``. The figures are copied in ``doc/study/fast_gate.csv``.
The scratch runs named above used the decks of ``tests/multiplier_runs.py`` on the same netlist and
are not kept.
