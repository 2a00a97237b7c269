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
resistor at the port side of Lg1. M1 then carries 22.5 times the reference at nearly
the same current at every corner. The drain tank Ld1 is fed from ``vdd`` through
22 ohm of poly and bypassed by 10 pF. That resistor is the characteristic impedance
of Ld1's series resonance with the bypass below the band, which it damps. The
supply is decoupled by 10.4 pF and damped
by 80 pF in series with 3 ohm, so that a supply wire of up to 1 nH leaves the stage's
figures in place, and a 1 kohm poly resistor from ``out`` to ``vss`` gives the output
a resistive path where the DC block leaves it reflective.

The loop senses the replica's drain and a divider's target at 0.8 of ``vdd``
through two matched nMOS followers, compares them in a pMOS-LVT pair with an nMOS
mirror load, and drives the gate node from the pair's output. A 0.81 pF MIM from
``ibias`` to the gate node splits the loop's poles, with the replica as its second
stage. A poly resistor and two diodes bias the followers and the pair's tail and
start the loop. The study of the loop, ``studies/bias/results.md``, found that the
network draws at most 27 uA besides the reference.

=================  ==============================================================
Part               Size
=================  ==============================================================
M1                 90 fingers of 5 um, L 0.15 um
replica            4 fingers of 5 um, L 0.15 um
Lg1                stacked, 5.07 nH, 5 turns, w 8.74 um, s 1.6 um, d 88.79 um,
                   Q 6.22 at tt and 4.48 at slow_hot
Ls1                stacked, 1.16 nH, 2 turns, w 39.51 um, s 1.6 um, d 125.99 um,
                   Q 10.64 at tt and 7.75 at slow_hot
Ld1                plain, 4.94 nH, 5 turns, w 12.12 um, s 1.6 um, d 83.56 um,
                   Q 5.08 at tt and 3.57 at slow_hot
Cex1               50 fF
input block        5 pF
output block       1.09 pF
output shunt       1 kohm
feed resistor      22 ohm
compensation       0.81 pF
=================  ==============================================================

The spirals are met5 with a met4 underpass. A stacked spiral has met4 under its
turns as well, joined by via4 (doc/spirals.rst). The sizer took the stacked Lg1
and Ls1 for the stage's noise figure at slow_hot with the reference at 0.9, and
gave up a shielded Lg1 whose stage read mu 0.853 at fast_cold in its own ngspice
run. The sizing report,
``designs/sky130_2.4/stage1_report.txt``, gives every other value, with the three
candidates of each spiral.

Ports
-----

=======  =========  =============================================================
Port     Direction  Function
=======  =========  =============================================================
in       input      RF input, 50 ohm, AC-coupled inside the stage
out      output     RF output into 50 ohm, AC-coupled inside the stage
vdd      supply     1.8 V, 1.62 to 1.98 V
vss      ground     ground and substrate
ibias    input      100 uA reference current, 90 to 110 uA, sunk by the replica at
                    0.8 of vdd, at least 0.3 V below vdd
=======  =========  =============================================================

Results after extraction
------------------------

The figures below are from ``signoff run signoff/lna_sky130.toml`` on a clean
clone of commit ``86f32a7``, after ``.ci/run`` had built its design and layout
there, on the project's own extraction of the layout. S11, NF over the band, gain and power are the worst of the reference
current at 0.9 and 1.1 times nominal. The NF at the band centre is at the nominal
reference current, beside the sizer's prediction for that corner.

==========  =========  ==========  ==========  ==========  =========  ===========
Corner      S11 worst  NF at the   Predicted   NF worst    Gain       Power
            (dB)       centre (dB) NF (dB)     (dB)        least (dB) most (mW)
==========  =========  ==========  ==========  ==========  =========  ===========
tt          -24.95     2.41        2.30        2.47        6.72       4.98
slow_hot    -26.38     3.50        3.53        3.59        5.35       4.25
fast_cold   -18.37     1.45        1.31        1.49        8.21       5.77
==========  =========  ==========  ==========  ==========  =========  ===========

Every row of the stage holds at every corner. The NF over the band at slow_hot with
the reference at 0.9 is 3.59 dB. The stage on its plain mirror read 4.40 dB in the
CI run of ``d1d6196``, and on its replica bias with plain spirals 3.98 dB in the CI
run of ``8cb1b96``. The row ``stage1_nf`` now binds the stage.

The bias figures come from the same run. The stage current is the supply current
less the reference, so it holds M1 and the loop's own current of about 27 uA.

==========  ===========================  ==========  ==========  ==========
Corner      Stage current at 0.9, 1.0    Headroom    Regulation  Phase
            and 1.1 times the reference  least (V)   worst (mV)  margin
            (mA)                                                 least (deg)
==========  ===========================  ==========  ==========  ==========
tt          2.217, 2.439, 2.658          0.359       0.67        73.2
slow_hot    2.104, 2.311, 2.515          0.323       1.46        75.8
fast_cold   2.338, 2.574, 2.806          0.396       0.32        68.6
==========  ===========================  ==========  ==========  ==========

The stage current at the nominal reference spreads by 1.114 from slow_hot to
fast_cold. The stage on its plain mirror spread M1's current by 1.77. The loop's
margin is measured with 1 pF added on ``ibias``, and its loop gain reproduces the
closed-loop impedance at ``ibias`` within 0.301 dB at every corner.

With a supply wire of 0.2 to 1 nH between ``vdd`` and an ideal supply, the worst S11
is -18.89 dB, the least mu over 0.1 to 20 GHz is 1.030, the gain changes by at most
0.024 dB and the NF by at most 0.002 dB. After a 5 ns power-up through the wire the
stage current settles within 1 % of its operating point and the output then swings
by at most 0.0002 mV. After a 20 us power-up the current ends within 0.00001 % of
its operating point. The sizer measures the least mu of the written stage without
a wire, 1.080 at slow_hot with the reference at 1.1.

Corner crossings
----------------

The bias network was run outside CI at three crossings of process, temperature and
supply, each with the passive corner that the locked corners pair with its process
(high for ss, low for ff), by ``tclsh studies/crossings.tcl`` on the schematic of
commit ``ba4f604``. It runs the op, loop and both power-up benches at 0.9, 1.0 and
1.1 times the reference. The table gives the nominal reference, and the other two
differ by under 0.15 mV in regulation, 1 mV in headroom and 1 degree in margin.

=========================  ========  =========  ==========  ========  =========
Crossing                   Stage     Headroom   Regulation  Margin    Settled
                           (mA)      (V)        (mV)        (deg)     (ns)
=========================  ========  =========  ==========  ========  =========
ss, -40 C, 1.62 V          2.432     0.323      1.18        79.1      1401
ss, 27 C, 1.62 V           2.369     0.323      1.26        78.7      1304
ff, 85 C, 1.62 V           2.464     0.324      0.15        75.9      721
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
spiral layout check reads each spiral and its kind back from the GDS, follows its
DC path and resistance with the stacked turns' met4 beside their met5, keeps other
shapes 10 um away and bounds the coupling of each pair of spirals, and passes on
all three spirals in the same run.
