Sizing
======

``gauge_quad.sizing`` turns a candidate into the six figures that pull against each other in the
multiplier: supply current, output offset, stack headroom, the two-path bandwidth and peaking,
output noise, and the bound between offset and speed. Each figure is printed beside its row of the
multiplier's specification, with the corner and input at which it is worst.

.. code-block:: sh

   python -m gauge_quad.sizing class_a      # a name in gauge_quad/candidates, or a TOML path

The corners, their supplies and temperatures, and the rows are read from the locked limits file of
the multiplier, so nothing of the specification is typed into the code.

Device table
------------

Every device figure comes from ``gauge_quad/devices.csv``, which ``python -m
gauge_quad.characterise`` writes from the kit's PSP models in ngspice (50 runs, about 4 s). It
holds sg13_lv_pmos and sg13_lv_nmos at the five corners, at L of 0.5, 1, 2, 5 and 10 um with one
finger of W = 10 um, and at drain currents of 0.1 nA to 10 uA a square, with |VDS| = 0.6 V.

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
     - the |VDS| at which the current reaches 95 % of its value at 0.6 V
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
``vdsat`` of a size and a current, and ``well`` of an area and an edge. The entries are:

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
     - the conductance and capacitance of a signal node
     - the two-path response for each input with the other at +200 nA and -200 nA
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

The straightforward form misses supply by a factor of about ten, offset by about nine and bandwidth
by about eight, which is what the review of the plan foresaw for the supply and the bound. The
squarer study works from these figures.

The plan's 0.77 MHz per uA for 16 terms is not the same sum. The formula of ``bound`` with the
plan's inputs (PMOS, 400 nA of weight, 16 terms) gives 1.03, 0.80 and 1.20 MHz per uA at tt,
ss_cold and ff_hot with the whole 8 nA, and 0.66, 0.51 and 0.77 MHz per uA with a fifth kept back,
which is the budget that ``sizing`` uses. These numbers come from the fresh review below.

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
