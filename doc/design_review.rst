Design review
=============

The plan was reviewed before design work by three reviewers who had the
requirements and the plan alone, and a second set of cases came from a reading of
the plan and the specification, in which nothing was simulated. The amendments
made while the input stage was built were then reviewed once more, from the
requirements and the changed plan alone, with calculations and short ngspice
runs. The findings are listed below with the fix that was taken and the test or
run that covers each. A finding whose block is not built yet says so, and its item
stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit model has no induced gate noise, so the bare device's optimum
       impedance is mostly reactive. Matching it to 50 ohm needs a gate spiral of
       27 nH or more, whose loss alone breaks the noise row.
     - high
     - The whole input network is matched. gm Ls1 / Ct plus the spirals' series
       loss is set to 50 ohm, Lg1 resonates, and Ct is scanned for the least
       noise figure with the spirals at slow_hot.
     - ``stage1-zopt-1``, ``stage1-nf-1`` to ``-3`` and ``stage1-s11-1`` compare
       the sized stage with ngspice. The stage's own rows run in ``signoff``
       after extraction.
   * - 2
     - A bias resistor at the gate of M1 adds \|Zs\|\ :sup:`2` / (Rb Rs) to the
       noise factor, and the budget had no line for it.
     - medium
     - M1's bias is fed at the port side of Lg1 through 10 kohm, and its share is
       part of the prediction.
     - ``noise-resistor-2`` (a hand calculation), ``stage1-bias-1`` (the sizer's
       share against Rs / Rb at 27 C).
   * - 3
     - A constant-gm reference inside the block spreads its current by about 1.8
       over the corners and breaks the power row.
     - high
     - The block takes a 100 uA reference on ``ibias``. Every row runs at 0.9 and
       1.1 times it.
     - the stage rows with ``at = {ibias_scale = [0.9, 1.1]}``. The power rows of
       the amplifier come with it.
   * - 4
     - An extraction that cuts the spirals out and keeps their metal capacitance
       leaves each spiral body as a floating net and loses its substrate loss.
     - high
     - Each spiral's capacitance is written as two halves to a substrate node,
       tied to ``vss`` through the model's substrate R and C, and the device line
       turns the model's own branch off.
     - ``extraction-spiral-1`` compares Lg1's extracted two-port with its model
       at the band centre, and ``extraction-spiral-2`` checks that every spiral
       is written this way.
   * - 5
     - With Ls1 halved, the gate spiral's loss keeps the input resistance at 30
       to 38 ohm, so S11 still passes and the planted fault is not caught.
     - high
     - The sizer predicts the copy's S11 at every corner. The match and Lg1 are
       not moved to make the fault fail.
     - the report's ``halved`` column (-11.3 to -14.5 dB in
       ``designs/sky130_2.4/stage1_report.txt``). The fault entry comes with the
       amplifier, and ``fault:halved_ls:lna_sky130`` stands pending.
   * - 6
     - The spiral loss read from the corner's sheet resistance alone has no
       temperature term, so slow_hot gain is optimistic by up to 1.6 dB a tank.
     - medium
     - The spiral's series resistance is an instance of the kit's met5 and met4
       resistor models. ngspice ignores the kit's ``tref = 30`` on them, so each
       instance carries ``dtemp=-3``.
     - ``spiral-resistance-1`` to ``-4`` (85 C against 1.1902 times 30 C) and the
       model against ngspice at all three corners in ``tests/spiral.test``.
   * - 7
     - One spiral model for both kits disagrees with ``signoff``, which rewrites
       ``w`` into microns on SKY130 only.
     - medium
     - Each kit has its own model include and unit convention.
     - ``spiral-signoff-1`` and ``-2``, the ``signoff sim --schematic`` comparison.
   * - 8
     - A ``study:`` row for the prediction would fail the lock check.
     - medium
     - The prediction stays under the locked row ``nf_prediction``.
     - ``signoff lock``, part of every ``signoff run``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The benches hold ``vdd`` at zero impedance, while the decoupling can
       resonate with the supply wire in band. With 10.4 pF alone, a 0.5 nH wire
       took the stage's S11 to -5.8 dB and its gain down by 20 dB at fast_cold,
       and 1 nH took mu to 0.24 at tt. This held on the stage.
     - high
     - The allowed supply wire is 0 to 1 nH. The decoupling is damped by 80 pF
       in series with 3 ohm of poly, and Ld1 is fed from ``vdd`` through its own
       10 ohm and 10 pF.
     - ``supply-sweep-tt``, ``-slow_hot``, ``-fast_cold`` (every 0.05 nH up to
       1 nH), and the rows ``stage1_supply_s11``, ``_mu``, ``_gain``, ``_nf`` and
       ``stage1_ringing`` at 0.2, 0.41, 0.7 and 1 nH.
   * - 10
     - A spiral that is open, or whose turns are bridged, passes DRC, the stand-in
       LVS, the geometry check and every simulated row.
     - high
     - The spiral layout check follows each spiral's connectivity from p1 to p2
       through the complete layout and solves the DC resistance of its met5 and
       met4, failing on an open, on any parent metal that touches the spiral, or
       on a resistance more than 0.25 square from the model's.
     - ``tests/layout_spiral.test``: a missing inner via, a parent bridge between
       turns and a parent short from p1 to p2 fail.

Review of the amendments
------------------------

The amendments were the measured mirror rise, the stage-1 scan, the spiral
substrate assumption, the per-corner prediction, the supply range and the spiral
resistance check. The figures in this table came from the review's own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The mirror rise (1.545, 1.258 and 2.258) was measured at 31 uA/um, where
       M1 runs at 4 uA/um. There it is 2.087, 1.643 and 2.888, and the sizer's
       fast_cold current of 4.77 mA would have taken the amplifier to about
       20 mW.
     - high
     - The plain mirror's rise gives only the first estimate. Each corner's
       current is then taken from the written netlist in ngspice, and the sizing
       repeats until the stage's worst-case power, measured with the reference
       at 1.1, lies within 2 % of its target and within its share of the
       budget.
     - ``stage1-current-1``, ``stage1-report-2`` (the reported worst-case power
       against the op bench at every corner) and ``runs-budget-1`` (the same
       at 40 mW).
   * - 12
     - With the budget divided exactly by the worst corner, power has no room for
       the mirrors' mismatch (sigma about 5 % at fast_cold).
     - high
     - 8 % of the budget is kept for mirror mismatch. The review measured a
       sigma of 5.0 % with one sample of 30 at 12.4 % over nominal, so 8 % may
       be short. The share is settled when the amplifier's power_mismatch row
       first runs.
     - the locked ``power_mismatch`` row, which comes with the amplifier and
       stands pending.
   * - 13
     - With 3.77 dB at slow_hot for stage 1 and the later stages charged as
       3 dB, the amplifier's slow_hot NF is about 4.17 dB, over the row. The
       chosen point sat at the edge of the scan.
     - high
     - Not fixed here. Stages 2 and 3 are sized in the next issue, which scores
       the scan with their real noise and gain at slow_hot. The substrate loss
       of Lg1 is 0.12 of the noise factor at tt, which a shield under the spiral
       would take out.
     - the locked ``nf`` row of ``lna_sky130``, pending until the amplifier
       exists.
   * - 14
     - The prediction is exact only if the input noise current returns to M1's
       source. Returned to ground, it reads 0.19 dB high.
     - high
     - The sizer's correlated noise current runs from M1's source node to its
       gate, which the review found within 0.03 dB of ngspice.
     - ``stage1-nf-1`` to ``-3``, at every corner.
   * - 15
     - The 0 to 1 nH range with 10.4 pF holds an in-band resonance at 0.395 to
       0.423 nH that costs 5.6 dB of gain while S11 and mu still pass.
     - high
     - The damping and the separate feed of finding 9. The supply benches report
       the gain and noise change against a shorted wire.
     - ``supply-sweep-*`` (gain change at most 0.5 dB) and the rows
       ``stage1_supply_gain`` and ``stage1_supply_nf``.
   * - 16
     - Picking the prediction by the supply voltage alone can compare a run with
       another corner's figure.
     - medium
     - The sizer predicts each corner at 0.9, 1.0 and 1.1 times the reference
       current. The noise bench matches supply, temperature and reference
       current, and reads -100 dB when none matches, so the row fails.
     - ``stage1-corner-1`` and ``stage1-corner-4`` (no prediction matches),
       ``stage1-corner-2`` and ``-3`` (the prediction at 0.9 and 1.1).
   * - 17
     - The spiral check does not see a closed loop of other metal under a spiral,
       coupling between spirals, or terminals swapped at the underpass.
     - medium
     - The spiral check keeps every other shape 10 um from each spiral's turns
       and fails on a loop around its centre, estimates the coupling of every
       pair of placed spirals by Neumann's formula over their met5 paths and
       requires \|k\| under 0.01, and checks that p1 and p2 sit at the outer
       end and the underpass end. On the stage the largest \|k\| is 0.0078
       (Lg1 to Ld1, ``make layout``). Loops closed through vias across layers
       and the underpass's share of the coupling are not seen.
     - ``layout_spiral-keepout-1`` to ``-5``, ``layout_spiral-coupling-1`` to
       ``-6``, ``layout_spiral-terminal-1``, and ``make layout`` on the stage in
       CI.

Review of the bias change
-------------------------

The input stage as first built biased M1 from a plain mirror whose current rose
1.77 times from slow_hot to fast_cold. The plan was changed to a regulated
replica bias, a budget from the netlist's own currents and power-up benches read
after the bias settles, and the change was reviewed from the requirements and the
changed plan alone, with short ngspice runs on the kit's tt, ss and ff models.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A cascoded replica whose top drain is tied to the bottom gate puts its
       bottom drain near 0.68 V, while the signal cascode's bottom drain sits at
       0.79 to 1.17 V, so a 10:1 copy spreads by 1.56 over the corners and the
       all-cascode reference draws about 13.8 mW at fast_cold.
     - high
     - A cascode stage's replica is a cascoded copy whose top drain is held at
       the same fraction of vdd by the same kind of loop.
     - Not built yet. Stage 3 and the all-cascode reference come in a later
       issue, and their op benches with them. The amplifier's rows stand
       pending.
   * - B2
     - The first loop (nMOS pair, pMOS mirror load, nMOS source follower to
       the gate node) needs 1.47 V on the follower's gate at slow_hot and
       1.62 V at ss, -40 C and 1.62 V. It leaves under 0.3 V to vdd at
       slow_hot and loses regulation at ss with 1.62 V.
     - high
     - The loop drives the gate node directly. Two nMOS followers shift the
       replica's drain and the divider's target down to a pMOS-LVT pair with
       an nMOS mirror load, whose output sits near an nMOS gate voltage, where
       the gate node must be. The drain is held at 0.8 of vdd.
     - the rows ``stage1_regulation`` and ``stage1_headroom`` at every corner
       and reference current, and the crossing runs in the datasheet.
   * - B3
     - An ideal current source into the replica's drain has no compliance. On
       a 5 ns power-up it drove ``ibias`` to 41.5 V, no bench printed the
       headroom, and a real pMOS source gave stage 1 less current at slow_hot.
     - medium
     - Every bench feeds ``ibias`` from a kit pMOS mirror that copies the ideal
       reference, its diode branch on a source of its own, and the op bench
       prints the headroom and the stage current without the reference.
     - the rows ``stage1_headroom``, ``stage1_powerup`` and
       ``stage1_powerup_slow``, and ``powerup-settle-1`` to ``-3``.
   * - B4
     - Device lines in metres stop plain ngspice with the SKY130 kit, because
       the kit scales by 1e-6 and only lines under 1e-3 are rewritten.
     - medium
     - A device of 1 mm or more is written and drawn as ``m`` copies of a
       narrower one.
     - ``wide-copies-1`` to ``-6``, ``wide-ngspice-1`` and ``-2``,
       ``wide-signoff-1`` and ``-2``, ``wide-layout-1`` to ``-5``.
   * - B5
     - The plan erred in the bin step between 4.9 and 5.0 um fingers and in
       the budget table's sum, and gave two figures for the plain mirror's
       slow_hot NF.
     - low
     - The plan was corrected, and the replica uses M1's own 5 um finger.
     - none needed

Review of the spiral kinds
--------------------------

The plan for shielded and stacked spirals (doc/spirals.rst) was reviewed before
any of them was drawn, from the requirements and the changed plan alone. The
reviewer rebuilt Lg1 from the stage's figures, ran it in ngspice, and drew
plain, shielded and stacked copies in Magic through its full rules, its
extraction and the kit's KLayout deck. The stage itself was not run. Finding C9
came from the project's own supply sweep on the first stage sized with the new
spirals.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The stacked model took met4's capacitance alone, while Magic counts
       met5's fringe over met4 too. Magic gave the drawn stacked Lg1 461 fF
       against the model's 343 fF, 35 % over, where the plain one is 17 % over.
       With Magic's figure most of the stack's gain in noise went away.
     - high
     - The stacked spiral's oxide capacitance is met4's area and fringe with
       met5's fringe.
     - ``spiral-stack-2``, and ``extraction-capacitance-2``, where Magic's
       capacitance of the design's Ld1 drawn stacked is 1.06 times the model's.
   * - C2
     - The plan did not say whether the rule of self-resonance at 2.5 times
       the band centre holds for each kind. At Lg1's geometry the shielded
       spiral resonates at 4.97 GHz and the stacked one at 5.71 GHz.
     - medium
     - Each kind is designed with its own model under the same rule, and the
       report prints every candidate's self-resonance.
     - ``spiral-design-9``
   * - C3
     - With the tap inside the cell, Magic names the substrate node after the
       shield's net, and with the tap outside it splits the capacitance between
       two nodes. Reading one named node drops some or all of the spiral's
       capacitance.
     - medium
     - The extraction counts every capacitor on the spiral's own terminals and
       nothing else, and the tap stays inside the spiral cell.
     - ``extraction-capacitance-1`` and ``-2``, ``extraction-kind-3``
   * - C4
     - The model took the nominal capacitance tables at every corner, while the
       choice is made at slow_hot, whose cap is high. There the stacked Lg1's
       noise share is 0.509 with Magic's high-cap table and 0.407 with the
       nominal one.
     - medium
     - Every capacitance per area and length follows the corner's cap, from
       Magic's extraction style of that cap, in the sizer and in the model
       include.
     - ``spiral-cap-1`` and ``-2``, and ``spiral-ngspice-shield-*`` and
       ``spiral-ngspice-stack-*`` at all three corners
   * - C5
     - A choice by noise alone can take a kind that costs the match, the gain
       or the stability, while Ls1 and Ld1 can gain at most 0.09 dB.
     - medium
     - The stage is tuned again with each candidate, which must keep S11 under
       -12 dB and the gain over 0 dB at every corner. A kind other than plain
       must lower the NF by 0.05 dB. When the chosen set reads mu under 1 in
       ngspice, the spiral whose next kind costs the least gives its kind up
       and the choice runs again.
     - ``stage1-choice-1`` to ``-6``, ``stage1-blame-1`` and ``-2``,
       ``stage1-mu-1`` and ``-2``
   * - C6
     - Strips cut at 45 degrees along the diagonals break li1's right-angle
       rule in Magic and li.1 in the KLayout deck.
     - low
     - Strip ends are square and stop one slot past the diagonal.
     - ``spiral-shield-4``, ``layout_spiral-kind-3`` and ``-4``
   * - C7
     - A loop check on the strips and the frame alone misses a closed met1
       ring from the bulk tap, which would add 2.8 ohm to Lg1.
     - low
     - The check covers every conductor of the spiral cell, the tap's metal
       included, alone and joined.
     - ``layout_spiral-planted-9`` to ``-11``
   * - C8
     - The plan did not write out the shield's resistance.
     - low
     - doc/spirals.rst gives the strips' closed form and the frame's sixth.
     - ``spiral-shield-2`` and ``-3``
   * - C9
     - With a shielded Lg1, the first sizing under the new rule read mu 0.38 at
       fast_cold near 1.3 GHz, and ``supply-sweep-fast_cold`` failed. Ld1
       resonates in series with the 10 pF bypass of its feed below the band,
       and the 10 ohm feed resistor left that resonance under-damped. The plain
       Lg1's substrate loss had hidden it.
     - high
     - The feed resistor is the characteristic impedance of that resonance,
       the square root of Ld1 over the bypass, about 22 ohm. The sp bench on a
       copy of the same stage with 22 ohm read mu 0.98 at fast_cold. The sizer
       also measures mu as in C5 and refuses a written stage under 1.
     - ``supply-sweep-tt``, ``-slow_hot`` and ``-fast_cold``, ``stage1-mu-2``

Review of the amplifiers
------------------------

The plan for stages 2 and 3, the all-cascode reference and the cascade's
sizing was reviewed before the amplifiers were sized, from issue 10, the
locked table, the architecture's requirement sections and the changed plan
alone. The reviewer ran short DC, AC, noise and mismatch decks on the kit's
models with ideal loops, idealised spirals and an ideal tuned drain load, and
did not run the real loops, the res and cap corners, the whole cascade or mu
of the whole amplifier. The plan as reviewed biased stage 3 from a copy of
the reference, one finger at the input stage's gate voltage into a pMOS
mirror, feeding a cascoded replica held by a second loop.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The copy finger's drain sits on the pMOS diode at 0.58 to 0.79 V, so it
       carries 12.9 to 17.2 uA against 25 uA in a replica finger, and stage 3's
       current spreads by 1.31 over the corners.
     - high
     - The copy, its mirror, the cascoded replica and the second loop are
       gone. Stage 3's gate takes the input stage's gate voltage through its
       own 10 kohm, as stage 2's does. Under the plain replica a cascode
       finger spreads by 1.033 over the corners with an ideal loop, and a
       common-source finger by 1.083. This departs from the issue's cascoded
       replica for stage 3 of the dual-CS amplifier. The reference keeps a
       cascoded replica, which suits its cascodes (1.016) and would give
       common-source stages 1.148.
     - ``studies/bias/stage3.sh`` and its table in studies/bias/results.md,
       and the rows ``amplifier_stage1_current`` to ``amplifier_stage3_current``
       on the written netlist at every corner
   * - D2
     - With Lg1, Ls1 and Cex1 kept from the input stage, the interstage loads
       M1's drain through Cgd and moves the input impedance from 40.7 - 31.3j
       to 18.8 - 4.3j ohm when the drain load goes from 50 to 200 ohm.
     - high
     - Lg1 and Ls1 are matched again at tt in each amplifier, at every step of
       the interstage search, with the later stages loading M1. Their kind is
       the one of best Q at slow_hot. The input stage's scan of W1 and Cex1 is
       ranked again with the later stages' noise factor that the amplifier
       gives, and the input stage is sized again where another point would win.
     - ``amplifier-ranked-1``, the prediction's S11 at every corner in the
       report, and the ``s11`` row on the schematic in ``signoff``
   * - D3
     - S11 held at -12 dB at slow_hot with the reference at 0.9 alone reaches
       about -8.3 dB at fast_cold with the reference at 1.1.
     - medium
     - The search holds S11 at -12 dB at the band centre at slow_hot with the
       reference at 0.9, tt at 1.0 and fast_cold at 1.1, where the gain and
       its Miller load on the input are highest.
     - the ``s11`` row at every corner and both reference currents
   * - D4
     - A common-source stage with a tuned drain shows \|S11\| over 1 from 0.5 to
       2 GHz, where its tank is inductive and Cgd gives the gate a negative
       resistance. The first dual-CS amplifier sized without a stability term
       read mu -1.22 at tt in ngspice, with S11 up to +1.8 dB near 1.6 GHz at
       fast_cold.
     - high
     - A poly resistor across Ld1 and one across Ld2 join the search, which
       holds \|S11\| under -1 dB at 0.45 to 0.85 of the band centre at tt and
       fast_cold in its own model, the devices' susceptances scaled with
       frequency. The written amplifier's least mu is measured in ngspice and
       reported. An oscillation inside the chain that the ports do not show is
       not checked.
     - ``amplifier-stability-1`` (the model's S11 below the band against the
       sp bench), and the ``stability`` row
   * - D5
     - At equal total current the reference's M1 carries 13 to 21 % less per
       finger than the dual-CS amplifier's, worth about 0.14 dB of NF to the
       dual-CS amplifier, and the totals are equal at tt alone.
     - medium
     - ``prove`` prints both amplifiers' supply currents beside the comparison
       at every corner, and each report gives every stage's current. The
       per-finger difference stays and is stated in doc/lna_sky130.rst.
     - ``lnasize prove``'s comparison in CI
   * - D6
     - A one-finger copy and a one-finger replica give stage 3's current a
       sigma of 14.2 % over 30 samples.
     - medium
     - Gone with D1. Stage 3 shares the 4-finger replica of stages 1 and 2.
     - the ``gain_mismatch``, ``nf_mismatch`` and ``power_mismatch`` rows on the
       schematic
   * - D7
     - The block current's sigma of 5.8 % and 30-sample maximum of +18.5 %
       would break the 8 % mismatch reserve at fast_cold with the reference at
       1.1.
     - medium
     - ``signoff`` runs the 30 samples at tt and the nominal reference, where
       the amplifier draws about 9 mW, so the reserve stays at 8 %. The
       figure came with the copy of D1.
     - the ``power_mismatch`` row
   * - D8
     - The copy and its mirror alone draw 30 to 38 uA, and with the second
       loop the bias network would pass the 50 uA of the bias requirements.
     - medium
     - Gone with D1. The reports print the reference and bias network's
       current of each amplifier.
     - the reports' current lines
   * - D9
     - Stage 2 has no replica of its own, as the issue asks. The plan had no
       20 us power-up and no row for each stage's current.
     - medium
     - Stage 2 keeps the input stage's replica, a departure whose spread the
       reviewer measured at 1.087. The amplifier has a 20 us power-up bench
       and current rows for each stage.
     - ``amplifier_powerup_slow`` and the stage current rows
   * - D10
     - The plan gave M1's excess over the finger ratio as 1.08 where the kit
       gives 1.187 at tt with the drain at vdd.
     - low
     - The documents take the excess from the written netlist.
     - the report's current lines

Findings on the datasheet
-------------------------

This finding came from ngspice runs on the committed dual-CS amplifier after it
was sized, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The datasheet did not say that ``vss`` grounds the source and load, or
       that mismatch at fast_cold can exceed the 8 % reserve (D7).
     - low
     - doc/lna_sky130.rst says both.
     - the sp and op runs at fast_cold in the message of commit 446b302
