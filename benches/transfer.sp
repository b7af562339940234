alpsar transfer at the decision levels of the search and in the all-ones region
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
* Conversion k samples at t0 + k*tconv; each input settles half a conversion before.
.param tclk=50n tconv={16*tclk} trst=30n t0=175n

* INPUTS IN LSB FROM MID-SCALE, ON CHANNEL 0
* 0.5 LSB above the thresholds of decisions 1 to 3 and in the all-ones region
.param cm=0.55 lsb={1.6/1024}
.param x1=-500.5 x2=-351.5 x3=-223.5 x4=-95.5 x5=32.5 x6=160.5
.param x7=288.5 x8=416.5 x9=448.5 x10=480.5 x11=500.5 x12=510.5
vin0p_src in0p 0 pwl(
+ 0 {cm+x1*lsb/2} {t0+0.5*tconv-1n} {cm+x1*lsb/2}
+ {t0+0.5*tconv} {cm+x2*lsb/2} {t0+1.5*tconv-1n} {cm+x2*lsb/2}
+ {t0+1.5*tconv} {cm+x3*lsb/2} {t0+2.5*tconv-1n} {cm+x3*lsb/2}
+ {t0+2.5*tconv} {cm+x4*lsb/2} {t0+3.5*tconv-1n} {cm+x4*lsb/2}
+ {t0+3.5*tconv} {cm+x5*lsb/2} {t0+4.5*tconv-1n} {cm+x5*lsb/2}
+ {t0+4.5*tconv} {cm+x6*lsb/2} {t0+5.5*tconv-1n} {cm+x6*lsb/2}
+ {t0+5.5*tconv} {cm+x7*lsb/2} {t0+6.5*tconv-1n} {cm+x7*lsb/2}
+ {t0+6.5*tconv} {cm+x8*lsb/2} {t0+7.5*tconv-1n} {cm+x8*lsb/2}
+ {t0+7.5*tconv} {cm+x9*lsb/2} {t0+8.5*tconv-1n} {cm+x9*lsb/2}
+ {t0+8.5*tconv} {cm+x10*lsb/2} {t0+9.5*tconv-1n} {cm+x10*lsb/2}
+ {t0+9.5*tconv} {cm+x11*lsb/2} {t0+10.5*tconv-1n} {cm+x11*lsb/2}
+ {t0+10.5*tconv} {cm+x12*lsb/2} {t0+11.5*tconv-1n} {cm+x12*lsb/2})
vin0n_src in0n 0 pwl(
+ 0 {cm-x1*lsb/2} {t0+0.5*tconv-1n} {cm-x1*lsb/2}
+ {t0+0.5*tconv} {cm-x2*lsb/2} {t0+1.5*tconv-1n} {cm-x2*lsb/2}
+ {t0+1.5*tconv} {cm-x3*lsb/2} {t0+2.5*tconv-1n} {cm-x3*lsb/2}
+ {t0+2.5*tconv} {cm-x4*lsb/2} {t0+3.5*tconv-1n} {cm-x4*lsb/2}
+ {t0+3.5*tconv} {cm-x5*lsb/2} {t0+4.5*tconv-1n} {cm-x5*lsb/2}
+ {t0+4.5*tconv} {cm-x6*lsb/2} {t0+5.5*tconv-1n} {cm-x6*lsb/2}
+ {t0+5.5*tconv} {cm-x7*lsb/2} {t0+6.5*tconv-1n} {cm-x7*lsb/2}
+ {t0+6.5*tconv} {cm-x8*lsb/2} {t0+7.5*tconv-1n} {cm-x8*lsb/2}
+ {t0+7.5*tconv} {cm-x9*lsb/2} {t0+8.5*tconv-1n} {cm-x9*lsb/2}
+ {t0+8.5*tconv} {cm-x10*lsb/2} {t0+9.5*tconv-1n} {cm-x10*lsb/2}
+ {t0+9.5*tconv} {cm-x11*lsb/2} {t0+10.5*tconv-1n} {cm-x11*lsb/2}
+ {t0+10.5*tconv} {cm-x12*lsb/2} {t0+11.5*tconv-1n} {cm-x12*lsb/2})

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

* A relative tolerance of 1e-3 halves the run time. At tt the twelve transfer codes
* came out the same as with 1e-4, and stayed ideal.
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so xtrtol restores 7.
.options reltol=1e-3 xtrtol=7
.tran 0.5n {t0+12.5*tconv} 0 25n

.include $ROOT/benches/record.spice
.end
