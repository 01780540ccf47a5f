Own layout checks
=================

``gauge_quad.rules`` measures three rules on a GDS with KLayout's region API. It shares no code
with the kit's DRC deck, so a slip in either shows up as a difference between them. The limits
come from the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and 7.2).

.. code-block:: sh

   python -m gauge_quad.rules build/gds/tlquad.gds [--map ihp-sg13g2] [--top CELL]
   make rules        # every layout that the build makes

Each violation is printed with its rule, layer and place in um, each file with its count, and the
last line gives the total. The command exits with 1 on a violation. It exits with 2 and an error
message, never a count, on a file that is missing or unreadable, a file with no top cell or with an
empty one, a file with none of the map's layers, several top cells without ``--top``, a layer map
other than ``ihp-sg13g2``, and a group mark that is garbled or stands under another attribute. ``make test`` runs it after the Python tests, so a violation fails CI.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 12 50 14

   * - Rule
     - Measured
     - Limit
   * - LU.b
     - Every part of N+ Activ on the substrate lies within reach of a contacted substrate tie.
     - 20 um
   * - M1.e
     - Metal1 space beside a part wider than 0.30 um, over a parallel run above 1.0 um
     - 0.22 um
   * - M1.f
     - Metal1 space beside a part wider than 10 um, over a run above 10 um
     - 0.60 um
   * - Mn.e
     - Metal2 to Metal5 space beside a part wider than 0.39 um, over a run above 1.0 um
     - 0.24 um
   * - Mn.f
     - Metal2 to Metal5 space beside a part wider than 10 um, over a run above 10 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2 space beside a part wider than 5 um, over a run above 50 um
     - 5 um
   * - ring
     - Every marked matched group lies inside the hole of one closed, contacted tie ring of its kind.
     - no gap

The layers are derived as the kit's layer table defines them. N+ Activ is Activ outside pSD and
nSD.block (7/21, not the nSD drawing layer 7/0). The substrate is the layout's extent outside NWell and PWell.block. A substrate tie
(ptap) is p+ Activ on the substrate and a well tie (ntap) is N+ Activ inside NWell, and either
counts only where a contact lands on it, because a tie without a contact ties nothing. Tie shapes
that touch only at a corner are kept apart.

For LU.b the ties are grown by a 256-sided polygon inscribed in a circle of 20 um and rounded
inwards, and every piece of N+ Activ left outside may hold a violation. A piece that also lies
inside the same growth by a circumscribed polygon, rounded outwards, is within 3 nm of the limit, and
its farthest point decides. The farthest point is searched along every edge of the piece, because
between two ties the distance peaks inside an edge and not at a corner. Each violation is reported
at that point, with its distance to the nearest tie.

For the spacing rules, the wide parts of a layer are what an opening by half the width keeps, so a
line of exactly 0.30 um is not wide and one of 0.31 um is. Every space under the limit between the
layer and its wide parts is found by projection, and the pieces that touch are joined. A joined
stretch longer than the run is a violation, and the message gives its length as the run. A line
that steps or carries landings along a wide one is therefore judged over its whole length, not edge
by edge as the kit's deck does. The check is not shielded, because the edge of one wide line would
otherwise hide a second wide line beside it. Edges at 45 degrees are judged pair by pair.

Group marks
-----------

The generators mark every matched group (a mirror, a pair, each well of a quad and the quad as a
whole) by a GDS property on the group's instances, attribute 1 with the value
``gauge_quad.group TIE N``. ``TIE`` is ``ntap`` or ``ptap``, the ring that must enclose the group,
and ``N`` tells the groups of one parent cell apart. ``guard.group`` hands out the property, and
``device.finger_row`` puts it on every finger, dummies included. The mark is made before the ring
is drawn and apart from it, so a generator that loses its ring still leaves the mark for the check
to find. Properties are ignored by the kit's deck, by Magic and by Netgen, so the marks change
neither DRC, LVS nor extraction.

The ring check takes the boxes of a group's instances in top-cell coordinates and looks for the
innermost polygon of contacted tie of the group's kind that is closed about a hole and whose outline
holds them all. That ring must hold no Activ but the group's, so that it is the group's own, and
its Metal1 must be closed about the group as well. A ring with a gap of one grid step, or with two
sides that meet at a corner, has no hole, so it fails. A tie bar across the ring, which makes two
holes, is accepted.

The check does not bound how far the ring lies from its group, so a group that lost its own ring
inside a larger ring of its kind that holds nothing else passes. It counts a ring with one contact
as contacted, and it counts a group whose instances lie in different parent cells as one group a
parent. LU.b measures each violation against every tie edge in Python, so its time grows with the
product of the two counts (about 14 s for 1000 violations).

Against the kit's deck
----------------------

``tests/test_rules.py`` runs the kit's KLayout deck (``ihp-sg13g2.drc``, tables ``metal1`` and
``latchup``) on two of its cases. On a Metal1 space of 0.21 um beside a 0.31 um line over 1.01 um,
and an N+ island 20.1 um from its tie, both the deck and the own check report one M1.e and one LU.b
violation, at the same places. The second case holds three N+ areas that the own check flags and the
deck passes, and the test asserts both answers:

- A bar from 10 um to 30 um off its tie. The deck flags an N+ polygon only when it misses the grown
  ties altogether, while the rule asks for every part of it.
- An island 5 um from a tie without a contact. The deck takes any p+ Activ on the substrate as a tie.
- An island 21 um from a tie's corner at 22.5 degrees. The deck grows the ties in 0.5 um octagon
  steps, which reach 21.6 um in that direction.

In the fresh review below, the kit's runner also passed two wide Metal1 lines 0.20 um apart, and
the same on Metal3, at M1.f widths and on TopMetal2, because its space check is shielded by the
wide line's own edge. The own check flags all four.

The deck is run with ``no_feol`` and ``no_beol`` set, because it otherwise runs every table
whatever ``tables`` says and stops on derivations that only its main table makes. Its M1.e and M1.f
messages print half the width of the rule (0.15 um and 5 um), since the deck halves the width before
it sizes with it. The own check has no such slip in its messages.

Removed guard ring
------------------

The fault ``guard_ring_removed`` of ``signoff/primitives.toml`` is the patch
``tests/faults/guard_ring_removed.patch``, which takes the ring call out of ``mirror.mirror``. The
sign-off tool applies it to a copy, rebuilds the layouts and runs ``make rules``, which must pass on
the clean copy and fail on the patched one with the ring message. In ``signoff run
signoff/primitives.toml`` on the commit that added the check, the fault item passed, with ``make``
exiting with 2 and the message "is not enclosed by a closed, contacted ntap ring" printed for
``mirror12``. The same patch applied with ``patch`` to a copy of the layout code also left ``cascode12``
without its ptap ring, which the check reported together with 22 LU.b violations, since that mirror
then has no substrate tie at all.

Built layouts
-------------

``make rules`` on the commit that took in the fresh review reported no violation in ``mirror12``,
``tlquad`` and ``cascode12``, with 1, 6 and 1 matched groups.
