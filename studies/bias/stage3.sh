#!/bin/sh
# Per-finger currents of a common-source finger and of a cascode (its gate
# on vdd) at the gate voltage where a replica finger sinks 25 uA with its
# drain held at 0.8 of vdd, as an ideal loop holds it. The replica is
# either a plain finger or a finger under a cascode finger. Prints one
# line a corner, in amperes.
set -e
cd "$(dirname "$0")/../.."
out=build/bias/stage3
mkdir -p $out
printf 'set num_threads=1\nset ngbehavior=hsa\n' > $out/.spiceinit
while read process vdd temp; do
    deck=$out/$process$temp.sp
    cat > $deck <<DECK
* stage 3 bias at $process, $vdd V, $temp C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
vdd vdd 0 $vdd
vg g 0 0.6
vtop top 0 {0.8*$vdd}
xr nb g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xrc top vdd nb 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
vrep rep 0 {0.8*$vdd}
xrep rep g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
vcs dcs 0 {$vdd-0.03}
xcs dcs g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
vd3 d3 0 {$vdd-0.03}
xm3 n3 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xm4 d3 vdd n3 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
.control
dc vg 0.3 1.0 0.0005
let cascoded = -i(vtop)
let plain = -i(vrep)
let common_source = -i(vcs)
let cascode = -i(vd3)
meas dc cs_plain find common_source when plain=25e-6
meas dc cascode_plain find cascode when plain=25e-6
meas dc cs_cascoded find common_source when cascoded=25e-6
meas dc cascode_cascoded find cascode when cascoded=25e-6
.endc
.end
DECK
    (cd $out && ngspice -b $process$temp.sp 2>&1) | awk -v c="$process $vdd V $temp C:" '
        /^(cs_plain|cascode_plain|cs_cascoded|cascode_cascoded) / {line = line " " $1 " " $3}
        END {print c line}'
done <<CORNERS
tt 1.8 27
ss 1.62 85
ff 1.98 -40
ss 1.62 -40
ff 1.62 85
CORNERS
