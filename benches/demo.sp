alpsar two fast conversions at typical
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
.param tclk=50n tconv={16*tclk} trst=30n t0=175n

* INPUTS IN LSB FROM MID-SCALE, ON CHANNEL 0
.param cm=0.55 lsb={1.6/1024}
.param x1=-300.5 x2=400.5
vin0p_src in0p 0 pwl(
+ 0 {cm+x1*lsb/2} {t0+0.5*tconv-1n} {cm+x1*lsb/2}
+ {t0+0.5*tconv} {cm+x2*lsb/2} {t0+1.5*tconv-1n} {cm+x2*lsb/2})
vin0n_src in0n 0 pwl(
+ 0 {cm-x1*lsb/2} {t0+0.5*tconv-1n} {cm-x1*lsb/2}
+ {t0+0.5*tconv} {cm-x2*lsb/2} {t0+1.5*tconv-1n} {cm-x2*lsb/2})

* IDLE CHANNELS
vin1p_src in1p 0 {cm}
vin1n_src in1n 0 {cm}
vin2p_src in2p 0 {cm}
vin2n_src in2n 0 {cm}
vin3p_src in3p 0 {cm}
vin3n_src in3n 0 {cm}

* PINS
vslow_src slow_src 0 0
vchan0_src chan0_src 0 0
vchan1_src chan1_src 0 0
vscan_src scan_src 0 0

* A short run at a looser tolerance than the sign-off benches
.options reltol=1e-3
.tran 0.5n {t0+2*tconv+2*tclk}

.include $ROOT/benches/record.spice
.end
