lna_sky130_stage1
=================

Design
------

``lna_sky130_stage1`` is the input stage of the SKY130 dual-CS amplifier for the
2400 to 2483.5 MHz band, sized by ``lnasize size --kit sky130 --band 2.4 --power 12``
and drawn in Magic from ``designs/sky130_2.4/stage1_sizes.tcl``. M1 is a common-source
nfet_01v8 whose whole input network, Lg1, Ls1, Cex1 and the input DC block with
their losses, is matched to 50 ohm. A replica of 4 of M1's 5 um fingers sinks the
reference current on ``ibias``, and a small loop holds the replica's drain at 0.8 of
``vdd`` by driving the common gate node, which feeds M1's gate through a 10 kohm poly
resistor at the port side of Lg1. M1 then carries 22 times the reference at nearly
the same current at every corner. The drain tank Ld1 is fed from ``vdd`` through
10 ohm of poly and bypassed by 10 pF, the supply is decoupled by 10.4 pF and damped
by 80 pF in series with 3 ohm, so that a supply wire of up to 1 nH leaves the stage's
figures in place, and a 1 kohm poly resistor from ``out`` to ``vss`` gives the output
a resistive path where the DC block leaves it reflective.

The loop senses the replica's drain and a divider's target at 0.8 of ``vdd``
through two matched nMOS followers, compares them in a pMOS-LVT pair with an nMOS
mirror load, and drives the gate node from the pair's output. A 0.81 pF MIM from
``ibias`` to the gate node splits the loop's poles, with the replica as its second
stage. A poly resistor and two diodes bias the followers and the pair's tail and
start the loop. The network draws about 27 uA besides the reference.

=================  ==============================================================
Part               Size
=================  ==============================================================
M1                 88 fingers of 5 um, L 0.15 um
replica            4 fingers of 5 um, L 0.15 um
Lg1                5.16 nH, 5 turns, w 11.57 um, s 1.6 um, d 88.57 um, Q 5.00 at tt
Ls1                1.04 nH, 2 turns, w 59.07 um, s 1.6 um, d 100.38 um, Q 8.63 at tt
Ld1                4.82 nH, 5 turns, w 12.41 um, s 1.6 um, d 81.00 um, Q 5.13 at tt
Cex1               50 fF
input block        5 pF
output block       1.08 pF
output shunt       1 kohm
compensation       0.81 pF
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

Corner crossings
----------------

The bias network was run outside CI at three crossings of process, temperature and
supply, each with the passive corner that the locked corners pair with its process
(high for ss, low for ff), by ``tclsh studies/crossings.tcl`` on the schematic of
commit ``77d7ede``. It runs the op, loop and both power-up benches at 0.9, 1.0 and
1.1 times the reference. The table gives the nominal reference, and the other two
differ by under 0.15 mV in regulation, 1 mV in headroom and 1 degree in margin.

=========================  ========  =========  ==========  ========  =========
Crossing                   Stage     Headroom   Regulation  Margin    Settled
                           (mA)      (V)        (mV)        (deg)     (ns)
=========================  ========  =========  ==========  ========  =========
ss, -40 C, 1.62 V          2.403     0.323      1.18        79.0      1377
ss, 27 C, 1.62 V           2.335     0.323      1.26        78.6      1281
ff, 85 C, 1.62 V           2.434     0.324      0.15        75.9      721
=========================  ========  =========  ==========  ========  =========

Settled is the time after the start of a 5 ns power-up at which the stage current
last leaves 1 % of its operating point. At every crossing and reference current the
current ends within 0.0001 % of the operating point after the 5 ns and the 20 us
ramps, and the output swings by under 0.001 mV after settling.

Sign-off
--------

DRC is clean in Magic's full rules and in the kit's KLayout deck. ``signoff`` cannot
run LVS on a SKY130 cell with a spiral, so that item stands in ``signoff/pending``
with a ``tool:`` reason. The stand-in, netgen on Magic's extraction with each spiral
as a black box matched to its ``inductor2`` line, matches in ``make layout``. The
spiral layout check reads each spiral back from the GDS, follows its DC path and
resistance, keeps other shapes 10 um away and bounds the coupling of each pair of
spirals, and passes on all three spirals in the same run.
