alpsar dc inputs across full scale through every special path of the search
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
.param tclk=50n tconv={16*tclk} trst=30n t0=175n

* INPUTS IN LSB FROM MID-SCALE
* Paths in order: carry after D4, both carries, none, none, carry after D8,
* none, all ones in D11 to D8, all ones in both stages.
.param cm=0.55 lsb={1.6/1024}
.param x1=-499.5 x2=-387.5 x3=-219.5 x4=-91.5 x5=100.5 x6=324.5 x7=484.5 x8=509.5
vinp_src inp 0 pwl(
+ 0 {cm+x1*lsb/2} {t0+0.5*tconv-1n} {cm+x1*lsb/2}
+ {t0+0.5*tconv} {cm+x2*lsb/2} {t0+1.5*tconv-1n} {cm+x2*lsb/2}
+ {t0+1.5*tconv} {cm+x3*lsb/2} {t0+2.5*tconv-1n} {cm+x3*lsb/2}
+ {t0+2.5*tconv} {cm+x4*lsb/2} {t0+3.5*tconv-1n} {cm+x4*lsb/2}
+ {t0+3.5*tconv} {cm+x5*lsb/2} {t0+4.5*tconv-1n} {cm+x5*lsb/2}
+ {t0+4.5*tconv} {cm+x6*lsb/2} {t0+5.5*tconv-1n} {cm+x6*lsb/2}
+ {t0+5.5*tconv} {cm+x7*lsb/2} {t0+6.5*tconv-1n} {cm+x7*lsb/2}
+ {t0+6.5*tconv} {cm+x8*lsb/2} {t0+7.5*tconv-1n} {cm+x8*lsb/2})
vinn_src inn 0 pwl(
+ 0 {cm-x1*lsb/2} {t0+0.5*tconv-1n} {cm-x1*lsb/2}
+ {t0+0.5*tconv} {cm-x2*lsb/2} {t0+1.5*tconv-1n} {cm-x2*lsb/2}
+ {t0+1.5*tconv} {cm-x3*lsb/2} {t0+2.5*tconv-1n} {cm-x3*lsb/2}
+ {t0+2.5*tconv} {cm-x4*lsb/2} {t0+3.5*tconv-1n} {cm-x4*lsb/2}
+ {t0+3.5*tconv} {cm-x5*lsb/2} {t0+4.5*tconv-1n} {cm-x5*lsb/2}
+ {t0+4.5*tconv} {cm-x6*lsb/2} {t0+5.5*tconv-1n} {cm-x6*lsb/2}
+ {t0+5.5*tconv} {cm-x7*lsb/2} {t0+6.5*tconv-1n} {cm-x7*lsb/2}
+ {t0+6.5*tconv} {cm-x8*lsb/2} {t0+7.5*tconv-1n} {cm-x8*lsb/2})
vslow_src slow_src 0 0

* At 1e-3 the deck stopped with "timestep too small" at ff_hot; 3e-4 ran it through.
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so xtrtol restores 7.
.options reltol=3e-4 xtrtol=7

* The eighth code is loaded at the start of a ninth conversion, so the run ends two clocks
* later, once valid has fallen. Every clock edge is a breakpoint, so a step cap of half a
* clock skips none.
.tran 0.5n {t0+8*tconv+2*tclk} 0 25n

.include $ROOT/benches/record.spice
.end
