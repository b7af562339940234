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
do not follow the capacitor corner, so ``top_ff`` is 60.43 fF at every corner.

- At tt the top plate holds 2.384 % of the groups' capacitance and b13 is the
  group furthest from its ideal ratio, at -2.12 %. The array bench at tt on the
  same extraction gave 2.386 % and 2.122 % on b13.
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

The figures below were measured with the LSB step at 62 ns and the run ending at
102 ns, before the MSB step was given 180 ns. The run uses reltol 1e-5 and vntol
0.1 uV. At tt the tails moved against these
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
attenuation                    0.9548    0.9579    0.9516
MSB delay (ns)                 -3.27     -1.11     -3.11
MSB tau (ns)                   2.360     2.610     2.079
MSB residue at 20 ns (LSB)     0.0065    0.0789    -0.0004
MSB residue at 25 ns (LSB)     -0.0049   0.0012    -0.0036
LSB delay (ns)                 2.30      2.96      2.11
LSB tau (ns)                   2.147     2.272     1.985
LSB residue at 20 ns (LSB)     -0.0018   -0.0017   -0.0020
LSB residue at 25 ns (LSB)     -0.0015   -0.0020   -0.0016
LSB step (LSB)                 0.9807    0.9785    0.9790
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

=========================================  ===============  ===============  ===============
Figure, fast / slow                        tt               ss_cold          ff_hot
=========================================  ===============  ===============  ===============
gain                                       9.93 / 11.77     11.84 / 14.56    8.62 / 10.23
bandwidth (MHz)                            149.7 / 17.96    133.5 / 16.09    170.1 / 20.22
noise, 1 kHz to 10 GHz (uV)                132.8 / 100.1    107.0 / 79.1     158.4 / 119.1
noise bandwidth (MHz)                      223.5 / 27.26    200.1 / 24.59    253.4 / 30.59
noise, 1 kHz to noise bandwidth (uV)       131.2 / 96.5     106.1 / 77.0     155.9 / 114.1
output common mode (V)                     0.701 / 0.741    0.619 / 0.654    0.800 / 0.841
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
gm of one input device at the start (mS)     0.655 / 0.718    0.380 / 0.448    0.832 / 0.876
integration phase (ps)                       227 / 223        395 / 373        154 / 152
integration time (ps)                        30.3 / 26.4      92.6 / 71.8      16.2 / 15.1
noise bandwidth (GHz)                        16.5 / 18.9      5.40 / 6.96      30.8 / 33.2
noise estimate at the latch input (uV)       858 / 875        578 / 600        1129 / 1142
===========================================  ===============  ===============  ===============

Divided by the preamp's gain, the fast-mode estimate is 86 uV at tt, 49 uV at
ss_cold and 131 uV at ff_hot at the preamp's input. Added to the preamp's noise
from 1 kHz to 10 GHz, that gives 158 uV, 118 uV and 205 uV.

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
