#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
out=build/bias
mkdir -p $out
tclsh studies/bias/run.tcl op > $out/op.out
tclsh studies/bias/run.tcl loop > $out/loop.out
tclsh studies/bias/run.tcl margins -scales 1.0 > $out/margins.out
tclsh studies/bias/run.tcl supply -scales 1.0 > $out/supply.out
tclsh studies/bias/run.tcl powerup tt slow_hot fast_cold ss_cold -scales 1.0 > $out/powerup_5n.out
tclsh studies/bias/run.tcl powerup tt slow_hot fast_cold ss_cold -scales 1.0 ramp=20u stop=60u > $out/powerup_20u.out
tclsh studies/bias/run.tcl rf tt -scales 0.9,1.0,1.1 > $out/rf.out
tclsh studies/bias/run.tcl rf slow_hot fast_cold -scales 1.0 >> $out/rf.out
tclsh studies/bias/run.tcl step tt -scales 1.0 > $out/step.out
for fraction in 0.78 0.8 0.81; do
    tclsh studies/bias/run.tcl fraction tt slow_hot fast_cold -scales 1.0 fraction=$fraction
done > $out/fraction.out
for corner in tt ss_cold ff_hot; do
    tclsh studies/bias/run.tcl op $corner -scales 1.0 -seeds 30 > $out/mismatch_$corner.out
done
