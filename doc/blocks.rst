Block simulations for the behavioural model
===========================================

The behavioural model takes its block parameters from four short simulations
in alpsar/blocks.py, which each bench of the model runs at its own corner
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The array is its extraction and
the other blocks are their schematics. Each function writes its own deck in the
run folder, runs it with run_ngspice and returns its figures with their units in
the key names, and its CPU seconds as ``cpu_s``. A run that fails, or a value
that is missing or not finite, raises an error that names the log.

The model bench prints all of them, with their units. The dc bench runs all but
the sampling run, and each mismatch sample runs the array and the settling.

Array capacitances
------------------

One copy of cdac has each of its 20 bottom plates, and its substrate terminal,
on its own 0 V source, and the top plate is driven with 1 V in one .ac point at
1 MHz. The imaginary current of each source gives the capacitance from the top
plate to that plate (``group_ff``, b0 to b19 in port order) and to ground
(``top_ff``). Coupling between bottom plates does not enter. The run also
checks that the plates take exactly the charge that the drive delivers.

In a mismatch sample every unit cap_cmim takes its own draw, so one run gives
that sample's capacitances. The extracted wire capacitances carry no mismatch and
do not follow the capacitor corner, so ``top_ff`` is 134.2 fF at every corner, of
which the vss guard between the core and the dummy band takes about 74 fF.

- At tt the top plate holds 5.41 % of the groups' capacitance (model bench, and
  the array bench on the same extraction, in the clean-clone run on e44ed94).
  The array bench converts its eight codes in this view of the array too, and
  the two static errors agree within 0.0002 LSB at every corner.
- Two mismatch samples at tt (``--samples 2``, since signoff refuses 1) moved
  the 20 groups from their nominal values by 1.01 and 0.88 times the rms that
  1 % over the square root of 1.32 um2 per unit predicts.

Settling
--------

The whole alpsar_core runs with the extracted arrays, the references and VCM
through 200 Ohm with the wire loads of the top level, the switches open, all
40 drivers enabled and the comparator in reset in fast mode. Every driver input
comes through 50 Ohm with 0.5 ns edges and starts at mid-scale (threshold 0).
The top plates start 0.4 V apart, as after sampling an input 256 LSB below
mid-scale, so that the MSB step ends near balance where the last decisions are
made.

- At 2 ns the VREFB half of weight 256 (b1) rises to VREFT on the p side, and
  its partner falls on the n side.
- At 182 ns the VREFB half of weight 1 (b17) does the same.
- The run ends at 222 ns.

Times count from the middle of the driver input's edge. The residue of a step
is its final value less the top-plate difference, in LSB of the attenuated
step, and the final value is the mean of the last 2 ns before the next step.
The fit window opens once the residue stays below 4 LSB for the MSB (0.5 LSB
for the LSB, after the kick of the driver's edge) and closes at 0.05 LSB. In it
the log of the residue is fitted by a line, so that the residue is
step * exp(-(t - delay) / tau). The fit fails if it misses a point in its
window by more than 49 % (a driver that slews into its tail bends the top
of the window by about a third), or if the fitted residue is still above 0.005 LSB
when the record moves on. The 180 ns of the MSB step leave room for a tail of up
to about 12 ns. The attenuation is the MSB step over its ideal
0.4 V, and the LSB step is given in LSB of that attenuated step.

The figures below come from the model bench in the clean-clone run on commit
e44ed94 (extracted array with its guard and trim plates). The run uses reltol
1e-5 and vntol 0.1 uV, and the next sentences hold for the first array. At tt the tails moved against these
by at most 0.016 LSB at reltol 1e-4, 0.009 LSB at 3e-5, and 0.001 LSB at 1e-5
with vntol at 1 uV. At ss_cold the MSB step takes 10 ns to come within 4 LSB,
where the window opens. The MSB delay comes out negative at every corner,
because the step falls faster in its first nanoseconds than in its tail. After
the tail both steps overshoot their final value by up to 0.011 LSB and recover
over tens of nanoseconds, so the measured residues at 25 ns lie below the fit's
(0.0016, 0.0116 and 0.0003 LSB for the MSB at tt, ss_cold and ff_hot).

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
attenuation                    0.9247    0.9275    0.9212
MSB delay (ns)                 -3.62     -1.85     -2.96
MSB tau (ns)                   2.458     2.817     2.068
MSB residue at 20 ns (LSB)     0.0172    0.1123    -0.0036
MSB residue at 25 ns (LSB)     0.0018    0.0163    -0.0073
LSB delay (ns)                 2.30      2.92      2.10
LSB tau (ns)                   2.181     2.363     2.008
LSB residue at 20 ns (LSB)     -0.0011   0.0003    -0.0016
LSB residue at 25 ns (LSB)     -0.0011   -0.0007   -0.0013
LSB step (LSB)                 1.0040    1.0055    1.0020
=============================  ========  ========  ========

Preamp
------

The preamp runs with the latch in reset as its load and the top plates' source
of the comparator benches (1 kOhm and about 2.4 pF on each input). The DC gain comes
from two operating points at +-1 mV, as in comparator_char. The bandwidth is the
-3 dB point of the output difference over the input difference at the preamp's
gates (.ac, 20 points a decade). The noise is the output noise of .noise from
1 kHz to 10 GHz over the DC gain, so it includes the 1 kOhm source legs. The
noise bandwidth is the integral from 1 kHz to 10 GHz of the squared response
over its squared DC value, and
the input-referred density is also integrated from 1 kHz up to that bandwidth.

The noise runs must report the Sparse solver, since KLU breaks .noise, and a
1 pF capacitor behind the kit's rppd must show the same kT/C as behind an ideal
resistor within 2 %, or the function fails.

The figures below come from the model bench in the clean-clone run on commit
e44ed94, with the cascoded tails.

=========================================  ===============  ===============  ===============
Figure, fast / slow                        tt               ss_cold          ff_hot
=========================================  ===============  ===============  ===============
gain                                       10.81 / 11.14    14.21 / 15.56    8.88 / 9.04
bandwidth (MHz)                            103.9 / 13.87    91.9 / 12.42     119.0 / 15.67
noise, 1 kHz to 10 GHz (uV)                110.0 / 90.4     85.4 / 67.0      134.9 / 112.6
noise bandwidth (MHz)                      154.8 / 20.81    138.3 / 18.88    175.9 / 23.30
noise, 1 kHz to noise bandwidth (uV)       109.4 / 87.1     85.8 / 65.5      133.3 / 107.4
output common mode (V)                     0.686 / 0.771    0.546 / 0.628    0.822 / 0.903
=========================================  ===============  ===============  ===============

Latch noise
-----------

ngspice has no periodic noise analysis, so the latch's noise is an estimate of
its integration phase alone.

- .noise runs at the instant evaluation starts: the clock high, dp and dn held
  at VDD by sources that sense their currents, and the inputs at the preamp's
  output common mode of that mode and corner. This gives the input-referred
  density of the differential input.
- A transient of the same latch, inputs balanced, gives the integration phase
  from the clock crossing VDD / 2 to the moment XM3 or XM4 reaches its threshold
  from gate to source, and the charge gain, the integral of the input pair's gm
  over it.
- The integration time is the charge gain over the starting gm, and white noise
  integrated over a time T has a noise bandwidth of 1 / (2 T). The density is
  integrated from 1 kHz to that bandwidth.

Regeneration and the reset's kT/C on dp and dn are left out. The latch deck
brings dp and dn out as ports of a copy of the netlist's own strongarm.

===========================================  ===============  ===============  ===============
Figure, fast / slow common mode              tt               ss_cold          ff_hot
===========================================  ===============  ===============  ===============
gm of one input device at the start (mS)     0.632 / 0.761    0.238 / 0.397    0.856 / 0.937
integration phase (ps)                       229 / 220        505 / 389        153 / 151
integration time (ps)                        32.1 / 24.2      190.6 / 86.5     15.6 / 13.7
noise bandwidth (GHz)                        15.6 / 20.7      2.62 / 5.78      32.1 / 36.5
noise estimate at the latch input (uV)       851 / 888        517 / 584        1136 / 1159
===========================================  ===============  ===============  ===============

Divided by the preamp's gain, the fast-mode estimate is 79 uV at tt, 36 uV at
ss_cold and 128 uV at ff_hot at the preamp's input. Added to the preamp's noise
from 1 kHz to 10 GHz, that gives 135 uV, 93 uV and 186 uV (model bench, same run).

Run times
---------

CPU seconds of ngspice in each function, from one ``signoff sim`` at each corner
(tt and ss_cold side by side on two cores, then ff_hot alone):

==================  ====  =======  ======
Function            tt    ss_cold  ff_hot
==================  ====  =======  ======
array_capacitances  0.38  0.27     0.30
settling            9.41  9.03     8.24
preamp              1.66  1.74     1.06
latch_noise         3.71  3.57     2.68
==================  ====  =======  ======

In the two mismatch samples at tt, run side by side, array_capacitances and
settling took 9.0 and 11.6 s together. A later run at tt gave 11.9 s for
settling and 4.9 s for latch_noise with the same figures, so these times move
by about a quarter with the load on the machine.
