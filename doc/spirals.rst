Spirals on SKY130
=================

Design
------

Every spiral of the input stage is a square spiral on met5 with a met4
underpass, given by four numbers: turns n, width w, spacing s and inner diameter
d. It comes in three kinds, which share these numbers and the path of the turns.

=======  ======================================================================
Kind     Construction
=======  ======================================================================
plain    met5 turns over the bare substrate
shield   plain turns over a patterned ground shield of li1
stack    met4 under the met5 turns along their path, joined by via4
=======  ======================================================================

The sizer designs all three kinds for each of Lg1, Ls1 and Ld1, each with its own
model and under the same rule that the spiral resonates at 2.5 times the band
centre or above. It tunes the stage again with each candidate and keeps the kind
that gives the stage the least noise figure at slow_hot with the reference at
0.9 of nominal. A candidate that leaves the input match worse than -12 dB or the
gain under 0 dB at any corner is rejected, as in the sizer's scan. A shielded or
stacked spiral replaces the plain one only when it lowers that noise figure by
0.05 dB or more, since a smaller gain does not pay for the capacitance that it
adds to the match and the tank. The report prints the three candidates of each spiral with their Q at
tt and slow_hot, their self-resonance, the stage noise figure and the worst S11
and least gain that each gives. The sizer does not compute the stage's stability
factor. A lower-loss drain spiral raises the gain, and the stage's mu is judged
by ``signoff`` in the row ``stage1_supply_mu``.

Plain spiral
------------

The lumped model has the series inductance of the current-sheet expression of
"Simple Accurate Expressions for Planar Spiral Inductances" (Mohan et al.), the
series resistance of the met5 turns and the met4 underpass as instances of the
kit's own metal resistor models with skin effect, the underpass crossing
capacitance, and an oxide capacitance of half the met5 area and fringe
capacitance at each terminal. The fringe is taken along the outer and inner
edges of the winding. The oxide capacitance runs to a substrate node, which
reaches the bulk through the substrate resistance and capacitance of "On-Chip
Spiral Inductors with Patterned Ground Shields for Si-Based RF ICs" (Yue and
Wong, its section on the physical model). The kit gives no substrate resistivity,
so the substrate branch rests on an assumed 10 ohm cm and a depth of 50 um.

Every capacitance per area and per length comes from Magic's extraction style
for the corner's cap setting. The model include learns the setting from the
kit's ``sw_cap_mim_ca``, which the library of each cap corner sets.

=====================  ===========  ===========  ===========
Capacitance            low cap      nominal      high cap
=====================  ===========  ===========  ===========
met5 area, aF/um2      5.56         6.32         7.76
met5 fringe, aF/um     34.65        38.85        44.91
met5 over li1, aF/um2  6.97         8.03         9.48
met5 fringe to li1     37.24        41.15        47.09
met4 area, aF/um2      7.28         8.42         10.7
met4 fringe, aF/um     32.39        36.68        42.40
=====================  ===========  ===========  ===========

The project's extraction uses Magic's nominal style at every corner, so the
extracted stage carries nominal spiral capacitance at slow_hot and fast_cold.

Shielded spiral
---------------

The shield lies on li1 under the whole square of the turns and 3 um beyond their
outer edge. It is cut into four sectors along the diagonals. In each sector the
strips run across the turns above them, so that no strip carries a current
along a turn. Strips are 2.0 um wide with 0.5 um slots, on one pitch from the
spiral's centre. Their ends are square and stop one slot past the diagonal, so
strips of neighbouring sectors stay 0.5 um apart and both DRC decks see only
right angles. Each strip ends on a frame 4 um wide of li1 under met1, joined by
mcon along its length. The frame runs round the shield with one gap of 5 um in
its top side at the left corner, so that no conductor of the shield closes a
loop round the spiral's centre. The strips of the top sector that would end in
the gap are left out. The frame's lower right corner sits on the spiral's p+ tap,
a single spot, which is the shield's only tie to vss and carries the bulk pin.
Shield and frame stay within 7 um of the turns, inside the 10 um keep-out of the
spiral layout check.

In the model the shield replaces the substrate branch, as in the section of
Yue and Wong on the patterned ground shield. The oxide capacitance at each
terminal becomes half of the met5 capacitance to li1 under the strips, to the
substrate under the slots, and the met5 fringe to li1. The substrate node
reaches the bulk through the shield's own resistance alone. With a the outer
half side of the turns, r = a - d/2 the depth of the winding, m the 3 um margin,
p the strip pitch and rho the strip's resistance per length, a strip at x under
one side picks up current evenly over l(x) = a - max(d/2, \|x\|) and carries
all of it over the margin. Summed over the strips of the four sectors, its loss
over the square of the whole current gives

    R_strips = rho p [d (r^3/3 + m r^2) + r^4/6 + 2 m r^3/3] / (4 r^2 (d + r)^2)

The frame is an open ring tied at the corner opposite its gap. Each half carries
half the current over two sides, picked up evenly, so the frame adds a sixth of
one half's met1 resistance. The li1 under the met1 is left out, about 1 % of it.
On the Lg1 geometry of the first release the strips give 0.49 ohm and the frame
2.35 ohm at tt, against a substrate branch of about 140 ohm, and a sum over the
drawn strips agrees with the closed form within 2 % (tests ``spiral-shield-2`` and
``-3``).

Stacked spiral
--------------

Met4 runs under the met5 turns at the same width and is joined to them by via4
along each side. Where the met4 underpass crosses a turn, the turn's met4 is cut
over the underpass width and 0.4 um on each side, the met4 spacing for wide
metal, and the turn is met5 alone there. The underpass stays on met4.

In the model the turns' resistance is a met5 and a met4 instance of the kit's
resistor models in parallel over the turns' length less the cuts, in series
with a met5 instance over the cuts and the met4 instance of the underpass. The
oxide capacitance is met4's area and fringe capacitance to the substrate with
met5's fringe, which Magic counts over met4 too. The substrate branch is that of
the plain spiral.

Device line
-----------

The schematic's device line of every kind is one ``inductor2`` line with ``w``,
``s``, ``d`` and ``nr_r``. A shielded spiral adds ``shield=1`` and a stacked one
``stack=1``. The model include refuses both on one line. All three kinds have the
same elements in the include, because ngspice's ``.if`` stops on the kit
library's own parameters. An element that a kind does not have is left open by
a length of 1e15 um or a capacitance of 1e-21 F, or shorted by a length of
1e-6 um.

Drawing and checks
------------------

The drawer draws each kind from the same numbers, and the shield from
``lnasize::spiral::shield``, which the model's resistance also reads. A stacked
spiral's via4 is drawn as one area over each piece of met4, which Magic cuts
into an array. Two arrays that meet put cuts too close for the KLayout deck, so
each corner's via4 belongs to the side across it, and an upright side's area
stops one via4 spacing short of the corners.

The spiral layout check reads the kind back from the drawn shapes and the
shield's extent against the model's. It fails on any conductor of the spiral
cell, the bulk tap's metal included, that closes a loop round the spiral's
centre, alone or with others joined to it, on a shield that does not reach the
bulk pin and a p+ tap, and on a stacked side with more than 3 um of met4 bare of
via4.

Magic's capacitance of a drawn spiral cell stands against the model's 2 Cox + Cs
at 1.14 for Lg1 drawn shielded, 0.94 for Ls1 drawn plain and 1.06 for Ld1 drawn
stacked, the committed design's spirals (test ``extraction-capacitance-2``). On a spiral much smaller than its strip
pitch, such as one turn of 1.6 um round a 4.8 um hole, the strips stop short of
the diagonals over most of the turn, and the model's cover of 0.8 overstates the
shield.

The project's extraction takes each spiral out as its device line, with the
metal capacitance from Magic's extraction of the spiral cell alone split into
halves at its terminals. Only capacitors that touch the spiral's own terminals
count, so the shield's capacitance to the substrate is left out. For a plain or
stacked spiral the halves reach the bulk through the model's substrate branch.
For a shielded one they reach it through the model's shield resistance.
