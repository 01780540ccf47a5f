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
branches or devices. The weights are worked by hand from I4 = I1*I2/I3 at zero input, with
I2 = (IC + 4 IB) - I3 taken from node b, and the noise gains likewise. The bound takes the heaviest
loop device term, gives it an equal share of the budget among all random terms, and returns the pole
per uA of a device of that area.

The comparison squarer
----------------------

``xschem/squarer_a.sch`` is one class-A squarer at the size of ``tlquad``, with every copy a
transistor. Node a is fed u + IC, node b u + IC + 4 IB, and d3 sinks 4 IB. The loop from d3 through
MN, MP and MF into c holds M3 at 4 IB, so M2 carries u + IC and MO copies I4 to the output. A
5.4 pF MIM capacitor on d3 keeps the loop stable (71 degrees of phase margin at tt and zero input,
46 degrees at sf_hot and u = -400 nA). ``gauge_quad/candidates/squarer_a.toml`` describes it, with
MN (0.5/0.13 um) taken at its W/L with L = 0.5 um, and each sink stack by its whole gate area.

``tests/test_sizing_compare.py`` compares each estimate with a simulation of the schematic at tt,
through the runners of ``tests/squarer_runs.py``. The figures below come from those runs on the
commit that added the module.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18

   * - Figure at tt
     - Estimate
     - Simulation
     - Test bound
   * - supply at u = +400 nA, and at 0 (uA)
     - 8.794, 5.297
     - 8.732, 5.277 (dc sweep)
     - 3 %
   * - offset sigma (nA)
     - 5.886
     - 6.878 (40 seeds)
     - 0.67 to 1.5
   * - two-path gain, f-3dB (kHz), peaking (dB)
     - 0.500, 206, 0.26
     - 0.490, 175, 0.07 (ac)
     - 10 %, 0.67 to 1.5, 1 dB
   * - noise at 10 kHz and zero input (pA/rtHz)
     - 1.960
     - 1.875 (``.noise``)
     - 0.67 to 1.5
   * - margin of the feeds of b at ss_cold and u = +400 nA (mV)
     - 30
     - 21 (operating point)
     - 20 mV, and nodes a, b, c within 10 mV

The offset means differ: the estimate's drain terms give -5.4 nA, while the 40 seeds average
-10.7 nA, because the estimate leaves out the quad's own law error. The device shares of the noise
agree one by one within a few percent (MB2 0.82 against 0.81 pA/rtHz, MC0 0.81 against 0.80).

The stack entry of the sink under d3 is pessimistic. MN at L = 0.5 um sits about 0.2 V lower than
the drawn 0.13 um device, so at ff_hot and u = -400 nA the estimate gives -264 mV where the operating
point gives -81 mV. Both say that the sink leaves saturation there, and the squarer study must
answer for it.

The class-A baseline
--------------------

``gauge_quad/candidates/class_a.toml`` is the baseline of the architecture: three of the squarers
above, input splitters that feed u + IC, IC drawn as 17:6 of IB, the 2:1 pedestal mirror, and the
outputs of squarers 1 and 2 taken off the output node through NMOS copies.
``python -m gauge_quad.sizing class_a`` on the commit that added the module gives:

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
     - 56.0 nA
     - 6.4 nA (8 nA less 20 %)
     - ss_cold. 41 random terms of 0.4 uA to 1 uA weight, sigma 16.3 nA, and +7.1 nA of drain
       terms. The sinks of 4 IB and the splitter copies weigh most.
   * - stack
     - -263 mV
     - 0
     - the sink under d3 at ff_hot and u = -400 nA (pessimistic, see above). The feeds of b keep
       30 mV at ss_cold.
   * - bandwidth
     - 0.131 MHz
     - 1 MHz
     - ff_hot, Ix with Iy = -200 nA. The refc mirrors (3 x 2400 um^2 of gate at u + IC) and the
       compensated loop set poles near 0.1 MHz to 0.5 MHz.
   * - peaking
     - 0.40 dB
     - 2 dB
     - the slow poles keep the two paths alike (pole ratio 1.21 to 1.39).
   * - output_noise
     - 6.2 pA/rtHz
     - 1 pA/rtHz (stretch)
     - sf_hot at full input. The 4 IB sinks and feeds and the refc diodes lead.
   * - bound
     - 0.20 MHz per uA
     - none
     - a loop device given an equal share of 41 random terms needs 11650 um^2. The plan's
       0.77 MHz per uA assumed 16 terms; the squarer alone (10 random terms) gives 0.82 MHz per uA.

The straightforward form misses supply by a factor of about ten, offset by about nine and bandwidth
by about eight, which is what the review of the plan foresaw for the supply and the bound. The
squarer study works from these figures.
