Sizing
======

``gauge_quad.sizing`` turns a candidate into the figures that pull against each other in the
multiplier: supply current, output offset, stack headroom, the two-path bandwidth and peaking,
distortion, output noise with the mirror lengths that flicker noise asks for, and the bound between
offset and speed. Each figure is printed beside its row of the multiplier's specification, with the
corner and input at which it is worst.

.. code-block:: sh

   python -m gauge_quad.sizing class_a      # a name in gauge_quad/candidates, or a TOML path

The corners, their supplies and temperatures, and the rows are read from the locked limits file of
the multiplier, so nothing of the specification is typed into the code.

Device table
------------

Every device figure comes from ``gauge_quad/devices.csv``, which ``python -m
gauge_quad.characterise`` writes from the kit's PSP models in ngspice (50 runs, about 4 s). It
holds sg13_lv_pmos and sg13_lv_nmos at the five corners, at L of 0.5, 1, 2, 5 and 10 um with one
finger of W = 10 um, and at drain currents of 0.1 nA to 10 uA a square, with \|VDS\| = 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Column
     - Measured as
   * - vgs, vth
     - the gate voltage at the row's current, and at 100 nA a square
   * - gm_id, n
     - gm/Id at the operating point, and n = 1/(UT gm/Id)
   * - cgg_per_area
     - dQg/dVg from an AC run over W*L; the model's own cgg leaves out the overlap capacitance
   * - gds_id
     - gds/Id at the operating point
   * - vdsat
     - the \|VDS\| at which the current reaches 95 % of its value at 0.6 V
   * - noise_white, noise_flicker_wl
     - white and 1/f parts fitted to the drain noise at low frequencies, the 1/f part given at
       10 kHz and scaled by Id^2/(W*L)

``gauge_quad.devices`` reads the table and interpolates in log(current a square) and log(L). It
refuses a device, corner, length or current outside the table. Some readings need care:

- The table holds 10 um fingers. A 4 um NMOS finger carries 44 % less current per width at the
  same gate voltage, which the table cannot see.
- The NMOS output conductance stays high in weak inversion (gds/Id of 0.4 /V to 0.9 /V even at
  L = 10 um), so its vdsat reads 0.46 V to 0.55 V although the knee lies near 0.1 V. Stack checks of
  NMOS devices use 4 UT instead.
- At 85 C and 0.1 nA a square, about half the drain current of a long PMOS is leakage, and n reads
  up to 2.6 there.
- The PMOS white noise is about 1.9 times 2qI in weak inversion, the NMOS about 0.97 times.

The mismatch of a device follows the kit's own formulas in its mismatch libraries, read from the
files: the threshold and mobility terms shrink with the whole gate area, while the width and length
errors are fixed amounts drawn once an instance. For the loop device of ``tlquad`` (24 fingers of
10/1.8 um) that gives 0.106 mV of threshold and 0.119 % of current factor, 0.111 % of it from the
length error. For one PMOS of 10/2 um, 40 Monte Carlo seeds gave 0.424 mV and 0.141 % against the
formulas' 0.492 mV and 0.131 % (``tests/test_devices.py``).

The distortion estimate runs squarer 3 down to about 4 nA at ``ib`` = 160 nA, which is a third of
the table's lowest current a square for the loop devices. Only there, and down to a tenth of the
table, a device is taken in weak inversion: every quantity per ampere or per area keeps its value at
the lowest row, and vgs falls by n UT ln of the shortfall. Every other figure refuses such a point.

The n-well junction capacitance comes from the kit's ``ddnwpsub`` diode parameters. A well of
730 um^2 and 132 um of edge has 119 fF at zero bias and 93 fF at 0.5 V reverse, which an ngspice
run of the kit's diode reproduces.

Candidates
----------

A candidate is a TOML file of named expressions. ``[bias]`` holds the bias levels, ``[supply_bias]``
the ones that the supply row is budgeted at (``ib`` = 240 nA), ``[inputs]`` the squarer inputs
``u1``, ``u2``, ``u3`` in terms of ``ix`` and ``iy``, ``[squarer]`` the quantities of one squarer in
terms of its input ``u`` (``i4`` must be its output), and ``[sizes]`` the devices. Expressions may
use the functions ``vgs``, ``vsg``, ``vth``, ``gm``, ``gms``, ``gm_id``, ``n``, ``cgg``, ``gds``,
``vdsat`` of a size and a current, and ``well`` of an area and an edge. The name ``drive`` holds
the driven input's current in the distortion run and is zero everywhere else. The entries are:

.. list-table::
   :header-rows: 1
   :widths: 12 30 40

   * - Entry
     - Holds
     - Gives
   * - ``[[branch]]``
     - a current from vdd and the size that sources it
     - the supply, greatest over the dc grid of inputs and at zero input
   * - ``[[stack]]``
     - a voltage that a device needs and one that it has
     - the least margin over the corners and inputs
   * - ``[[offset]]``
     - a device, a pair of copy and reference, a mean, or a drain-voltage difference, with its
       weight at the output
     - \|mean\| + 3 sigma at tt, ss_cold and ff_hot, against the row less 20 %
   * - ``[[pole]]``
     - the conductance and capacitance of a signal node, with ``inside`` the loop it lies in, and
       with ``carries`` whether the node carries the squarer's ``input`` or its ``output`` (the
       default)
     - the two-path response for each input with the other at +200 nA and -200 nA, and the
       distortion
   * - ``[[noise]]``
     - a device's current and its gain to the output
     - the output noise density at 10 kHz, at zero and at full input

An entry with ``squarers`` is evaluated for each squarer named, with ``u`` and any input named with
the squarer's number (such as ``sign3``) seen without the number. ``count`` stands for identical
branches or devices. At the supply bias each name of ``[supply_bias]`` replaces its ``[bias]``
entry and the later entries are worked out again, so ``ib = 240e-9`` alone also moves IC. A name
that the sizing uses itself, such as ``vdd``, is refused in a candidate.

The offset lists one random term a device. The weights are derived from I4 = I1*I2/I3 at
zero input, with I2 = (IC + 4 IB) - I3 taken from node b. A diode shared by copies weighs what its
copies weigh together (MC0 moves I1 and I2 alike, 2 I4, and the copies of MB0 cancel at b, leaving
I4). The noise gains are worked the same way. The bound takes the heaviest term of the size named
``loop``, gives it an equal share of the budget among all random terms, and returns the pole per uA
of a device of that area.

Two-path response
-----------------

Each path is a cascade of first-order lags, one for each ``[[pole]]`` entry of its squarer and one
for each global entry, which both paths share. An entry that others name with ``inside`` closes a
loop over them. Its g/c is then the loop's unity-gain frequency wu, and the loop passes
1/(1 + s/wu (1 + s/p1)(1 + s/p2)), where p1 and p2 are the poles inside it. A loop with nothing
inside is a plain lag. Note that poles inside a loop add no delay of first order, which the same
poles as plain lags would. The response is linear, so where a lag stands against the law does not
change it.

The poles are worked out at the operating point of each case, with the loop currents that the held
input sets. The well of each loop device is taken at its own node voltage as reverse bias (M1 at a,
M4 at c, and M2 and M3 at b, where they share a well), which gives 231 fF, 426 fF and 232 fF at tt
against 276 fF for one loop well at zero bias. The ratio of the two paths' slowest poles is no
longer printed, because no fixed ratio holds at both signs of the held input (finding T3). The
model at both inputs and both signs takes its place.

The comparison squarer
----------------------

``xschem/squarer_a.sch`` is one class-A squarer at the size of ``tlquad``, with every copy a
transistor. Node a is fed u + IC, node b u + IC + 4 IB, and d3 sinks 4 IB. The loop from d3 through
MN, MP and MF into c holds M3 at 4 IB, so M2 carries u + IC and MO copies I4 to the output. A
5.4 pF MIM capacitor on d3 keeps the loop stable (71 degrees of phase margin at tt and zero input,
46 degrees at sf_hot and u = -400 nA). ``gauge_quad/candidates/squarer_a.toml`` describes it, with
each sink stack taken by its whole gate area. The loop settles at gm(MN) gm(M3)/(gms(M4) CC), less
the share gms(M2)/(gms(M2) + gms(M3)) of the change at b that M2 takes up.

``tests/test_sizing_compare.py`` compares each estimate with a simulation of the schematic at tt,
through the runners of ``tests/squarer_runs.py``. The figures below come from those runs on the
commit that added the module.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18

   * - Figure
     - Estimate
     - Simulation
     - Test bound
   * - supply at u = +400 nA, and at 0 (uA), tt
     - 8.794, 5.297
     - 8.732, 5.277 (dc sweep)
     - 3 %
   * - offset sigma (nA), tt
     - 5.77
     - 6.88 (40 seeds)
     - 0.67 to 1.5
   * - offset \|mean\| + 3 sigma (nA), tt, ss_cold, ff_hot
     - 24.1, 32.4, 19.4
     - 31.3, 46.3, 35.5 (40 seeds each)
     - 0.67 to 1.5; ff_hot is a listed miss
   * - two-path gain, f-3dB (kHz), peaking (dB), tt
     - 0.500, 170, 0.25
     - 0.490, 175, 0.07 (ac)
     - 10 %, 0.67 to 1.5, 1 dB
   * - noise at 10 kHz and zero input (pA/rtHz), tt
     - 1.960
     - 1.875 (``.noise``)
     - 0.67 to 1.5
   * - margin of the feeds of b, and d3 (mV, V), ss_cold and u = +400 nA
     - 30, 0.510
     - 21, 0.573 (operating point)
     - 20 mV; nodes a, b, c within 10 mV, d3 up to 70 mV low

The two-path row was run again on the per-node poles of the class-A baseline (below, "The baseline's
two-path model"). The estimate
now reads 207 kHz and 0.31 dB against the same run's 175 kHz and 0.07 dB. Each path alone lies
within 4 % of its own -3 dB frequency in the run (124 kHz against 119 kHz for squarer 3, 107 kHz
against 107 kHz for squarer 1), so the difference of two nearly equal paths carries the error.

The device shares of the noise agree one by one within a few percent (MB2 0.82 against
0.81 pA/rtHz, MC0 0.81 against 0.80). The offset means are the weak part. The estimate's mean terms
(the drain voltages of the copies and of the loop devices) give -6.8 nA at tt where 40 seeds average
-10.7 nA. At ff_hot the sink MS1 keeps 24 mV above its knee at zero input, and its copy error there
(-14.9 nA in a run with only the sink mismatched) is far beyond the cascode term of the estimate
(-0.5 nA). The offset figure at ff_hot therefore reads 0.55 of the run's, and
``test_offset_figure_against_forty_seeds[ff_hot]`` stays in as a listed miss. Copies near the edge
of saturation (MB1 and MC2 at ss_cold) read their gds at 0.6 V as well, which makes their terms
small by about two.

The table holds 10 um fingers, so MN (0.5/0.13 um) reads 50 mV to 65 mV low in vgs, and with it d3.
The stack entries on d3 carry that error: at ff_hot and u = -400 nA the estimate gives -116 mV under
the sink where the operating point gives -81 mV by the model's saturation voltage. Both say that the
sink leaves saturation there, and the squarer study must answer for it.

The class-A baseline
--------------------

``gauge_quad/candidates/class_a.toml`` is the baseline of the architecture: three of the squarers
above, input splitters that feed u + IC, IC drawn as 17:6 of IB, the 2:1 pedestal mirror, and the
outputs of squarers 1 and 2 taken off the output node through NMOS copies.
``python -m gauge_quad.sizing class_a`` on the commit that took in the fresh review below gives:

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - Row
     - Figure
     - Limit
     - Worst at, and why
   * - supply_current
     - 29.1 uA (25.5 uA at 200 nA, 18.8 uA at zero input)
     - 3 uA
     - tt, Ix = Iy = +200 nA, at ``ib`` = 240 nA. Every squarer draws u + IC, 4 IB and I4 three
       times each through its mirrors.
   * - output_offset
     - 58.0 nA
     - 6.4 nA (8 nA less 20 %)
     - ss_cold. 53 random terms of 0.4 uA to 1 uA weight, sigma 16.1 nA, and +9.7 nA of drain
       terms. The sinks of 4 IB and the splitter copies weigh most.
   * - stack
     - -116 mV
     - 0
     - the sink under d3 at ff_hot and u = -400 nA, which the comparison squarer also shows. The
       feeds of b keep 30 mV at ss_cold.
   * - bandwidth
     - 0.122 MHz
     - 1 MHz
     - ff_hot, Iy with Ix = -200 nA. The refc mirrors (3 x 2400 um^2 of gate at u + IC) and the
       compensated loop set poles near 0.1 MHz to 0.2 MHz.
   * - peaking
     - 0.67 dB
     - 2 dB
     - the slow poles keep the two paths alike.
   * - output_noise
     - 6.2 pA/rtHz
     - 1 pA/rtHz (stretch)
     - sf_hot at full input. The 4 IB sinks and feeds and the refc diodes lead.
   * - bound
     - 0.15 MHz per uA
     - none
     - a loop device given an equal share of 53 random terms needs 15060 um^2. The squarer alone
       (14 terms) gives 0.59 MHz per uA.

On the per-node poles of the drawn multiplier, class_a reads 0.151 MHz and 0.58 dB.

The straightforward form misses supply by a factor of about ten, offset by about nine and bandwidth
by about eight, which is what the review of the plan foresaw for the supply and the bound. The
squarer study works from these figures.

The plan's 0.77 MHz per uA for 16 terms is not the same sum. The formula of ``bound`` with the
plan's inputs (PMOS, 400 nA of weight, 16 terms) gives 1.03, 0.80 and 1.20 MHz per uA at tt,
ss_cold and ff_hot with the whole 8 nA, and 0.66, 0.51 and 0.77 MHz per uA with a fifth kept back,
which is the budget that ``sizing`` uses. These numbers come from the fresh review below.

The baseline's two-path model
-----------------------------

This section is the record of how the two-path model was placed against the class-A baseline with
gate-offset trims, which ``xschem/multiplier.sch`` drew and ``gauge_quad/candidates/multiplier.toml``
described up to commit 2731022. Both now hold attempt 3 of the squarer study ("Multiplier"), and
the baseline's files are in git history at that commit. Its poles were placed against a scratch AC
run of the schematic netlist (``build/netlist/multiplier.spice``, from commit
6a1dbe9) at tt with the corner models that ``corner_deck`` of ``tests/multiplier_runs.py`` loads,
50 fF on ``ix`` and ``iy``, ``iout`` held at vdd/2 by a voltage source, ``ib`` from an ideal 200 nA
source, and every trim code at 16. The run printed the AC voltage of every node on the signal path
and the current of each squarer's output copy, so each stage could be compared with its own entries.
A second run added the model's well junctions at a, b and c of each squarer as fixed capacitors,
because the schematic holds none. One entry stands for each node:

.. list-table::
   :header-rows: 1
   :widths: 26 40 17 17

   * - Entry
     - Node
     - Iy = +200 nA, squarers 3 and 1 (MHz)
     - Iy = -200 nA
   * - splitter, nodes ix and xx
     - the input's stacked diode, both paths. Node xx carries the gates of MX, MX1 and MX3 (11 pF),
       and ix adds its own time constant at the stack's resistance.
     - 0.165
     - 0.165
   * - copy cascodes
     - xmx1 and xmx3, the sources of the copies' cascodes, both paths
     - 1.70
     - 1.70
   * - node refc
     - the gates of MC0, MC1 and MC2 (23 pF)
     - 0.136, 0.111
     - 0.082, 0.111
   * - node a, node b
     - the loop's input nodes with their wells
     - 2.55 and 7.4, 1.94 and 6.5
     - 1.30 and 5.7, 1.94 and 6.5
   * - loop through d3
     - the loop that holds M3 at 4 IB, integrating on CC, with nodes p (MP, MF and MO gates) and c
       (M4's source and well, M3's gate) inside it
     - 0.252 over 1.49 and 1.73, 0.236 over 1.10 and 1.04
     - 0.193 over 0.72 and 0.47, 0.236 over 1.10 and 1.04
   * - node sum, node xs
     - the output mirror of squarers 1 and 2, path 1 only
     - 0.47 and 0.71
     - 0.35 and 0.53

Four things had been missing. The output mirror was taken on 4/10 um fingers, whose W/L is four
times that of the drawn 2/20 um. At 1.1 uA these devices work in moderate inversion, so gm read 38 %
high and the gate capacitance 40 % low, and the upper diode's source, which follows at about half the
swing, was left out. Its one pole read 0.77 MHz where the run shows two near 0.4 MHz and 0.7 MHz.
Nodes p and c of the loop were left out, and the loop devices were given gm times n at their
sources, although their wells sit on those sources. The copies' cascode sources were missing too.

The estimate against the scratch runs, tt, codes at 16:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Case
     - Estimate (before this change)
     - Scratch AC, as drawn
     - Scratch AC, wells added
   * - Ix, Iy = +200 nA
     - 0.261 MHz, 2.55 dB (0.157 MHz, 0.53 dB)
     - 0.238 MHz, 2.26 dB
     - 0.242 MHz, 2.49 dB
   * - Ix, Iy = -200 nA
     - 0.095 MHz, 0.00 dB (0.110 MHz, 0.07 dB)
     - 0.105 MHz, 0.00 dB
     - 0.109 MHz, 0.01 dB
   * - Iy, Ix = +200 nA
     - 0.261 MHz, 2.55 dB
     - 0.238 MHz, 2.26 dB
     - 0.242 MHz, 2.49 dB
   * - Iy, Ix = -200 nA
     - 0.095 MHz, 0.00 dB
     - 0.105 MHz, 0.00 dB
     - 0.109 MHz, 0.01 dB

The same scratch deck as drawn at ss_cold gave 0.265 MHz and 2.09 dB at +200 nA and 0.120 MHz at
-200 nA (estimate 0.308 MHz, 2.23 dB and 0.118 MHz), and at ff_hot 0.229 MHz and 2.71 dB, and
0.098 MHz (estimate 0.227 MHz, 2.81 dB and 0.080 MHz). The paths alone follow the run within 20
degrees of phase up to 300 kHz. With both paths near 0.1 MHz, the peaking at +200 nA comes from
squarer 1's path, which the output mirror makes the slower, against the larger gain of squarer 3.

Distortion
----------

``distortion`` drives one input with 200 nA at 50 kHz while the other is held, and runs both paths
of the two-path model in time. A path runs the lags of the nodes that carry the squarer's input
current first (``carries = "input"``), then the squarer's static law, and then the lags of the
nodes that carry its output. The law and every pole are worked out at 25 input levels over the
swing. The law is read between them by the parabola through the three nearest levels, and a pole by
a straight line. A node's conductance is the gm of the device that passes the node's own current,
so each pole is read at the current that the lag's output stands for at that instant, not at its
input. A lag on the output finds its level back through the law, which must be monotonic over the
swing. Such a lag distorts by itself, as a diode-connected node does, and the two paths do not
cancel what one of them adds. The splitter's nodes carry IC plus the driven input, which a
candidate names ``drive`` (zero everywhere outside this run, so the AC response is unchanged).

A plain lag is stepped exactly for a fixed rate and an input that moves linearly over the step, at
the mean of the rates before and after it. A loop is stepped by fourth-order Runge-Kutta in as many
parts as its fastest rate needs, each state at the rate of its own value. The run takes 128 steps a
period over six periods from rest, and THD = sqrt(A2^2 + ... + A9^2)/A1 is taken over the last two,
with A1 the output's own fundamental. The ideal product at the run's ``ib`` is printed beside it.
Twice the steps, twice the periods or twice the levels move the figures by less than 0.5 %.

A gate-offset code c multiplies I4 of each trimmed squarer by exp((c - 16) step/(n UT)), with n of
M1 at the held input and UT at the corner, and every name worked out from I4, such as node c and the
loop's poles, follows it. A current code multiplies I4 by 1 + (c - 16) step. The figures run every
code at 16, where the model finds them, at 0 and at 31, each input driven, at every corner:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - Runs
     - Estimate for the class-A baseline
   * - ``thd``
     - ``ib`` = 200 nA, the other input at +200 nA
     - 12.6 % at ff_hot, codes at 31 (8.5 % to 12.6 % over the corners and codes)
   * - ``thd_ib``
     - ``ib`` = 160 nA and 240 nA, the other input at -200 nA
     - 13.1 % at ff_hot, 160 nA, codes at 0 (7.6 % to 13.1 % at 160 nA, 3.0 % to 6.3 % at 240 nA)

Where the harmonics come from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first form of the estimate put every lag on I4 after the law, read each pole at the driven
input and held the splitter's pole at IC. It gave 1.7 % at tt where the thd bench gives 10.3 %. We
found the cause with scratch runs of the thd bench on the schematic (``corner_deck("thd", ...)`` of
``tests/multiplier_runs.py`` on commit 5da10e2), with zero-volt sources in the drains of MO, M1 to
M4 and MC1 of each squarer, of MX1C, MX3C and MOBC, and the node voltages saved. The runs that
vary frequency or amplitude skip the trim search and hold every code at 16, which the search finds
at tt. What they show at tt, 50 kHz:

- The output's second harmonic (11.7 nA on a fundamental of 115 nA) is the difference of two of
  about 29 nA, one in MO of squarer 3 and one in MOBC, the copy of squarers 1 and 2. They lie 23
  degrees apart at 100 kHz, 16 degrees of it from the output mirror.
- The input current of each squarer (the drain of MC1) already carries 10.4 nA of second harmonic
  in squarer 1 and 8.6 nA in squarer 3, and the splitter's copies carry 5.1 nA. The refc diode
  (23 pF of gate) and the splitter's diode xx (11 pF) each form a pole that follows their own
  current. Squared, and weighted by the unequal gains of 1.91 and 1.41, this does not cancel.
- The same lags as fixed poles give 6.4 % in the first form. Read at the driven input and put on
  I4, their moving poles added a second harmonic that cancelled most of it.
- THD rises with frequency and about linearly with amplitude, so the distortion is dynamic.
- No node slews. d3 moves 25 mV at 50 kHz, which asks 42 nA of CC against the 800 nA of its sink.
  The least loop current at tt is 196 nA (M4 of squarer 1). At ss_cold, 160 nA and codes
  at 18, M4 of squarer 3 falls to 19 nA and M2 to 79 nA, which adds third and fourth harmonics of
  2.4 nA and 3.1 nA.
- Node g, which RG holds at about 2.2 Mohm, moves 19 mV at 50 kHz, as node c of squarer 2 shows.
  Squarer 2, whose input is held, follows it with 5.1 nA of fundamental and 1.1 nA of second
  harmonic. The model has no node g.

Each stage of the estimate against the run, tt, Ix driven, Iy = +200 nA, codes at 16, amplitudes
of the fundamental and the second harmonic in nA:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Current
     - Scratch run
     - Estimate
   * - splitter copy (MX1C), after the copy cascodes
     - 190.7, 5.13
     - 191.0, 4.84
   * - input of squarer 1 (MC1), after node b
     - 177.3, 10.38
     - 173.3, 10.40
   * - input of squarer 3 (MC1)
     - 181.7, 8.59
     - 178.8, 7.81
   * - output of squarer 3 (MO)
     - 338.5, 28.9
     - 340.9, 29.2
   * - squarers 1 and 2 after the output mirror (MOBC)
     - 247.9, 29.9
     - 243.8, 29.9
   * - iout
     - 115.1, 11.74
     - 123.6, 13.20

THD of the scratch runs against the estimate, at the codes that the bench finds (tt 16, ss_cold
18, ff_hot 15, sf_hot 17, fs_cold 16) unless given:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Scratch run (%)
     - Estimate (%)
     - First form (%)
   * - ``thd``, tt
     - 10.32
     - 10.82
     - 1.67
   * - ``thd``, ss_cold, ff_hot, sf_hot, fs_cold
     - 8.29, 10.98, 11.98, 8.48
     - 8.57, 12.55, 12.30, 8.78
     - 1.54, 2.15, 2.07, 1.46
   * - tt at 5 kHz, 20 kHz, 100 kHz
     - 1.07, 4.09, 11.03
     - 0.75, 4.16, 11.81
     - 0.39, 1.28, 1.96
   * - tt, 100 nA instead of 200 nA
     - 5.07
     - 5.28
     - 0.76
   * - ``thd_ib``, ss_cold, 160 nA, codes 18, 0, 31
     - 6.30, 7.60, 5.72
     - 8.53, 10.12, 7.62
     - 17.12, 18.60, 16.11
   * - ``thd_ib``, ss_cold, 240 nA, codes 18, 0, 31
     - 11.44, 9.64, 13.12
     - 3.14, 3.27, 3.04
     - 3.38, 3.38, 3.42
   * - the same at vdd = 1.2 V, codes 18, 31
     - 3.29, 2.73
     - 3.14, 3.04
     - 3.38, 3.42

At 50 kHz the ``thd`` estimate holds within 1.15 of the runs at every corner, and the ``thd_ib``
estimate at 160 nA within 1.4. At 160 nA the estimate puts more into the third and fourth harmonics
than the run (4.1 nA and 4.7 nA against 2.4 nA and 3.1 nA at codes 18). At 5 kHz it reads 0.7 of
the run, whose static law is not exactly the candidate's.

At 160 nA and codes at 0, squarer 3 runs I4 down to 4.1 nA and I1 down to 53 nA in the model,
where node refc falls to 16 kHz. This is finding T2. The estimate now puts it at 10 % to 13 % over
the corners, against 18 % in the first form. The fundamental at 50 kHz reads 1.2 to 1.4 times the
ideal product at ``ib`` = 200 nA, because the response rises towards its peak near 87 kHz. That
gain error is not part of THD.

At ss_cold and 240 nA the estimate reads a quarter of the run, and that is not a lag. At 5 kHz the
run still gives 4.7 % (estimate 0.25 %), and with vdd alone raised from 1.08 V to 1.2 V it falls to
2.7 % to 3.3 %, which the estimate matches. At 1.08 V node b of squarer 1 sits between 0.97 V and
1.02 V, so MC2 and MB1 keep 61 mV to 111 mV and leave saturation. At 5 kHz M2 then carries 47 nA
less than M1 and swings 0.89 of M1's swing. The candidate's law holds I2 = I1, and its b reads
0.93 V there, mostly because g is held at 0.218 V where RG, fed 3/17 of IC, gives about 0.28 V at
240 nA with the ss_cold sheet resistance. The two-path lag model cannot give this loss of
headroom, and the stack row, judged at 200 nA, does not catch it either. The ``thd_ib`` estimate at
240 nA is therefore low by a factor of about four at ss_cold, and the bench's figure stands there.

``tests/test_sizing.py`` holds the distortion of one pole in squarer 3's path against the closed form
of the ideal law, \|H3(2w) - 1\| A^2/(8 IB) over A/(2 IB) \|(Y + IC) H3(w) - IC\| for Ix = A sin(wt)
and Iy = Y, within 0.5 %. The same pole on the input gives \|H3(w)^2 - 1\| A^2/(8 IB). A shared lag
whose pole follows its own current, p0 (1 + y/IC), gives a second harmonic of
Y/(2 IB) A^2/(2 IC) \|H(w) (1 - H(w)) H(2w)\| to second order, which the test holds within 1 % at
A = 20 nA. A pole read at the lag's input instead would lose the factor H(w).

Mirror lengths
--------------

``Table.flicker_length`` gives the shortest length of the table at which a device of a given type,
width and current has no more flicker noise at 10 kHz than white noise, from the table's
``noise_flicker_wl`` and ``noise_white``. A length at which the current a square falls outside the
table is passed over. The noise figure lists every noise source of a size other than the loop
devices against it, at the greatest current over zero and full input and at the corner that needs
the longest device. For the class-A baseline as drawn up to commit 2731022:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Devices
     - Drawn L
     - Needed L
     - At
   * - MO and MF (2/8 um twice)
     - 8 um
     - 10 um
     - 1168 nA, tt. Flicker is 0.98 of white noise as drawn, between the table's 5 um and
       10 um, so the check asks for 10 um.
   * - MOBC and MOB (2/20 um, taken as 4/10 um)
     - 20 um
     - 2 um
     - 1469 nA, tt
   * - pedestal mirror (6/8.3 um)
     - 8.3 um
     - 5 um
     - 400 nA, ss_cold
   * - MC0 to MB2, MS0 and MS1, the trim units
     - 10 um
     - 0.5 um
     - up to 967 nA, tt
   * - splitter copies, MNF
     - 10 um, 2 um
     - 0.13 um
     - 967 nA and 33 nA, tt

Fresh review
------------

The change went to a fresh review, given the issue's requirements and the change only. It ran both
candidates, the change's tests and its own ngspice cases on the squarer's netlist. Its scripts are
scratch work and are not kept. What it found, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 24 50 8 18

   * - Finding
     - Case
     - Severity
     - State
   * - Offset mean two to five times small
     - 40 seeds a corner gave means of -10.7, -21.5 and -17.9 nA against -5.4, -8.5 and -3.6 nA.
       The quad's own drain voltages (-3 nA to -4 nA) had no term, the sink's drain term used a
       wrong gate voltage, and gds is read at 0.6 V.
     - high
     - partly closed. A term for the loop devices' drain voltages is added and the sink's gate
       voltage mended. The figure now holds within 0.67 at tt and ss_cold. At ff_hot it reads
       0.55, a listed miss with a test.
   * - d3 about 0.2 V low
     - MN (0.5/0.13 um) was taken as 1.92/0.5 um, so M3's margin read 293 mV where the run had
       36 mV at sf_hot and u = +400 nA.
     - high
     - partly closed. The table now holds NMOS at L = 0.13 um and MN is taken as drawn. d3 still
       reads 50 mV to 65 mV low from the narrow finger, and the stack test checks d3.
   * - Loop pole two to eight times fast
     - The pole left out that M2 takes up at b what M3 gives.
     - medium
     - closed. The factor gms(M2)/(gms(M2) + gms(M3)) is in both candidates.
   * - Shared diodes counted as pairs
     - MC0 weighs 787 nA and MB0 399 nA in runs that move one gate, against 566 nA and 1119 nA
       from the pairs.
     - low
     - closed. One term a device, with the weights that the runs gave within 3 %.
   * - Supply bias left out
     - Without ``[supply_bias]`` the supply was judged at 200 nA, and with ``ib`` alone IC stayed
       at 566 nA.
     - low
     - closed. ``[supply_bias]`` is required and the later bias entries are worked out again.
   * - A bias name hides a name of the sizing
     - ``vdd = 1.2`` in ``[bias]`` held 1.2 V at every corner.
     - low
     - closed. Such names are refused.
   * - Power tower
     - ``9**9**9`` ran for more than 20 s.
     - low
     - closed. A power must be a number up to 4.
   * - Tied cases
     - The worst two-path case followed the order of the list when two cases tied.
     - low
     - closed. Ties go by corner, name, case and input.
   * - The bound against the plan's 0.77 MHz per uA
     - See above.
     - low
     - written down above.
