lna_sky130_stage1
=================

Design
------

``lna_sky130_stage1`` is the input stage of the SKY130 dual-CS amplifier for the
2400 to 2483.5 MHz band, sized by ``lnasize size --kit sky130 --band 2.4 --power 12``
and drawn in Magic from ``designs/sky130_2.4/stage1_sizes.tcl``. M1 is a common-source
nfet_01v8 whose whole input network, Lg1, Ls1, Cex1 and the input DC block with
their losses, is matched to 50 ohm. A mirror device copies the reference current on
``ibias``, and a 10 kohm poly resistor feeds M1's gate at the port side of Lg1. The
drain tank Ld1 is fed from ``vdd`` through 10 ohm of poly and bypassed by 10 pF, and
the supply is decoupled by 10.4 pF and damped by 80 pF in series with 3 ohm, so that
a supply wire of up to 1 nH leaves the stage's figures in place.

=================  ==============================================================
Part               Size
=================  ==============================================================
M1                 96 fingers of 5 um, L 0.15 um
mirror             11 fingers of 4.55 um, L 0.15 um
Lg1                5.03 nH, 5 turns, w 11.88 um, s 1.6 um, d 85.72 um, Q 5.05 at tt
Ls1                1.30 nH, 2 turns, w 49.25 um, s 1.6 um, d 140.08 um, Q 8.34 at tt
Ld1                4.92 nH, 5 turns, w 12.16 um, s 1.6 um, d 83.23 um, Q 5.09 at tt
Cex1               50 fF
input block        5 pF
output block       0.97 pF
=================  ==============================================================

The spirals are met5 with a met4 underpass. The sizing report,
``designs/sky130_2.4/stage1_report.txt``, gives every other value.

Ports
-----

=======  =========  =============================================================
Port     Direction  Function
=======  =========  =============================================================
in       input      RF input, 50 ohm, AC-coupled inside the stage
out      output     RF output into 50 ohm, AC-coupled inside the stage
vdd      supply     1.8 V, 1.62 to 1.98 V
vss      ground     ground and substrate
ibias    input      100 uA reference current, 90 to 110 uA
=======  =========  =============================================================

Results after extraction
------------------------

The figures below are from ``signoff run signoff/lna_sky130.toml`` in ``.ci/run``
on a clean clone of commit ``bd8919c``, on the project's own extraction of the
layout. S11, NF over the band, gain and power are the worst of the reference
current at 0.9 and 1.1 times nominal. The NF at the band centre is at the nominal
reference current, beside the sizer's prediction for that corner.

==========  =========  ==========  ==========  ==========  =========  ===========
Corner      S11 worst  NF at the   Predicted   NF worst    Gain       Power
            (dB)       centre (dB) NF (dB)     (dB)        least (dB) most (mW)
==========  =========  ==========  ==========  ==========  =========  ===========
tt          -27.26     2.77        2.64        2.85        5.29       3.77
slow_hot    -23.12     4.31        4.09        4.44        2.99       2.67
fast_cold   -18.22     1.51        1.45        1.54        7.46       5.69
==========  =========  ==========  ==========  ==========  =========  ===========

The stage's own rows are S11 at most -10 dB and NF within 0.5 dB of the prediction,
and both hold at every corner. The NF over the band exceeds 4 dB at slow_hot. That
row is printed as a stretch row for the stage, and the amplifier's locked 4 dB row
stands pending until stages 2 and 3 follow (design review 13).

With a supply wire of 0.2 to 1 nH between ``vdd`` and an ideal supply, the worst S11
is -18.65 dB, the least mu over 0.1 to 20 GHz is 1.0004, the gain changes by at most
0.058 dB and the NF by at most 0.006 dB, and the output swings by at most 0.0041 mV
100 to 120 ns after a power-up through the wire.

Sign-off
--------

DRC is clean in Magic's full rules and in the kit's KLayout deck. ``signoff`` cannot
run LVS on a SKY130 cell with a spiral, so that item stands in ``signoff/pending``
with a ``tool:`` reason. The stand-in, netgen on Magic's extraction with each spiral
as a black box matched to its ``inductor2`` line, matches in ``make layout``. The
spiral layout check reads each spiral back from the GDS, follows its DC path and
resistance, keeps other shapes 10 um away and bounds the coupling of each pair of
spirals, and passes on all three spirals in the same run.
