.subckt inductor2 p1 p2 bulk w=8 s=2e-6 d=100e-6 nr_r=3 sub=1 shield=0 stack=0 f0=2.44175e9
* On SKY130 signoff writes w and l under 1e-3 of every device line in
* microns before it simulates and leaves s and d alone, so w arrives in
* microns and s and d in metres. A w still in metres, or an s or d in
* microns, makes every element below infinite, which stops ngspice, and
* so does a line with both shield=1 and stack=1.
.param units = {w >= 1e-3 && s > 0 && s < 1e-3 && d > 0 && d < 1e-3 && nr_r >= 1 && shield * stack == 0 ? 1 : 1/0}
.param width = {w * 1e-6 * units}
.param pitch = {width + s}

* current-sheet inductance, Mohan et al.
.param outer = {d + 2 * nr_r * width + 2 * (nr_r - 1) * s}
.param fill = {(outer - d) / (outer + d)}
.param mu0 = {4e-7 * 3.141592653589793}
.param inductance = {mu0 * nr_r * nr_r * (outer + d) / 2 * 1.27 / 2 * (ln(2.07 / fill) + 0.18 * fill + 0.13 * fill * fill)}

* centreline lengths of the drawn spiral and of its underpass
.param length5 = {8 * (nr_r * (d + width) / 2 + pitch * nr_r * (nr_r - 1) / 2) + pitch}
.param length4 = {(nr_r + 1) * pitch}

* skin factor at f0 from the corner's sheet resistance and the kit's
* met5 and met4 thickness (kits/sky130.tcl)
.param depth5 = {sqrt(sw_sky130_fd_pr__res_generic_m5_rs * 1.26e-6 / (3.141592653589793 * f0 * mu0))}
.param skin5 = {1.26e-6 / (depth5 * (1 - exp(-1.26e-6 / depth5)))}
.param depth4 = {sqrt(sw_sky130_fd_pr__res_generic_m4_rs * 0.845e-6 / (3.141592653589793 * f0 * mu0))}
.param skin4 = {0.845e-6 / (depth4 * (1 - exp(-0.845e-6 / depth4)))}

* The capacitance per area and per length follows the corner's cap, which
* the kit's library sets in sw_cap_mim_ca (2.23e-15 high, 2e-15 nominal,
* 1.78e-15 low), from Magic's extraction style of that cap (kits/sky130.tcl).
.param capcorner = {sw_cap_mim_ca > 2.1e-15 ? 1 : sw_cap_mim_ca < 1.9e-15 ? -1 : 0}
.param area5 = {capcorner > 0 ? 7.76e-6 : capcorner < 0 ? 5.56e-6 : 6.32e-6}
.param fringe5 = {capcorner > 0 ? 44.91e-12 : capcorner < 0 ? 34.65e-12 : 38.85e-12}
.param areali = {capcorner > 0 ? 9.48e-6 : capcorner < 0 ? 6.97e-6 : 8.03e-6}
.param fringeli = {capcorner > 0 ? 47.09e-12 : capcorner < 0 ? 37.24e-12 : 41.15e-12}
.param area4 = {capcorner > 0 ? 10.7e-6 : capcorner < 0 ? 7.28e-6 : 8.42e-6}
.param fringe4 = {capcorner > 0 ? 42.40e-12 : capcorner < 0 ? 32.39e-12 : 36.68e-12}

* underpass crossings over the met4 to met5 gap in oxide of relative
* permittivity 3.9, and half the met5 capacitance to substrate by area and
* fringe, the fringe taken along the outer and inner edges of the winding
* only, since the turns shield each other's sides
.param eps0 = 8.8541878128e-12
.param crossing = {(nr_r - 1) * width * width * 3.9 * eps0 / (5.3711e-6 - 4.0211e-6 - 0.845e-6)}
.param oxide = {(area5 * length5 * width + fringe5 * 4 * (outer + d)) / 2}

* substrate branch of Yue and Wong; the kit gives no substrate resistivity,
* so these are the assumed 10 ohm cm and 50 um of lib/lnasize/spiral.tcl
.param csubstrate = {11.9 * eps0 * length5 * width / 50e-6}
.param rsubstrate = {0.1 * 50e-6 / (length5 * width)}

* A shielded spiral's oxide capacitance runs to the li1 strips, 2 um wide
* with 0.5 um slots, and to the substrate under the slots, with the met5
* fringe to li1. The strips reach a met1 frame 4 um wide
* 3 um past the turns; their squares and the frame's are those of
* lnasize::spiral::shielding.
.param shieldoxide = {((0.8 * areali + 0.2 * area5) * length5 * width + fringeli * 4 * (outer + d)) / 2}
.param half = {outer / 2}
.param depth = {half - d / 2}
.param stripsquares = {2.5e-6 * (d * (depth ** 3 / 3 + 3e-6 * depth * depth) + depth ** 4 / 6 + 2 * 3e-6 * depth ** 3 / 3) / (4 * depth * depth * (d + depth) ** 2) / 2e-6}
.param framesquares = {2 * (2 * (half + 3e-6) + 4e-6) / 4e-6 / 6}

* A stacked spiral's met4 runs under the turns but where the underpass
* crosses them, over its width and the 0.4 um wide-metal spacing each
* side. Its oxide capacitance is met4's to the substrate with met5's
* fringe, which Magic counts over met4 too.
.param cut = {(nr_r - 1) * (width + 2 * 0.4e-6)}
.param stackoxide = {(area4 * length5 * width + (fringe4 + fringe5) * 4 * (outer + d)) / 2}

* ngspice ignores the kit's tref = 30 on these models ("unrecognized
* parameter (tref) - ignored") and refers tc1 and tc2 to its TNOM of 27 C;
* dtemp = -3 puts the reference back at 30 C.
* Every kind has the same elements. With the kit's library loaded, .if in
* ngspice stops on the library's own parameters, so an element that a kind
* does not have is left open by a length of 1e15 um or a capacitance of
* 1e-21 F, or shorted by a length of 1e-6 um.
R5 p1 via sky130_fd_pr__res_generic_m5 w={w} l={(length5 - stack * cut) * 1e6 * skin5} dtemp=-3
R4turns p1 via sky130_fd_pr__res_generic_m4 w={w} l={stack ? (length5 - cut) * 1e6 * skin4 : 1e15} dtemp=-3
R5cuts via cuts sky130_fd_pr__res_generic_m5 w={w} l={stack && cut > 0 ? cut * 1e6 * skin5 : 1e-6} dtemp=-3
R4 cuts coil sky130_fd_pr__res_generic_m4 w={w} l={length4 * 1e6 * skin4} dtemp=-3
L1 coil p2 {inductance}
Cs p1 p2 {crossing}
Cox1 p1 substrate {sub * (shield ? shieldoxide : stack ? stackoxide : oxide)}
Cox2 p2 substrate {sub * (shield ? shieldoxide : stack ? stackoxide : oxide)}
Csub substrate bulk {shield ? 1e-21 : csubstrate}
Rsub substrate bulk {shield ? 1e15 : rsubstrate}
Rstrips substrate frame sky130_fd_pr__res_generic_l1 w=100 l={shield ? 100 * stripsquares : 1e15} dtemp=-3
Rframe frame bulk sky130_fd_pr__res_generic_m1 w=100 l={100 * framesquares} dtemp=-3
.ends inductor2
