# Each entry is: key, value in SI units (names are strings), the kit file under
# $PDK_ROOT/sky130A that holds it, and text that the file holds at that entry.
# tests/kit.test reads every file and finds every text.

set entries {
    kit.folder            sky130A                  libs.tech/magic/sky130A.tech          {sky130A}
    models.library        libs.tech/combined/sky130.lib.spice libs.tech/combined/sky130.lib.spice {.lib tt}
    models.scale          1e-6                     libs.tech/combined/continuous/models_global.spice {.option scale=1.0u}

    nmos.model            sky130_fd_pr__nfet_01v8  libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice {xsky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8}
    nmos.length           0.15e-6                  libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice {lmin = 1.5e-07 lmax = 1.8e-07 wmin = 7.0e-06 wmax = 0.0001}
    nmos.tnoimod          1                        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice {tnoimod = 1.0}
    nmos.rgatemod         0                        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice {rgatemod = 0.0}
    nmos.diffusion        0.29e-6                  libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym {int((nf+1)/2) * W/nf * 0.29}

    supply.nominal        1.8                      libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib {nom_voltage : 1.8000000000;}

    mim.model             sky130_fd_pr__cap_mim_m3_1 libs.tech/combined/continuous/models_capacitors.spice {.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1}
    mim.density           2e-3                     libs.tech/combined/continuous/parameters_cap_nom.spice {.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}}
    mim.grow              0.15e-6                  libs.tech/combined/continuous/parameters_cap_nom.spice {.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}}
    mim.width.min         1.0e-6                   libs.tech/magic/sky130A.tech           {width *mimcap 1000 "MiM cap width < %d (capm.1)"}
    mim.spacing           0.84e-6                  libs.tech/magic/sky130A.tech           {spacing *mimcap *mimcap 840 touching_ok "MiM cap spacing < %d (capm.2a)"}
    mim.metal3.surround   0.14e-6                  libs.tech/magic/sky130A.tech           {surround *mimcap *metal3/m3 140 absence_illegal}

    resistor.model        sky130_fd_pr__res_xhigh_po libs.tech/combined/continuous/models_resistors.spice {.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1}
    resistor.sheet        2000                     libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}}

    met4.model            sky130_fd_pr__res_generic_m4 libs.tech/combined/continuous/models_resistors.spice {.model sky130_fd_pr__res_generic_m4 r}
    met4.sheet            0.046                    libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.0}}
    met4.tc1              3.424e-3                 libs.tech/combined/continuous/models_resistors.spice {.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3}
    met4.tc2              -7.739e-7                libs.tech/combined/continuous/models_resistors.spice {.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7}
    met4.height           4.0211e-6                libs.tech/magic/sky130A.tech           {height allm4	     4.0211 0.845}
    met4.thickness        0.845e-6                 libs.tech/magic/sky130A.tech           {height allm4	     4.0211 0.845}
    met4.width.min        0.3e-6                   libs.tech/magic/sky130A.tech           {width allm4,m4fill 300 "Metal4 width < %d (met4.1)"}
    met4.spacing          0.3e-6                   libs.tech/magic/sky130A.tech           {spacing allm4  allm4,obsm4,m4fill 300 touching_ok      "Metal4 spacing < %d (met4.2)"}
    met4.spacing.wide     0.4e-6                   libs.tech/magic/sky130A.tech           {widespacing allm4,m4fill 3005 allm4,obsm4  400 touching_ok}

    met5.model            sky130_fd_pr__res_generic_m5 libs.tech/combined/continuous/models_resistors.spice {.model sky130_fd_pr__res_generic_m5 r}
    met5.sheet            0.0275                   libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0}}
    met5.sheet.high       0.032                    libs.tech/combined/continuous/parameters_res_high.spice {.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0045000000000000005}}
    met5.sheet.low        0.022                    libs.tech/combined/continuous/parameters_res_low.spice {.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*-0.005500000000000001}}
    met5.tc1              3.5e-3                   libs.tech/combined/continuous/models_resistors.spice {.param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3}
    met5.tc2              -7.5e-7                  libs.tech/combined/continuous/models_resistors.spice {.param   tc2sky130_fd_pr__res_generic_m5=  -7.500e-7}
    met5.tref             30                       libs.tech/combined/continuous/models_resistors.spice {dw = {"-sw_m5_dw/2-m5_dw/2"} tref = 30}
    met5.height           5.3711e-6                libs.tech/magic/sky130A.tech           {height allm5	     5.3711 1.26}
    met5.thickness        1.26e-6                  libs.tech/magic/sky130A.tech           {height allm5	     5.3711 1.26}
    met5.width.min        1.6e-6                   libs.tech/magic/sky130A.tech           {width allm5,m5fill 1600 "Metal5 width < %d (met5.1)"}
    met5.spacing          1.6e-6                   libs.tech/magic/sky130A.tech           {spacing allm5  allm5,obsm5,m5fill 1600 touching_ok "Metal5 spacing < %d (met5.2)"}
    met5.area.min         4e-12                    libs.tech/magic/sky130A.tech           {area allm5,obsm5 4000000 1600 "Metal5 minimum area < %a (met5.4)"}

    via4.size             1.18e-6                  libs.tech/magic/sky130A.tech           {width v4/m4 1180 "via4 width < %d (via4.1 + 2 * via4.4)"}
    via4.spacing          0.42e-6                  libs.tech/magic/sky130A.tech           {spacing v4 v4 420 touching_ok "via4 spacing < %d (via4.2 - 2 * via4.4)"}
    via4.met5.surround    0.12e-6                  libs.tech/magic/sky130A.tech           {surround v4/m5 *m5,rm5 120 absence_illegal}

    grid                  0.005e-6                 libs.tech/magic/sky130A.tech           {scalefactor 10  nanometers}

    met4.sheet.high       0.053                    libs.tech/combined/continuous/parameters_res_high.spice {.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.006999999999999999}}
    met4.sheet.low        0.039                    libs.tech/combined/continuous/parameters_res_low.spice {.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*-0.006999999999999999}}
    met4.tref             30                       libs.tech/combined/continuous/models_resistors.spice {dw = {"-sw_m4_dw/2-m4_dw/2"} tref = 30}
    met4.dw               -0.025e-6                libs.tech/combined/continuous/models_resistors.spice {+ m4_dw = -0.025u}
    met4.dw.corner        0                        libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_m4_dw = {0.0+corner_factor*0.0}}
    met4.dw.corner.high   -6.5e-8                  libs.tech/combined/continuous/parameters_res_high.spice {.param sw_m4_dw = {0.0+corner_factor*-6.5e-08}}
    met4.dw.corner.low    6.5e-8                   libs.tech/combined/continuous/parameters_res_low.spice {.param sw_m4_dw = {0.0+corner_factor*6.5e-08}}
    met5.dw               -0.09e-6                 libs.tech/combined/continuous/models_resistors.spice {+ m5_dw = -0.09u}
    met5.dw.corner        0                        libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_m5_dw = {0.0+corner_factor*0.0}}
    met5.dw.corner.high   -1.7e-7                  libs.tech/combined/continuous/parameters_res_high.spice {.param sw_m5_dw = {0.0+corner_factor*-1.7e-07}}
    met5.dw.corner.low    1.7e-7                   libs.tech/combined/continuous/parameters_res_low.spice {.param sw_m5_dw = {0.0+corner_factor*1.7e-07}}
    licon.size            0.17e-6                  libs.tech/magic/sky130A.tech           {width psc/li 170 "P-tap contact width     < %d (licon.1)"}
    tap.licon.surround    0.12e-6                  libs.tech/magic/sky130A.tech           {surround psc/a *psd,ndiff,corepvar 120 directional}
    tap.area.min          0.07011e-12              libs.tech/magic/sky130A.tech           {area  *psd,*mvpsd 70110 150 "P-tap minimum area < 0.07011um^2 (psd.10b)"}
    li.licon.surround     0.08e-6                  libs.tech/magic/sky130A.tech           {*li,rli,coreli 80 directional}
    li.area.min           0.0561e-12               libs.tech/magic/sky130A.tech           {area allli,*obsli 56100 170 "Local interconnect minimum area < %a (li.6)"}
    mcon.size             0.17e-6                  libs.tech/magic/sky130A.tech           {width mcon/m1 170 "mcon.width < %d (mcon.1)"}
    met1.mcon.surround    0.06e-6                  libs.tech/magic/sky130A.tech           {surround mcon/m1 *met1 60 directional}
    met1.area.min         0.083e-12                libs.tech/magic/sky130A.tech           {area allm1,*obsm1 83000 140 "Metal1 minimum area < %a (met1.6)"}
    met4.area.min         0.24e-12                 libs.tech/magic/sky130A.tech           {area allm4,obsm4 240000 300 "Metal4 minimum area < %a (met4.4a)"}

    met1.spacing.wide     0.28e-6                  libs.tech/magic/sky130A.tech           {widespacing allm1 3005 allm1,*obsm1,m1fill 280 touching_ok}
    via1.size             0.26e-6                  libs.tech/magic/sky130A.tech           {width v1/m1 260 "Via1 width < %d (via.1a + 2 * via.4a)"}
    via1.surround         0.03e-6                  libs.tech/magic/sky130A.tech           {surround v1/m1 *m1,rm1 30 directional}
    met2.spacing.wide     0.28e-6                  libs.tech/magic/sky130A.tech           {widespacing allm2 3005 allm2,obsm2,m2fill  280 touching_ok}
    via2.size             0.28e-6                  libs.tech/magic/sky130A.tech           {width v2/m2 280 "via2 width < %d (via2.1a + 2 * via2.4)"}
    via2.met2.surround    0.045e-6                 libs.tech/magic/sky130A.tech           {surround v2/m2 *m2,rm2 45 directional}
    via2.met3.surround    0.025e-6                 libs.tech/magic/sky130A.tech           {surround v2/m3 *m3,rm3 25 absence_illegal}
    met3.spacing.wide     0.4e-6                   libs.tech/magic/sky130A.tech           {widespacing allm3,m3fill 3005 allm3,obsm3  400 touching_ok}
    via3.size             0.32e-6                  libs.tech/magic/sky130A.tech           {width v3/m3 320 "via3 width < %d (via3.1 + 2 * via3.4)"}
    via3.met3.surround    0.03e-6                  libs.tech/magic/sky130A.tech           {surround v3/m3 *m3,rm3 30 directional}
    via3.met4.surround    0.005e-6                 libs.tech/magic/sky130A.tech           {surround v3/m4 *m4,rm4 5 absence_illegal}
    mim.metal3.spacing    1.34e-6                  libs.tech/magic/sky130A.tech           {spacing *metal3 *mimcap 1340 surround_ok}

    damping.model         sky130_fd_pr__res_generic_po libs.tech/combined/continuous/models_resistors.spice {.subckt  sky130_fd_pr__res_generic_po r0 r1 mult=1}
    damping.sheet         48.2                     libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_rp1 = {48.2+corner_factor*0.0}}
    met5.substrate.area   6.32e-6                  libs.tech/magic/sky130A.tech           {defaultareacap     allm5 metal5 6.32}
    met5.substrate.fringe 38.85e-12                libs.tech/magic/sky130A.tech           {defaultperimeter   allm5 metal5 38.85}
    li.sheet              12.3                     libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_rl1 = {12.3+corner_factor*0.0}}
    li.sheet.high         14.8                     libs.tech/combined/continuous/parameters_res_high.spice {.param sw_rl1 = {12.3+corner_factor*2.5}}
    li.sheet.low          9.6                      libs.tech/combined/continuous/parameters_res_low.spice {.param sw_rl1 = {12.3+corner_factor*-2.700000000000001}}
    li.tc1                6.045e-4                 libs.tech/combined/continuous/models_resistors.spice {.param   tc1rl1=   6.045e-4}
    li.tc2                -3.693e-7                libs.tech/combined/continuous/models_resistors.spice {.param   tc2rl1=  -3.693e-7}
    li.width.min          0.17e-6                  libs.tech/magic/sky130A.tech           {width *li 170 "Local interconnect width < %d (li.1)"}
    li.spacing            0.17e-6                  libs.tech/magic/sky130A.tech           {spacing *locali,rli *locali,rli,*obsli 170 touching_ok}
    met1.sheet            0.124                    libs.tech/combined/continuous/parameters_res_nom.spice {.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.0}}
    met1.sheet.high       0.143                    libs.tech/combined/continuous/parameters_res_high.spice {.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.01899999999999999}}
    met1.sheet.low        0.105                    libs.tech/combined/continuous/parameters_res_low.spice {.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*-0.019000000000000003}}
    met1.tc1              3.179e-3                 libs.tech/combined/continuous/models_resistors.spice {.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3}
    met1.tc2              3.094e-7                 libs.tech/combined/continuous/models_resistors.spice {.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7}
    met5.li.area          8.03e-6                  libs.tech/magic/sky130A.tech           {defaultoverlap     allm5 metal5 allli locali 8.03}
    met5.li.fringe        41.15e-12                libs.tech/magic/sky130A.tech           {defaultsideoverlap allm5 metal5 allli locali 41.15}
    met4.substrate.area   8.42e-6                  libs.tech/magic/sky130A.tech           {defaultareacap     allm4 metal4 8.42}
    met4.substrate.fringe 36.68e-12                libs.tech/magic/sky130A.tech           {defaultperimeter   allm4 metal4 36.68}
    met5.substrate.area.high   7.76e-6             libs.tech/magic/sky130A.tech           {defaultareacap     allm5 metal5 7.76}
    met5.substrate.area.low    5.56e-6             libs.tech/magic/sky130A.tech           {defaultareacap     allm5 metal5 5.56}
    met5.substrate.fringe.high 44.91e-12           libs.tech/magic/sky130A.tech           {defaultperimeter   allm5 metal5 44.91}
    met5.substrate.fringe.low  34.65e-12           libs.tech/magic/sky130A.tech           {defaultperimeter   allm5 metal5 34.65}
    met5.li.area.high          9.48e-6             libs.tech/magic/sky130A.tech           {defaultoverlap     allm5 metal5 allli locali 9.48}
    met5.li.area.low           6.97e-6             libs.tech/magic/sky130A.tech           {defaultoverlap     allm5 metal5 allli locali 6.97}
    met5.li.fringe.high        47.09e-12           libs.tech/magic/sky130A.tech           {defaultsideoverlap allm5 metal5 allli locali 47.09}
    met5.li.fringe.low         37.24e-12           libs.tech/magic/sky130A.tech           {defaultsideoverlap allm5 metal5 allli locali 37.24}
    met4.substrate.area.high   10.7e-6             libs.tech/magic/sky130A.tech           {defaultareacap     allm4 metal4 10.7}
    met4.substrate.area.low    7.28e-6             libs.tech/magic/sky130A.tech           {defaultareacap     allm4 metal4 7.28}
    met4.substrate.fringe.high 42.40e-12           libs.tech/magic/sky130A.tech           {defaultperimeter   allm4 metal4 42.40}
    met4.substrate.fringe.low  32.39e-12           libs.tech/magic/sky130A.tech           {defaultperimeter   allm4 metal4 32.39}
    mim.density.high           2.23e-15            libs.tech/combined/continuous/parameters_cap_high.spice {.param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16}}
    mim.density.low            1.78e-15            libs.tech/combined/continuous/parameters_cap_low.spice {.param sw_cap_mim_ca = {2e-15+corner_factor*-2.2000000000000002e-16}}
}
