alpsar two fast conversions at typical
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
.param tclk=50n tconv={16*tclk} trst=30n t0=175n

* INPUTS IN LSB FROM MID-SCALE
.param cm=0.55 lsb={1.6/1024}
.param x1=-300.5 x2=400.5
vinp_src inp 0 pwl(
+ 0 {cm+x1*lsb/2} {t0+0.5*tconv-1n} {cm+x1*lsb/2}
+ {t0+0.5*tconv} {cm+x2*lsb/2} {t0+1.5*tconv-1n} {cm+x2*lsb/2})
vinn_src inn 0 pwl(
+ 0 {cm-x1*lsb/2} {t0+0.5*tconv-1n} {cm-x1*lsb/2}
+ {t0+0.5*tconv} {cm-x2*lsb/2} {t0+1.5*tconv-1n} {cm-x2*lsb/2})
vslow_src slow_src 0 0

* A short run at a looser tolerance than the sign-off benches
.options reltol=1e-3
.tran 0.5n {t0+2*tconv+2*tclk}

.include $ROOT/benches/record.spice
.end
