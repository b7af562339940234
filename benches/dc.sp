alpsar dc inputs across full scale through every special path of the search
.include $ROOT/spice/alpsar.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* TIMING
.param tclk=50n tconv={16*tclk} trst=30n t0=175n

* INPUTS IN LSB FROM MID-SCALE, IN CONVERSION ORDER
* Paths: carry after D4, all ones in both stages, both carries, all ones in D11 to D8,
* none, none, none, carry after D8. With scan high from reset, conversion k takes
* channel k mod 4, and the inputs alternate between the ends of the range, so every
* code is the first after a channel change and a full-scale step at the multiplexer.
* Channel k holds x(k+1) until mid-conversion k+2 and then x(k+5), so each source
* moves only while its channel is not selected.
.param cm=0.55 lsb={1.6/1024}
.param x1=-499.5 x2=509.5 x3=-387.5 x4=484.5 x5=-219.5 x6=324.5 x7=-91.5 x8=100.5
vin0p_src in0p 0 pwl(0 {cm+x1*lsb/2} {t0+2.5*tconv-1n} {cm+x1*lsb/2} {t0+2.5*tconv} {cm+x5*lsb/2})
vin0n_src in0n 0 pwl(0 {cm-x1*lsb/2} {t0+2.5*tconv-1n} {cm-x1*lsb/2} {t0+2.5*tconv} {cm-x5*lsb/2})
vin1p_src in1p 0 pwl(0 {cm+x2*lsb/2} {t0+3.5*tconv-1n} {cm+x2*lsb/2} {t0+3.5*tconv} {cm+x6*lsb/2})
vin1n_src in1n 0 pwl(0 {cm-x2*lsb/2} {t0+3.5*tconv-1n} {cm-x2*lsb/2} {t0+3.5*tconv} {cm-x6*lsb/2})
vin2p_src in2p 0 pwl(0 {cm+x3*lsb/2} {t0+4.5*tconv-1n} {cm+x3*lsb/2} {t0+4.5*tconv} {cm+x7*lsb/2})
vin2n_src in2n 0 pwl(0 {cm-x3*lsb/2} {t0+4.5*tconv-1n} {cm-x3*lsb/2} {t0+4.5*tconv} {cm-x7*lsb/2})
vin3p_src in3p 0 pwl(0 {cm+x4*lsb/2} {t0+5.5*tconv-1n} {cm+x4*lsb/2} {t0+5.5*tconv} {cm+x8*lsb/2})
vin3n_src in3n 0 pwl(0 {cm-x4*lsb/2} {t0+5.5*tconv-1n} {cm-x4*lsb/2} {t0+5.5*tconv} {cm-x8*lsb/2})

* PINS
vslow_src slow_src 0 0
vchan0_src chan0_src 0 0
vchan1_src chan1_src 0 0
vscan_src scan_src 0 {vdd}

* At 1e-3 the deck stopped with "timestep too small" at ff_hot; 3e-4 ran it through. With
* the multiplexer it stopped at 3e-4 at ss_cold (3.60 us, cause unrecorded), and ran through
* at 2e-4 (doc/failures.rst, "Converter decks stopped after the multiplexer went in").
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so xtrtol restores 7.
.options reltol=2e-4 xtrtol=7

* The eighth code is loaded at the start of a ninth conversion, so the run ends two clocks
* later, once valid has fallen. Every clock edge is a breakpoint, so a step cap of half a
* clock skips none.
.tran 0.5n {t0+8*tconv+2*tclk} 0 25n

.include $ROOT/benches/record.spice
.end
