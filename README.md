# lnasize

`lnasize` sizes inductively degenerated low-noise amplifiers on the open process kits, writes their ngspice netlists and testbenches, predicts their noise figure and proves the prediction in ngspice. It is written in Tcl 8.6. This release sizes, draws and signs off the input stage of the SKY130 amplifier at 2.4 GHz: a common-source device with a gate spiral, a source spiral and a gate-source MIM, noise-matched and power-matched to 50 ohm together, biased by a replica of its own finger whose drain a small loop holds at 0.8 of vdd. It also sizes the three-stage dual-CS amplifier built on that stage and its all-cascode reference at equal current, predicts their noise figure with the Friis cascade, proves both in ngspice at every corner, and signs off the dual-CS amplifier on its schematic.

## Tools

| Tool | Use |
| --- | --- |
| Tcl 8.6 with tcllib | the sizer and its tests |
| ngspice (45 or later) | characterisation, proof and sign-off simulation |
| Magic 8.3 | layout, DRC and extraction |
| Netgen | the stand-in LVS with each spiral as an abstract cell |
| KLayout with its Python module | the kit's DRC deck and the spiral layout check |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

Each of these is used as the machine serves it, and none is replaced by another package. `.ci/run` installs from Debian's packages any that is missing (Netgen as `netgen-lvs`). The kits are read from `$PDK_ROOT` (sky130A), and the sizer stops if `PDK_ROOT` is not set.

## Use

On a fresh machine with the tools above:

    make          # sizes the default design (SKY130, 2.4 GHz, 12 mW), proves the stage at the typical corner and both amplifiers at every corner
    make test     # runs the tests; the last line is "N passed, N failed, N listed misses"

A listed miss is a test that fails on a known weakness of the design or of a check. Each one stands in `tests/misses` with its reason, is printed with that reason, and does not fail the run. A listed miss that passes, or that no test file defines, fails the run, so the list stays true.

`make layout` draws the stage in Magic, and `make signoff` runs `signoff run signoff/lna_sky130.toml` on it. `.ci/run` installs what it needs, builds every netlist and layout from source, runs the tests and both steps above, and prints `signoff/pending`, the list of figures and items not met yet.

The sizer's manual is doc/lnasize.rst, the spirals' is doc/spirals.rst, the stage's datasheet doc/stage1_sky130.rst and the amplifiers' doc/lna_sky130.rst.
