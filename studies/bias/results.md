# Regulated replica bias of the input stage

This study designs the bias network of issue 8, item 1, that replaces the plain mirror XMbias and its bypass in the input stage. Every figure below is from ngspice 45 on the kit's models, and each table names the deck that made it.

## Circuit

The subcircuit `lna_sky130_bias` in `lna_sky130_bias.spice` has the ports vdd, vss, ibias and bias. The replica XMreplica sinks the reference on ibias and takes its gate from bias, which feeds M1's gate through the existing 10 kohm XRbias. It has M1's finger of 5 um and length of 0.15 um, so 4 fingers against M1's 96 set a ratio of 24.

Five equal xhigh_po_0p69 strips of 96 um divide vdd, and the target node sits one strip below vdd at 0.8 vdd. Two matched nMOS followers shift the replica's drain (XMsense) and the target (XMreference) down by a Vgs into the input range of a pfet_01v8_lvt pair, whose wells sit on the pair's tail. The pair's nMOS mirror has its diode on the sense side, which makes the loop negative, and its output drives bias directly. The output settles at the replica's gate voltage, between 0.60 and 0.78 V over the corners. A 0.81 pF MIM from ibias to bias is the Miller capacitor, with the replica as the loop's second stage. XRstart feeds the diode XMnbias, which sets the followers' sinks, and XMpbias_sink copies that current into the diode XMpbias for the pair's tail. That branch has no state without current, so it also starts the loop. The gate node needs no bypass.

| Device | Kit device | Fingers x width, length | Current at tt (`margins.sp`) |
| --- | --- | --- | --- |
| XMreplica | nfet_01v8 | 4 x 5 um, 0.15 um | the reference |
| Xcompensation | cap_mim_m3_1 | 20 x 20 um, 0.81 pF | |
| XRupper, XRlower1 to XRlower4 | res_xhigh_po_0p69 | 96 um each, about 0.3 Mohm | 1.2 uA |
| XMsense, XMreference | nfet_01v8 | 1 x 6 um, 2 um | 3.2 uA each |
| XMsense_sink, XMreference_sink | nfet_01v8 | 1 x 4 um, 3 um | 3.2 uA each |
| XMpair_sense, XMpair_reference | pfet_01v8_lvt | 4 x 6 um, 3 um | 3.2 uA each |
| XMload_diode, XMload | nfet_01v8 | 1 x 6 um, 3 um | 3.2 uA each |
| XMtail | pfet_01v8 | 2 x 4 um, 1.5 um | 6.3 uA |
| XRstart | res_xhigh_po_0p35 | 47 um | 3.2 uA |
| XMnbias, XMpbias_sink | nfet_01v8 | 1 x 4 um, 3 um | 3.2 uA each |
| XMpbias | pfet_01v8 | 1 x 4 um, 1.5 um | 3.2 uA |

The divider's current is the extra current of `op.sp` less the branch currents of `margins.sp`.

`stage1_core.spice` is the stage of `designs/sky130_2.4/lna_sky130_stage1.spice` at commit 80fc9dd without XMbias and Xbias_bypass, with XRbias fed from the port bias. It adds the 0 V source Vm1 in M1's drain, from which every bench reads M1's current. `stage1_replica.spice` joins the core and the network into the stage with the ports of the original.

## Benches

`run.tcl` runs a deck at chosen corners and reference currents as signoff runs a bench. It writes the corner's model section, temperature and supply from `lnasize::spice::header`, the spiral model and the three cells before the deck, with w and l in microns from `lnasize::spice::for_ngspice`, and runs it through `lnasize::spice::run`. The complete deck of each run stays as run.sp in a folder under `build/bias/<deck>/` named by the corner, the reference current and any parameters or seed. For the loop-gain benches it also writes each cell with the loop broken (`_broken`). `all.sh` runs every figure of this page into `build/bias/*.out`.

    tclsh studies/bias/run.tcl op                          # every corner at 0.9, 1.0 and 1.1
    tclsh studies/bias/run.tcl powerup tt -scales 1.0 ramp=20u stop=60u
    tclsh studies/bias/run.tcl op tt -scales 1.0 -seeds 30 # the kit's mismatch, 30 seeds

The corners are tt, slow_hot and fast_cold of `signoff/lna_sky130.limits.toml` and three crossings at 1.62 V. These are ss_cold (ss, -40 C), ss_room (ss, 27 C) and ff_hot (ff, 85 C), and each takes the passive corner that the locked corners pair with its process, high for ss and low for ff.

In every bench a kit pMOS mirror feeds ibias. Its diode copies an ideal 100 uA times ibias_scale from a source of its own at the supply voltage, and its output runs from vdd. Both devices are pfet_01v8 with 40 fingers of 10 um and a length of 4 um, wide enough to stay saturated at 0.32 V and long enough that the output delivers 98.8 to 99.2 % of the ideal current at every corner.

| Deck | Measures |
| --- | --- |
| `op.sp` | M1's current, V(ibias), V(bias), headroom, regulation error and its parts, extra supply current, delivered reference |
| `loop.sp` | loop gain with 1 pF added on ibias, broken at the sense follower's gate |
| `step.sp` | a 1 uA step on ibias in a transient against the response that the broken loop predicts |
| `powerup.sp` | power-up from a supply and reference ramp of 5 ns or 20 us |
| `rf.sp` | S11 and NF of the stage on the network and on an ideal gate bias at the same M1 current |
| `fraction.sp` | M1's current on an ideal replica loop at a chosen fraction |
| `supply.sp` | regulation as the supply falls to 1.25 V |
| `margins.sp` | the current and saturation margin of each of the network's transistors |

## Summary

| Requirement | Value | Reached | Deck |
| --- | --- | --- | --- |
| Spread of M1's current over tt, slow_hot and fast_cold, nominal reference | at most 1.12, goal near 1.085 | 1.093 | `op.sp` |
| vdd - V(ibias), every corner and reference current | at least 0.3 V | 0.3225 V least | `op.sp` |
| Regulation error at the six corners | within 20 mV | 1.45 mV largest | `op.sp` |
| Phase margin with 1 pF on ibias | at least 45 deg | 70.4 deg least | `loop.sp` |
| Power-up, 5 ns and 20 us | within 1 %, one operating point | met at the four corners | `powerup.sp` |
| Extra supply current | under 50 uA | 27.1 uA most | `op.sp` |
| S11 worst and NF at 2441.75 MHz against an ideal bias, tt | within 0.5 dB and 0.05 dB | 0.0072 dB and 0.0004 dB | `rf.sp` |

Every requirement is met. The spread of 1.093 stays above the goal of 1.085, as the section on the fraction explains.

## Operating point

The regulation error is V(ibias) - 0.8 vdd. It is the divider's error, 0.11 to 0.17 mV, and the loop's own offset, -0.43 to 1.34 mV, together. The extra current is the supply current less M1's current and the reference that the network sinks.

| Corner | Scale | M1 (mA) | V(ibias) (V) | V(bias) (V) | vdd - V(ibias) (V) | Error (mV) | Extra (uA) | Reference (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.9 | 2.309 | 1.4405 | 0.6826 | 0.3595 | +0.55 | 20.4 | 89.16 |
| tt | 1.0 | 2.539 | 1.4406 | 0.6888 | 0.3594 | +0.62 | 20.4 | 99.05 |
| tt | 1.1 | 2.766 | 1.4407 | 0.6945 | 0.3593 | +0.69 | 20.4 | 108.94 |
| slow_hot | 0.9 | 2.206 | 1.2973 | 0.6999 | 0.3228 | +1.25 | 15.4 | 89.00 |
| slow_hot | 1.0 | 2.421 | 1.2974 | 0.7072 | 0.3226 | +1.35 | 15.4 | 98.85 |
| slow_hot | 1.1 | 2.633 | 1.2974 | 0.7138 | 0.3225 | +1.45 | 15.4 | 108.69 |
| fast_cold | 0.9 | 2.403 | 1.5837 | 0.6499 | 0.3963 | -0.26 | 27.1 | 89.25 |
| fast_cold | 1.0 | 2.646 | 1.5838 | 0.6545 | 0.3962 | -0.21 | 27.1 | 99.15 |
| fast_cold | 1.1 | 2.886 | 1.5838 | 0.6586 | 0.3962 | -0.16 | 27.1 | 109.06 |
| ss_cold | 0.9 | 2.316 | 1.2971 | 0.7648 | 0.3229 | +1.11 | 14.3 | 89.02 |
| ss_cold | 1.0 | 2.545 | 1.2972 | 0.7702 | 0.3228 | +1.18 | 14.3 | 98.89 |
| ss_cold | 1.1 | 2.770 | 1.2972 | 0.7751 | 0.3228 | +1.24 | 14.3 | 108.76 |
| ss_room | 0.9 | 2.247 | 1.2972 | 0.7290 | 0.3228 | +1.18 | 14.9 | 89.02 |
| ss_room | 1.0 | 2.468 | 1.2973 | 0.7354 | 0.3227 | +1.26 | 14.9 | 98.89 |
| ss_room | 1.1 | 2.684 | 1.2973 | 0.7412 | 0.3227 | +1.34 | 14.9 | 108.74 |
| ff_hot | 0.9 | 2.341 | 1.2960 | 0.6016 | 0.3240 | +0.02 | 21.0 | 89.03 |
| ff_hot | 1.0 | 2.575 | 1.2961 | 0.6085 | 0.3239 | +0.15 | 21.0 | 98.88 |
| ff_hot | 1.1 | 2.806 | 1.2963 | 0.6148 | 0.3237 | +0.27 | 21.0 | 108.72 |

M1's current over 24 times the delivered reference is 1.021 at slow_hot, 1.068 at tt and 1.112 at fast_cold, where the plain mirror gave 1.52, 1.93 and 2.70. The spread over the three locked corners is 1.089, 1.093 and 1.096 at a reference of 0.9, 1.0 and 1.1 times nominal, and the crossings stay inside it. With the ratio of 24, M1 draws 2.539 mA at tt, which is 1.6 % above the 2.5 mA of the budget table.

## Fraction

M1's drain sits near vdd and the replica's at the fraction of it, so the kit's drain-induced barrier lowering leaves a rise that grows with the gap. `fraction.sp` holds the replica's drain at the fraction exactly and its current at the reference exactly, with ideal elements in the bench, and gives this spread at the nominal reference.

| Fraction | tt (mA) | slow_hot (mA) | fast_cold (mA) | Spread |
| --- | --- | --- | --- | --- |
| 0.78 | 2.606 | 2.478 | 2.726 | 1.100 |
| 0.80 | 2.562 | 2.448 | 2.667 | 1.089 |
| 0.81 | 2.540 | 2.433 | 2.638 | 1.084 |

The goal of 1.085 needs 0.81, which leaves 0.308 V to vdd at 1.62 V before any offset. The network's offset under the kit's mismatch has a standard deviation of 3.5 mV, so 0.81 would break the 0.3 V row at about 2 sigma. At 0.8 the same margin is 22.5 mV, more than 6 sigma, and the spread is 1.093 with the real loop and the pMOS reference. The remaining 0.3 % over the ideal loop comes mostly from the reference mirror, which delivers 98.85 uA at slow_hot and 99.15 uA at fast_cold.

## Loop gain

`loop.sp` breaks the loop at the gate of the sense follower XMsense, a MOS gate that draws no current. An inductor of 1 GH carries the DC of ibias to the gate and 1 F couples the gate to the AC source, so the operating point is the closed loop's. The loop gain is -V(ibias)/V(gate). The broken cell keeps a copy of the follower and its sink on ibias, so ibias keeps the gate's load. The closed-loop impedance at ibias that the broken loop predicts, Z/(1+T), agrees with the intact stage's within 0.035 dB from 2.5 kHz to 200 MHz (`step.sp`, loading_error_db).

| Corner | Scale | Phase margin (deg) | Unity gain (MHz) | Gain at 1 kHz (dB) |
| --- | --- | --- | --- | --- |
| tt | 0.9 | 74.9 | 5.04 | 66.8 |
| tt | 1.0 | 75.2 | 5.08 | 66.7 |
| tt | 1.1 | 75.5 | 5.12 | 66.6 |
| slow_hot | 0.9 | 77.4 | 3.33 | 64.7 |
| slow_hot | 1.0 | 77.7 | 3.36 | 64.5 |
| slow_hot | 1.1 | 78.0 | 3.38 | 64.4 |
| fast_cold | 0.9 | 70.4 | 8.23 | 69.3 |
| fast_cold | 1.0 | 70.6 | 8.30 | 69.2 |
| fast_cold | 1.1 | 70.8 | 8.36 | 69.1 |
| ss_cold | 0.9 | 78.5 | 4.33 | 66.9 |
| ss_cold | 1.0 | 78.8 | 4.35 | 66.9 |
| ss_cold | 1.1 | 79.0 | 4.38 | 66.8 |
| ss_room | 0.9 | 78.1 | 3.68 | 65.8 |
| ss_room | 1.0 | 78.4 | 3.70 | 65.8 |
| ss_room | 1.1 | 78.6 | 3.72 | 65.7 |
| ff_hot | 0.9 | 75.2 | 4.55 | 61.0 |
| ff_hot | 1.0 | 75.7 | 4.59 | 60.7 |
| ff_hot | 1.1 | 76.2 | 4.61 | 60.3 |

## Step on ibias

`step.sp` steps 1 uA into ibias at tt with the nominal reference and 1 pF added, in a transient with a relative tolerance of 1e-6. The Miller capacitor carries the step onto bias at once, and XRbias with the input block and M1's gate capacitance behind it smooths the rest, so neither V(bias) nor M1's current overshoots (0.00 %). The loop's damping shows in V(ibias). It jumps, peaks and returns to its target.

The same deck computes the response that the loop gain predicts. With the loop broken as above, it measures the loop gain T, the impedance Z at ibias and the transfers to bias and to M1's drain, then takes the step response of Z/(1+T) by the sine transform of its real part over 40000 points from 2.5 kHz to 200 MHz. It does the same with T doubled, halved, and with one pole added in the amplifier where the margin falls to 60 and to 45 degrees. The time grid is 1 ns.

| Loop gain | Peak of V(ibias) (mV) | At (ns) | Undershoot (% of peak) | Final (uV) | RMS distance from transient (% of peak) | V(bias) overshoot (%) |
| --- | --- | --- | --- | --- | --- | --- |
| transient | 1.284 | 27 | 0.00 | 7.39 | | 0.00 |
| T as measured, 75.2 deg | 1.293 | 27 | 0.01 | 7.38 | 0.41 | 0.05 |
| 2 T | 1.048 | 17 | 0.02 | 3.67 | 11.6 | 2.28 |
| T / 2 | 1.688 | 48 | 0.01 | 14.80 | 18.5 | 0.04 |
| T with a pole at 17.1 MHz, 60 deg | 1.556 | 32 | 0.01 | 7.38 | 4.27 | 0.19 |
| T with a pole at 6.45 MHz, 45 deg | 1.798 | 38 | 8.40 | 7.38 | 11.6 | 3.29 |

The transient follows the measured loop gain to 0.41 % of its peak, ten times closer than any alternative. A margin of 60 degrees would raise the peak by 20 %, and 45 degrees would add an undershoot of 8 %. Twice the loop gain would move the peak from 27 to 17 ns and halve the final value, and half the loop gain would move it to 48 ns and double the final value. With the sense swapped, Z(0)/(1-T(0)) gives a final value of -7.43 uV against the measured +7.39 uV, and the loop would be unstable. Between the predictions for 75.2 and 60 degrees the peak rises by about 1.3 % per degree, so the 0.7 % by which the transient's peak lies below the prediction amounts to about half a degree.

## Power-up

`powerup.sp` ramps the supply, the reference's own supply and the ideal reference together from zero, and compares the transient with the operating point of the same deck. Times are from the start of the ramp. The network's nodes are ibias, bias, the target, the three taps of the divider, both follower outputs, the tail, the mirror, nbias and pbias.

| Ramp | Corner | M1 within 1 % from (us) | V(ibias) within 1 mV from (us) | V(bias) within 1 mV from (us) | Every node within 1 mV from (us) | M1 at the end from its op (%) | Largest node distance at the end (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 5 ns | tt | 0.87 | 0.94 | 0.66 | 0.94 | 7e-7 | 0.0039 |
| 5 ns | slow_hot | 1.22 | 1.34 | 1.01 | 1.34 | 1e-6 | 0.0035 |
| 5 ns | fast_cold | 0.63 | 0.65 | 0.41 | 0.65 | 1e-7 | 0.0032 |
| 5 ns | ss_cold | 1.38 | 1.45 | 1.12 | 1.45 | 6e-7 | 0.0037 |
| 20 us | tt | 19.77 | 20.03 | 18.72 | 20.03 | 6e-7 | 0.0039 |
| 20 us | slow_hot | 19.80 | 20.04 | 19.37 | 20.04 | 1e-7 | 0.0041 |
| 20 us | fast_cold | 19.75 | 20.01 | 13.24 | 20.01 | 9e-7 | 0.0033 |
| 20 us | ss_cold | 19.78 | 20.03 | 18.71 | 20.03 | 3e-7 | 0.0036 |

After a 5 ns ramp the tail current slews bias up against the Miller capacitor and the input block behind XRbias, and ibias rests at vdd until the replica takes the reference. Every node then settles on the operating point, so there is no second one. On the 20 us ramp M1's current tracks the ramping reference and is within 1 % before the ramp ends, and the network's nodes settle 10 to 40 ns after it.

## RF figures

`rf.sp` holds the stage on the network and the core stage on an ideal source at the network's V(bias), which gives the same M1 current within 20 nA. S11 is the worst over 11 points from 2400 to 2483.5 MHz and NF is at 2441.75 MHz with a 290 K source. The network's share is the rise of the output noise power over the ideal bias, and it includes the bench's reference mirror.

| Corner | Scale | M1 (mA) | S11 (dB) | Ideal S11 (dB) | Change (dB) | NF (dB) | Ideal NF (dB) | Change (dB) | Network's share of output noise (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.9 | 2.309 | -25.37 | -25.38 | 0.0072 | 2.547 | 2.547 | 0.00039 | 0.029 |
| tt | 1.0 | 2.539 | -23.62 | -23.63 | 0.0067 | 2.498 | 2.498 | 0.00038 | 0.028 |
| tt | 1.1 | 2.766 | -22.35 | -22.35 | 0.0062 | 2.458 | 2.458 | 0.00037 | 0.028 |
| slow_hot | 1.0 | 2.421 | -22.04 | -22.04 | 0.0062 | 3.683 | 3.682 | 0.00017 | 0.011 |
| fast_cold | 1.0 | 2.646 | -18.74 | -18.74 | 0.0049 | 1.462 | 1.461 | 0.00067 | 0.071 |

## Margins

Under the kit's mismatch (`op.sp` with 30 seeds at tt, ss_cold and ff_hot), the regulation error has a standard deviation of 3.47 to 3.48 mV. The loop's offset contributes 3.5 mV and the divider 1.5 to 1.6 mV. The worst of the 90 samples is 9.9 mV of error, and the least headroom is 0.316 V at ss_cold. M1's current varies by 3.3 to 4.4 % (one standard deviation), mostly from the replica's mismatch to M1 at 4 fingers.

`supply.sp` lowers the supply below its range. The error stays within 20 mV down to 1.25 V at every corner.

| Corner | 1.55 V | 1.50 V | 1.45 V | 1.40 V | 1.35 V | 1.30 V | 1.25 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.01 | 1.16 | 1.36 | 1.66 | 2.17 | 3.08 | 4.94 |
| slow_hot | 1.56 | 1.77 | 2.08 | 2.56 | 3.39 | 4.92 | 7.95 |
| fast_cold | 0.13 | 0.19 | 0.27 | 0.37 | 0.53 | 0.83 | 1.55 |
| ss_cold | 1.28 | 1.36 | 1.46 | 1.59 | 1.76 | 2.05 | 2.61 |
| ss_room | 1.40 | 1.52 | 1.69 | 1.92 | 2.27 | 2.83 | 3.87 |
| ff_hot | 0.32 | 0.53 | 0.89 | 1.58 | 3.02 | 6.13 | 12.53 |

The values are the regulation error in mV. `margins.sp` gives each transistor's |Vds| less the Vdsat that BSIM4 reports. The least over the network is 0.225 V, at the pair in ff_hot, and 0.231 V at the tail in ss_cold.

## Stage 3 of the dual-CS amplifier

`stage3.sh` holds a replica finger's drain at 0.8 of vdd, as an ideal loop does, sets its gate for 25 uA, and reads one common-source finger and one cascode (a finger under a finger whose gate is on vdd) at that gate voltage, with their drains 30 mV under vdd. The replica is either a plain finger, as in the input stage, or a cascoded one. The currents are in uA.

| Corner | CS, plain replica | cascode, plain replica | CS, cascoded replica | cascode, cascoded replica |
| --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 29.30 | 18.95 | 38.97 | 25.32 |
| ss, 1.62 V, 85 C | 28.18 | 19.58 | 35.75 | 25.14 |
| ff, 1.98 V, -40 C | 30.52 | 19.03 | 41.05 | 25.55 |
| ss, 1.62 V, -40 C | 29.14 | 17.53 | 40.97 | 25.20 |
| ff, 1.62 V, 85 C | 29.88 | 18.21 | 42.24 | 25.58 |

Over tt, slow_hot and fast_cold, a cascode under the input stage's plain replica spreads by 1.033 and a common-source finger by 1.083. A cascoded replica would give the cascode 1.016 but the common-source stages 1.148, over the bias requirement of 1.12. So stages 1 and 2 of the dual-CS amplifier (common source) and stage 3 (a cascode) all take their gate voltage from the input stage's plain replica. The all-cascode reference, whose stages are all cascodes, takes it from a cascoded replica. The crossings are not part of the spread requirement; there the cascode under the plain replica reaches 1.117 of its least value.

## Open points

The spread of 1.093 meets the row of 1.12 but not the goal near 1.085, for the reason under Fraction. M1 draws 2.539 mA at tt with the ratio of 24, and the ratio moves only in steps of whole fingers. The study does not cover the layout, the extraction or the source of the reference on the chip.
