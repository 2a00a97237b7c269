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

=======  =========  ==============================================================
Port     Direction  Function
=======  =========  ==============================================================
in       input      RF input, 50 ohm, AC-coupled inside the block
out      output     RF output into 50 ohm, AC-coupled inside the block
vdd      supply     1.8 V, 1.62 to 1.98 V
vss      ground     ground and substrate, and the ground of the RF source and load
ibias    input      100 uA reference current, sunk by the replica at 0.8 of vdd
=======  =========  ==============================================================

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
stage 3. The design review's D1 shows why. A copy of the reference for a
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

Results on the schematic
------------------------

The figures below come from a clean clone of commit ``86f32a7``: ``lnasize
prove`` for both amplifiers as ``.ci/run`` ran it there, and ``signoff run
signoff/lna_sky130.toml`` for the dual-CS amplifier, run in that clone after
``.ci/run`` had built the design and the layout. Both are on the schematics with
the kit's models at each corner. S11 and S22 are the worst over the band, gain the least, NF the worst, and
each is the worse of the reference at 0.9 and 1.1 times nominal. Power is the
most, at 1.1. mu is the least from 0.1 to 20 GHz.

Every figure is taken with ``vss`` as the ground of the source and load. An
inductance between ``vss`` and that ground, such as a package's ground wire, is not
tolerated, because at fast_cold it turns S11 over -10 dB and mu under 1.

==========  ==========  =========  ===========  =========  =========  ========
lna_sky130  S11 (dB)    Gain (dB)  NF (dB)      S22 (dB)   Power      mu
                                                           (mW)
==========  ==========  =========  ===========  =========  =========  ========
tt          -19.88      26.13      3.00         -12.47     9.47       1.099
slow_hot    -18.46      20.49      4.68         -13.67     8.24       1.079
fast_cold   -12.18      31.86      1.75         -6.54      10.76      1.125
==========  ==========  =========  ===========  =========  =========  ========

==================  ==========  =========  ===========  =========  =========  ========
lna_sky130_cascode  S11 (dB)    Gain (dB)  NF (dB)      S22 (dB)   Power      mu
                                                                   (mW)
==================  ==========  =========  ===========  =========  =========  ========
tt                  -23.61      43.00      2.93         -12.60     9.46       1.100
slow_hot            -22.29      36.15      4.51         -12.52     8.48       1.080
fast_cold           -25.89      52.92      1.59         -7.82      10.42       1.125
==================  ==========  =========  ===========  =========  =========  ========

Every locked row of ``lna_sky130`` holds on its schematic but ``nf`` at slow_hot,
4.68 dB with the reference at 0.9 and 4.44 dB at 1.1, and the stretch row ``s22``
at fast_cold. The 30 mismatch samples at tt give a gain of 26.43 to 28.30 dB, an NF
of 2.82 to 2.97 dB and a power of 8.16 to 9.70 mW. The 8 % reserve of the sizing
does not cover mismatch at fast_cold with the reference at 1.1, where some samples
draw over 12 mW. mu is set near 100 MHz by the 1 kohm output shunt, where it tends
to 1 / \|S22\|.

Each stage's current in the dual-CS amplifier, from the op bench of the same run,
is given below in mA at 0.9 and 1.1 times the reference. It spreads over the
corners by at most 1.096 in stage 1, 1.089 in stage 2 and 1.053 in stage 3. Each
lies within 0.004 % of the current that the sizer found in the written netlist,
and ``vdd`` stands at least 0.322 V over ``ibias``. After a 5 ns and a 20 us
power-up through a supply wire of 0.41 and 1 nH, the current ends within
0.00002 % of its operating point.

==========  ==============  ==============  ==============
Corner      Stage 1         Stage 2         Stage 3
==========  ==============  ==============  ==============
tt          2.137, 2.555    1.453, 1.747    0.676, 0.825
slow_hot    2.041, 2.432    1.393, 1.670    0.702, 0.861
fast_cold   2.223, 2.665    1.509, 1.818    0.671, 0.817
==========  ==============  ==============  ==============

Prediction
----------

The sizer's Friis prediction at the band centre against the noise bench's NF
there, from ``lnasize prove`` in the same run, in dB.

==========  =========  =====================  =====================
Corner      Reference  lna_sky130             lna_sky130_cascode
                       (predicted, ngspice)   (predicted, ngspice)
==========  =========  =====================  =====================
tt          0.9        2.904, 2.984           2.748, 2.883
tt          1.0        2.827, 2.902           2.673, 2.786
tt          1.1        2.765, 2.835           2.612, 2.709
slow_hot    0.9        4.658, 4.666           4.203, 4.439
slow_hot    1.1        4.418, 4.427           3.984, 4.164
fast_cold   0.9        1.614, 1.732           1.524, 1.573
fast_cold   1.1        1.539, 1.644           1.453, 1.479
==========  =========  =====================  =====================

The prediction lies within 0.12 dB of ngspice for the dual-CS amplifier and within
0.24 dB for the reference at every point, under the 0.5 dB of the locked row
``nf_prediction``, which ``signoff`` judges at tt at 0.075 dB. The Friis cascade
of the stages' noise factors and available gains equals the whole amplifier's
noise factor in the sizer's model to nine digits (``amplifier-friis-1`` and
``-2``), and the input stage's available gain agrees with ngspice's
\|S21\|\ :sup:`2` / (1 - \|S22\|\ :sup:`2`) within 0.5 dB (``amplifier-gain-1``).

Comparison
----------

At equal supply current the dual-CS amplifier loses to the all-cascode reference
at every corner and reference current, by 0.08 to 0.21 dB of NF worst over the
band, from ``lnasize prove`` in the same run.

==========  =========  ===============  ===============  ===============
Corner      Reference  Dual-CS NF (dB)  Cascode NF (dB)  Supply (mA),
                                                         dual-CS and
                                                         cascode
==========  =========  ===============  ===============  ===============
tt          0.9        3.002            2.926            4.377, 4.317
tt          1.1        2.847            2.750            5.259, 5.255
slow_hot    0.9        4.679            4.512            4.242, 4.302
slow_hot    1.1        4.444            4.232            5.087, 5.232
fast_cold   0.9        1.751            1.594            4.519, 4.317
fast_cold   1.1        1.658            1.500            5.437, 5.261
==========  =========  ===============  ===============  ===============

The dual-CS amplifier's common-source stage 1 sees the interstage through M1's
Cgd, so below the band, where Ld1 is inductive, its gate shows a negative
resistance. The first sizing without a stability term read mu -1.22 in ngspice
(design review D4). Holding \|S11\| under -1 dB from 0.45 to 0.85 of the band
centre keeps Ld1 small and leaves stage 1 with 4.8 dB of available gain at
slow_hot with the reference at 0.9, where stage 2 then adds about 1 dB. The
reference's cascodes isolate M1's drain, so its stage 1 keeps 11.3 dB there. The
supply currents agree within 1 % at tt with the nominal reference, where the
sizer sets them equal, and within 5 % at the other points.

Departures and open items
-------------------------

- Stage 2 has no replica of its own and stage 3 no cascoded replica with its own
  loop, as issue 10 asked. Both take the input stage's gate voltage (Bias above,
  design review D1 and D9).
- ``nf`` misses on the schematic at slow_hot, and the dual-CS amplifier loses the
  comparison. Both stand in ``signoff/pending`` with their figures.
- The stretch row ``s22`` misses at fast_cold, -6.54 dB for the dual-CS amplifier
  and -7.82 dB for the reference, where the output match set at slow_hot is
  detuned.
- Neither amplifier is drawn, so ``signoff`` fails every row of ``lna_sky130`` for
  its layout, and the rows stand in ``signoff/pending`` with their schematic
  figures. The planted copy with Ls1 halved comes with the layout. The sizer
  predicts the dual-CS amplifier's copy at -7.19 dB worst at fast_cold, so the
  ``s11`` row is expected to catch it there.
- The sizer's model checks stability at the ports below the band only. An
  oscillation inside the chain that the ports do not show is not checked, and
  mu above the band rests on the sp bench alone.
- The reference's stage 1 is matched again with its cascode, so its Lg1 and Ls1
  differ from the dual-CS amplifier's, and neither amplifier's input network is
  the input stage cell's.
