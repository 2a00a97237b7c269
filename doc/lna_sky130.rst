lna_sky130 and lna_sky130_cascode
=================================

Design
------

``lna_sky130`` is the three-stage dual-CS low-noise amplifier for the 2400 to
2483.5 MHz band on SKY130, and ``lna_sky130_cascode`` the all-cascode reference
that it is compared with at equal supply current. Both are sized and written by
``lnasize size --kit sky130 --band 2.4 --power 12`` into ``designs/sky130_2.4/``
and proven by ``lnasize prove``. Both are schematics of kit devices and
``inductor2`` lines. Neither is drawn yet.

In the dual-CS amplifier, stage 1 is the common-source M1 of the input stage
(doc/stage1_sky130.rst), with its Cex1, input DC block, bias resistor and
replica bias, and its whole input network matched to 50 ohm. Its Lg1 and Ls1
are matched again in the amplifier, because the later stages load M1's drain
and move the input impedance through M1's Cgd. M1's drain tank Ld1 drives a
series MIM Cc2 and a series spiral Lg2 to the gate of M2, a common-source
device with a source spiral Ls2 and a drain tank Ld2. The interstage is sized
for the least noise of the whole amplifier, which is the dual noise match of
stage 2 to the impedance that stage 1 presents. M2's drain drives a 2 pF
series MIM Cc3 to the gate of M3, under a cascode M4 of the same fingers whose
gate is tied to ``vdd``. M4's drain has the tank Ld3, and a series MIM couples
it to ``out`` with a conjugate match into 50 ohm. A 1 kohm poly resistor from
``out`` to ``vss`` gives the output a resistive path at low frequency. Each
tank is fed from ``vdd`` through a poly resistor of its spiral's series
resonance with the 10 pF bypass. A poly resistor across Ld1 and one across Ld2
damp the first two stages below the band, where their tanks are inductive and
Cgd gives a common-source gate a negative resistance.

The all-cascode reference has the same parts, with M1 under a cascode M1c and
M2 under a cascode M2c, each cascode gate tied to ``vdd``. Stage 2 is driven
from Ld1's drain through Cc2 alone, without Lg2. Its input network is matched
again in the same way, and its interstage is sized by the same search.

Every device is 5 um fingers of nfet_01v8 at L 0.15 um. Every spiral is a
met5 square spiral with a met4 underpass, of the kind (plain, over a ground
shield, or stacked over met4) with the best Q at slow_hot.

Ports
-----

=======  =========  =============================================================
Port     Direction  Function
=======  =========  =============================================================
in       input      RF input, 50 ohm, AC-coupled inside the block
out      output     RF output into 50 ohm, AC-coupled inside the block
vdd      supply     1.8 V, 1.62 to 1.98 V
vss      ground     ground and substrate
ibias    input      100 uA reference current, sunk by the replica at 0.8 of vdd
=======  =========  =============================================================

Bias
----

In the dual-CS amplifier the input stage's replica, 4 of M1's fingers whose
drain a small loop holds at 0.8 of ``vdd``, sets one gate voltage for all three
stages, each through its own 10 kohm poly resistor. M1 and M2 have the
replica's finger and their drains near ``vdd``, so their current per finger
follows the replica's with the same excess. Stage 3's cascode holds M3's drain
near ``vdd`` less M4's gate-source voltage, and the same gate voltage gives it
a spread of 1.033 over the corners with an ideal loop
(``studies/bias/stage3.sh``). This departs from issue 10, which asked for a
replica of its own for stage 2 and a cascoded replica held by a loop for
stage 3. The design review's D1 shows why: a copy of the reference for a
second replica, made by a finger at stage 1's gate voltage into a pMOS mirror,
spread stage 3's current by 1.31.

In the reference every stage is the same cascode of the same finger, so one
cascoded replica, 4 fingers under 4 fingers whose gate is on ``vdd``, sinks the
reference with its top drain on ``ibias``. The same loop holds it at 0.8 of
``vdd`` and its gate node biases all three stages.

Sizing
------

The input stage is sized first, within its share of 0.519 of the budget. What
is left, less the 8 % mismatch reserve, goes to stages 2 and 3, first as the
input stage's worst-case power per finger. The split of those fingers between
stages 2 and 3 is scanned at 0.4, 0.5 and 0.6 to stage 2. For each split the
devices are measured at their operating points in a draft of the cell, at
slow_hot with the reference at 0.9, at tt, and at fast_cold with the
reference at 1.1. The interstage values are then searched for the least noise
factor of the whole amplifier at slow_hot with the reference at 0.9, with Lg1
and Ls1 matched again at tt at every step. The search keeps S11 at -12 dB at
the band centre at all three points and \|S11\| under -1 dB from 0.45 to 0.85
of the band centre at tt and fast_cold. Ld2 resonates M2's drain, and Ld3 with
the output MIM matches M4's drain into 50 ohm. The split with the least noise
figure whose gain at slow_hot reaches 18 dB is kept, and the total is then
corrected until the written cell's worst-case power lands within 2 % of
0.92 x 12 mW. The reference keeps the split scan and is corrected until it
draws the dual-CS amplifier's supply current at tt within 1 %.

Each stage's noise factor is predicted at the output impedance of the stages
before it, with 50 ohm at ``in``, and its available gain from that source. The
Friis cascade of those is the prediction, and the whole amplifier as one
circuit gives the same figure.

Parts
-----

The sizes are those of ``designs/sky130_2.4/amplifier_sizes.tcl`` and
``cascode_sizes.tcl``. Q is at the band centre, at tt and at slow_hot. Both
amplifiers share the input stage's Cex1 (50 fF), input block (5 pF), bias
resistors (10 kohm each), 10 pF tank bypasses, 2 pF Cc3, 1 kohm output shunt,
supply decoupling and replica of 4 fingers.

=============  ==========================================  ==========================================
Part           lna_sky130                                  lna_sky130_cascode
=============  ==========================================  ==========================================
stage 1        M1, 90 fingers                              M1 and M1c, 90 fingers each
stage 2        M2, 59 fingers                              M2 and M2c, 40 fingers each
stage 3        M3 and M4, 40 fingers each                  M3 and M4, 59 fingers each
Lg1            stacked, 4.17 nH, 5 turns, Q 6.76 and 4.88  stacked, 6.07 nH, 6 turns, Q 5.73 and 4.10
Ls1            stacked, 1.82 nH, 2 turns, Q 9.21 and 6.73  stacked, 0.75 nH, 1 turn, Q 12.07 and 8.85
Ld1            stacked, 4.84 nH, 5 turns, Q 6.35 and 4.58  stacked, 8.68 nH, 8 turns, Q 4.78 and 3.38
Lg2            stacked, 3.64 nH, 4 turns, Q 7.17 and 5.20  none
Ls2            stacked, 1.65 nH, 2 turns, Q 9.59 and 7.00  stacked, 0.15 nH, 1 turn, Q 6.98 and 5.10
Ld2            stacked, 7.85 nH, 7 turns, Q 5.04 and 3.59  stacked, 7.70 nH, 7 turns, Q 5.09 and 3.62
Ld3            stacked, 6.44 nH, 6 turns, Q 5.56 and 3.98  stacked, 5.53 nH, 6 turns, Q 5.98 and 4.29
Cc2            0.68 pF                                     7.59 pF
output block   0.487 pF                                    0.573 pF
across Ld1     3.09 kohm                                   15.2 kohm
across Ld2     15.2 kohm                                   2.00 kohm
=============  ==========================================  ==========================================

At tt with the nominal reference the dual-CS amplifier draws 4.821 mA, of
which stage 1 takes 2.348 mA, stage 2 1.601 mA, stage 3 0.751 mA and the
reference with the bias network 0.121 mA. The reference draws 4.787 mA, with
2.192, 0.997 and 1.478 mA in its stages and 0.119 mA in the rest. Its M1
carries 7 % less than the dual-CS amplifier's, and its later stages take the
difference. The dual-CS amplifier's M1 has its drain near ``vdd``, above its
replica's at 0.8 of ``vdd``, and carries more per finger than the replica, where
the reference's M1 and its cascoded replica sit alike under their cascodes.
