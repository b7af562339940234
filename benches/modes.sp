alpsar codes of four inputs in fast mode, then in slow mode
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
* Four fast conversions from t0, then four slow ones from tslow, eight times as long.
.param tclk=50n tconv={16*tclk} trst=30n t0=175n tslow={t0+4*tconv} tlong={8*tconv}

* INPUTS IN LSB FROM MID-SCALE, ON CHANNEL 0
* Code centres, one in each quarter of the range
.param cm=0.55 lsb={1.6/1024}
.param x1=-383.5 x2=-40.5 x3=170.5 x4=455.5
vin0p_src in0p 0 pwl(
+ 0 {cm+x1*lsb/2}
+ {t0+0.5*tconv-1n} {cm+x1*lsb/2} {t0+0.5*tconv} {cm+x2*lsb/2}
+ {t0+1.5*tconv-1n} {cm+x2*lsb/2} {t0+1.5*tconv} {cm+x3*lsb/2}
+ {t0+2.5*tconv-1n} {cm+x3*lsb/2} {t0+2.5*tconv} {cm+x4*lsb/2}
+ {t0+3.5*tconv-1n} {cm+x4*lsb/2} {t0+3.5*tconv} {cm+x1*lsb/2}
+ {tslow+0.5*tlong-1n} {cm+x1*lsb/2} {tslow+0.5*tlong} {cm+x2*lsb/2}
+ {tslow+1.5*tlong-1n} {cm+x2*lsb/2} {tslow+1.5*tlong} {cm+x3*lsb/2}
+ {tslow+2.5*tlong-1n} {cm+x3*lsb/2} {tslow+2.5*tlong} {cm+x4*lsb/2})
vin0n_src in0n 0 pwl(
+ 0 {cm-x1*lsb/2}
+ {t0+0.5*tconv-1n} {cm-x1*lsb/2} {t0+0.5*tconv} {cm-x2*lsb/2}
+ {t0+1.5*tconv-1n} {cm-x2*lsb/2} {t0+1.5*tconv} {cm-x3*lsb/2}
+ {t0+2.5*tconv-1n} {cm-x3*lsb/2} {t0+2.5*tconv} {cm-x4*lsb/2}
+ {t0+3.5*tconv-1n} {cm-x4*lsb/2} {t0+3.5*tconv} {cm-x1*lsb/2}
+ {tslow+0.5*tlong-1n} {cm-x1*lsb/2} {tslow+0.5*tlong} {cm-x2*lsb/2}
+ {tslow+1.5*tlong-1n} {cm-x2*lsb/2} {tslow+1.5*tlong} {cm-x3*lsb/2}
+ {tslow+2.5*tlong-1n} {cm-x3*lsb/2} {tslow+2.5*tlong} {cm-x4*lsb/2})

* IDLE CHANNELS
vin1p_src in1p 0 {cm}
vin1n_src in1n 0 {cm}
vin2p_src in2p 0 {cm}
vin2n_src in2n 0 {cm}
vin3p_src in3p 0 {cm}
vin3n_src in3n 0 {cm}

* PINS
vchan0_src chan0_src 0 0
vchan1_src chan1_src 0 0
vscan_src scan_src 0 0

* MODE PIN
* Raised in the middle of the fourth fast conversion, so it is registered at the next slot 0
vslow_src slow_src 0 pwl(0 0 {t0+3.5*tconv} 0 {t0+3.5*tconv+0.5n} {vdd})

* A relative tolerance of 1e-3 halves the run time. At tt the twelve transfer codes
* came out the same as with 1e-4, and stayed ideal.
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so the deck sets its own.
* trtol 7 gave the same eight codes as trtol 1 at tt and ss_cold, but with the multiplexer
* it stopped at ff_hot (9.35 us, cause unrecorded), and reltol 5e-4 stopped at ss_cold and
* ff_hot. trtol 3 ran through at every corner with the same codes and the fewest points of
* the settings that did (doc/failures.rst, "Converter decks stopped after the multiplexer
* went in").
* Every clock edge is a breakpoint, so a step cap of half a clock skips none. It gave the
* same codes as a 5 ns cap at tt, ss_cold and ff_hot.
.options reltol=1e-3 xtrtol=3
.tran 0.5n {tslow+4*tlong+4*tclk} 0 25n

.include $ROOT/benches/record.spice
.end
