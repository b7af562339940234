# alpsar

alpsar is a 10-bit differential SAR ADC for the diagnostics monitor of an optical
transceiver on IHP SG13G2. It converts at 1.25 MS/s from a 20 MHz clock, or at
156.25 kS/s in its low-power mode, from 1.08 to 1.32 V and from -40 to 85 C. The
input is 1.6 Vpp differential around 0.55 V, so one LSB is 1.5625 mV.

A four-channel differential multiplexer ahead of the front end takes one of
ch0p/ch0n to ch3p/ch3n, chosen on chan[1:0] or stepped by scan, and each code
leaves with its channel on dout_chan[1:0].

The search makes twelve decisions for ten bits. The capacitor array is split
virtually into three 4-bit stages with one-bit overlaps, the coarse thresholds are
shifted by half a coarse LSB, and an overlap addition corrects the code. A settling
error of up to 32 LSB in the first four decisions, or 4 LSB in the next four, leaves
the code right.

Every analog block is transistors. The capacitor array is drawn in Magic, and the
converter benches simulate its extraction, while the other blocks are simulated
from their schematics. The control runs inside ngspice through d_cosim, or as its
synthesized netlist of kit cells in the supply-current benches.

## Block diagram

```
                      vreft  vcm  vrefb          ibias                  clk rst_n slow chan[1:0] scan
                         |    |     |              |                     |    |    |      |      |
          +-------+  +---------+  +------+       +--------+  +-----------+  +--------------------------+
 ch0p-3p -| inmux |--| dacdrv  |--| cdac |-topp--|        |  |           |  |                          |--> dout[9:0]
          |   p   |  | x20     |  |  p   |       | preamp |--| strongarm |--|         sar_ctrl         |--> dout_chan[1:0]
 ch0n-3n -| inmux |--| dacdrv  |--| cdac |-topn--|        |  |           |  |                          |--> valid
          |   n   |  | x20     |  |  n   |       +--------+  +-----------+  +--------------------------+
          +-------+  +---------+  +------+                                               |
              ^        bootstrap x4, topswitch x2                                        |
              |           ^                                                              |
              +-----------+---- mux_en[3:0], trk_in, trk_top, drv_en, dacp/dacn[19:0], cmp_clk, mode
```

| Block | Source | Function |
|---|---|---|
| inmux | xschem/inmux.sch | One side of the multiplexer: four 6 um NMOS switches from the channel pins to the side's input node, one bootstrap each |
| bootstrap_mux | xschem/bootstrap_mux.sch | The input bootstrap scaled to one multiplexer switch, its gate following its own channel pin |
| bootstrap | xschem/bootstrap.sch | Boosted gate at source plus VDD for the input and top-plate switches |
| topswitch | xschem/topswitch.sch | Top plate to VCM while tracking |
| cdac | layout/cdac.tcl (Magic), schematic xschem/cdac.sch (written by xschem/cdac_sch.py) | 1024 units of 1.15 x 1.15 um, 20 bottom-plate half groups, dummy ring |
| dacdrv | xschem/dacdrv*.sch | Input switch and two-level driver of one half group, scaled with weight |
| preamp | xschem/preamp.sch | NMOS pair, tail from IBIAS, tail and loads scaled by the mode |
| strongarm | xschem/strongarm.sch | Latch, SR latch and its own clock buffer |
| alpsar | spice/alpsar.spice | Top level, hand-written, with the kit buffer that drives drv_en to the 40 drivers |
| sar_ctrl | rtl/sar_ctrl.sv | Phases, redundant search, correction, slow-mode clock gate, channel select and scan |

## Channels

The control takes chan[1:0] and scan on the clock edge that starts slot 0, the
edge at which it also takes slow, so a conversion never changes channel. The
conversion that starts there tracks the new channel from the middle of slot 0,
and its code leaves on dout, with that channel on dout_chan[1:0], at the next
slot 0, when valid is high. With scan high the channel steps by one every
conversion (0, 1, 2, 3, 0 ...) and chan is not read; the first conversion after
reset is on channel 0. The selected channel's switch follows trk_in, and the
other three hold their gates at vss.

Each side of the multiplexer (xschem/inmux.sch) has four 6 um NMOS switches, each
with its own bootstrap (xschem/bootstrap_mux.sch), the input bootstrap with its
boost capacitor and pass devices at 0.6 of their size for the one switch. The
input nodes behind the multiplexer feed the two input bootstraps and the 20
input switches of their side, and float from the end of tracking to the next.
Every bench feeds each channel through its own 1 kOhm legs. dc runs with scan
on and spreads its eight inputs over the four channels, so every code it checks
is taken right after a channel change; modes, transfer and the supply-current
benches convert channel 0 through the multiplexer. The multiplexer's figures,
with the runs that made them, are in doc/datasheet.rst.

## Layout

The capacitor array is drawn by layout/cdac.tcl (`make layout`, GDS in
build/layout). It holds 34 x 34 units at a 2.61 um pitch, with the 20 half groups
placed point-symmetric about the centre, one TopMetal1 sheet as the top plate, a
ring of dummies shorted on the top net, a Metal3 lane for each group in each
column and a p+ substrate ring. A vss line in Metal5 runs between the core and the
dummy band, so that no edge unit couples to the band, and sixteen Metal4 trim
plates on single lanes give every half group of 8 units or more the same coupling
to the top plate per unit. layout/trim.py sizes the trim plates from repeated
extractions and writes their table into layout/cdac.tcl. signoff/cdac.toml judges it alone (DRC in the
kit's deck, LVS, extraction, the array bench and the kit rules that
layout/rules.py measures). The array bench also converts the same eight codes in
the model's view of the array, each group's capacitance to the top plate from an
AC run on the same extraction, and holds the two static errors within 0.1 LSB of
each other. The picture below shows the groups as traced from the
GDS (`make placement`).

![Placement of the half groups](doc/cdac_placement.png)

The control goes through the kit's stock OpenROAD flow (`make flow`), from
synthesis to routing, with flow/config.mk and the constraints in
flow/sar_ctrl.sdc. The SDC holds the 20 MHz clock with a 40 % high phase, which
bounds the half-clock paths into the negedge phase flops and the comparator clock
gate, and asks every output to follow its clock edge within 5 ns. The flow repairs
at the slow and fast corners. flow/run.py then times the final database with
OpenSTA, one corner a run with a 5 % derate, also at 40 MHz at the slow corner,
and measures the routed GDS with layout/rules.py. The clock tree buffers the 68
registers behind the slot clock gate with a fanout of at most 5, and the 80
registers on the clock with at most 7. The flow's synthesis maps the control to
401 cells, against 375 before the channel select and scan went in (the plan
allows 400 for the control and 350 more for the multiplexer and the calibration
together), and the routed block holds 544 with its port, fanout, hold and clock
buffers. Setup slack is +2.85 ns at the slow corner (also at 40 MHz) and +4.04 ns
at the fast one, hold slack +0.37 and +0.10 ns (flow, in the run of Results). The bench flow in signoff/alpsar.toml runs the
same script in its own folder, in about 3 minutes on one core. The picture is
drawn from the routed GDS by `make control-layout`.

![Routed control](doc/control_layout.png)

## Model

alpsar/model.py models one conversion as the circuit makes it. The input is held
with the sampled error of the multiplexer and the front end and the kT/C of both
top plates. The
comparator then sees, at each strobe, the threshold that the half groups' own
capacitances give (top-plate parasitic included), less the residue of every
past move, and adds its offset and noise. The half groups' capacitances come
from an AC run on the extracted array, so they carry its coupling to the top
plate. The search, the carry and all-ones
rules, the overlap addition and the clamp are those of the search reference
(alpsar/search.py) that the control is checked against. A move's residue is a
dead time and one time constant, interpolated in the logarithm of the weight
between the MSB and LSB half groups, filtered by the preamp's bandwidth.

Every bench that runs the model first simulates the blocks that its own figure
needs, at its own corner (alpsar/blocks.py, methods in doc/blocks.rst):

| Bench | Block runs | Record |
|---|---|---|
| model | the sampling run of the multiplexer and the front end (17 samples of a full-scale sine at 588 kHz on channel 0, full-scale sines on the three unselected channels on the DFT bins left over, extracted array), the arrays' capacitances, MSB and LSB settling, the preamp in both modes and the latch | 4096 samples at 600.3 kHz, fast and slow mode, one fixed draw of unit mismatch |
| mismatch | both arrays' capacitances in one run under the kit's mismatch, MSB and LSB settling | sine histogram of 655,360 samples, 0.1 LSB of DNL resolution |
| dc | its converter run on transistors with scan on, then the arrays, settling, and the preamp and latch in fast mode | the same eight inputs over the four channels, code by code, against the model with its noise sources off, the noisy model's codes printed beside |

The code density (alpsar/density.py), the sine fit (alpsar/sinefit.py) and the
code files that both read (alpsar/codes.py) are product code with tests.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 67947e5
(signoff run on both configurations, SIGNOFF PASS for each). The array is
extracted in every converter bench, in the model's block runs and in the array
bench, and the other blocks are their schematics (signoff's table says "on the
schematic" for every row of the models configuration). The worst corner is given
where a row runs at several. Rows marked own are the project's own.
doc/datasheet.rst gives the figures corner by corner.

| Row | Limit | Worst (where) | Range | Source and bench |
|---|---|---|---|---|
| dc_endpoint | at most 2 LSB | 0 LSB (tt) |  | transistors, extracted array, dc (scan on, eight inputs over the four channels) |
| transfer_typical | at most 2 LSB | 0 LSB (tt) |  | transistors, transfer (channel 0) |
| mode_match | at most 1 LSB | 0 LSB (tt) |  | transistors, modes (channel 0) |
| comparator_offset | within 15 mV | -6.45 mV (tt sample 2) | -6.45 mV to +5.66 mV | schematic, comparator, 30 samples |
| supply_fast | at most 250 uA | 115.5 uA (tt) |  | transistors, analog run with the control in d_cosim plus the synthesized control alone, current |
| reference_current | reported | 9.45 uA (tt) |  | transistors, current |
| supply_slow | at most 40 uA (stretch) | 34.5 uA (tt) |  | transistors, current_slow |
| model_agreement | at most 1 LSB | 0 LSB (tt) |  | noiseless model and transistors, dc |
| sndr | at least 55 dB | 60.99 dB (ff_hot) | 60.99 dB to 61.51 dB | model, model |
| sndr_stretch | at least 58 dB (stretch) | 60.99 dB (ff_hot) | 60.99 dB to 61.51 dB | model, model |
| dnl | at most 0.9 LSB | 0.224 LSB (ff_hot sample 10) | 0.079 LSB to 0.224 LSB | model, mismatch, 10 samples a corner |
| missing_codes | none | 0 (tt sample 1) |  | model, mismatch, 10 samples a corner |
| missing_codes_typical | none (own) | 0 (tt) |  | model, mismatch |
| logic_bench | no failure | 0 failures (tt) |  | RTL in Icarus, logic |
| logic_reset | no unknown output | 0 (tt) |  | synthesized netlist and RTL, reset |
| flow_violations | none | 0 (tt) |  | routed control, flow |
| flow_setup_slack | at least 0 | +2.85 ns (tt) |  | routed control at slow and fast, 5 % derate, flow |
| flow_hold_slack | at least 0 | +0.10 ns (tt) |  | routed control at slow and fast, 5 % derate, flow |
| control_fanout | at most 8 (own) | 8 (tt) |  | routed control, flow |
| switch_stress | margin at least 0 (own) | +7.9 mV (ss_cold) | +7.9 mV to +26.9 mV | transistors, stress, multiplexer included |
| switch_stress_ss_low_hot | margin at least 0 (own) | +26.7 mV (ss_cold temp=85) |  | transistors, stress at ss, 1.08 V, 85 C |
| inmux_resistance | at most 250 Ohm (own) | 225.6 Ohm (ss_cold) |  | schematic, inmux |
| sampling_thd | at most -62.6 dBc (own) | -85.0 dBc (ss_cold) | -87.0 dBc to -85.0 dBc | transistors, extracted array, the model bench's sampling run through the multiplexer |
| sampling_crosstalk | at most -70 dB (own) | -96.9 dB (ff_hot) | -100.3 dB to -96.9 dB | transistors, extracted array, the same sampling run |
| comparator_systematic_offset | within 3 mV (own) | 0.012 mV (tt) |  | schematic, comparator_char |
| preamp_gain | at least 8 (own) | 8.88 (ff_hot) | 8.88 to 15.56 | schematic, comparator_char |
| preamp_gain_ff_low_hot | at least 8 (own) | 8.39 (ff_hot vdd=1.08) | 8.39 to 8.62 | schematic, comparator_char at ff, 1.08 V, 85 C |
| preamp_noise | at most 300 uV (own, .noise estimate) | 135 uV (ff_hot) | 67 uV to 135 uV | schematic, comparator_char |
| comparator_resolve | at most 5 ns (own) | 2.49 ns (ss_cold) | 0.59 ns to 2.49 ns | schematic, comparator_char |
| array_endpoint | at most 2 LSB | 0.0116 LSB (ff_hot) | 0.0097 LSB to 0.0116 LSB | extracted, array |
| array_coupling | at most 0.3 LSB (own) | 0.0116 LSB (ff_hot) | 0.0097 LSB to 0.0116 LSB | extracted, array |
| array_model_agreement | at most 0.1 LSB (own) | 0.0002 LSB (ss_cold) | 0.0001 LSB to 0.0002 LSB | model and extracted, array |
| array_top_share | at most 15 % (own) | 5.89 % (ff_hot) | 5.00 % to 5.89 % | extracted, array |
| rules_violations | 0 (own) | 0 (tt) |  | drawn GDS, rules |
| control_rules_violations | 0 (own) | 0 (tt) |  | routed control GDS, flow |

Both configurations ended SIGNOFF PASS, with every planted fault caught: the
preamp pair (comparator_systematic_offset), the layout slip (LVS), the carry after
D4 (logic_bench) and the weight-256 driver's pull-up (missing_codes_typical). dc,
modes and the noiseless model give the ideal code at every input and corner. In
the array bench the extracted array stays within 0.012 LSB of its endpoint line,
and the model's view of the same extraction agrees with it within 0.0002 LSB at
every code.

dc converts its eight inputs in scan, so each code is the first after a channel
change and comes from the channel below:

| Input (LSB) | -499.5 | 509.5 | -387.5 | 484.5 | -219.5 | 324.5 | -91.5 | 100.5 |
|---|---|---|---|---|---|---|---|---|
| channel | 0 | 1 | 2 | 3 | 0 | 1 | 2 | 3 |
| transistors, noiseless and noisy model, tt, ss_cold and ff_hot | 12 | 1021 | 124 | 996 | 292 | 836 | 420 | 612 |

modes converts -383.5, -40.5, 170.5 and 455.5 LSB on channel 0 to 128, 471, 682 and 967 in
both modes at every corner.

The crossings, the comparator mismatch at ss_cold and ff_hot and dc at 40 %
duty are in doc/crossings.rst. That record predates the multiplexer: its runs
were made on the design before it, and have not been made again.

## Getting started

The tools come with the machine image: ngspice with d_cosim and Icarus Verilog,
xschem, Yosys, Magic, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and the
sign-off command `signoff`, which the project needs and does not contain, and the
kit's OpenROAD flow under FLOW_HOME (default /opt/orfs/flow). On a fresh machine,
a short typical run of the whole converter on transistors, two conversions on
channel 0 that print their codes and stop on a code from another channel (238 s in
a run of `signoff sim signoff/alpsar.toml demo --corner tt` with the multiplexer,
seven other runs beside it, schematics with the extracted array):

```
bash .ci/setup && make demo
```

The tests, the build and the whole sign-off, as CI runs them:

```
bash .ci/run
```

`make` alone builds the xschem netlists, the Icarus image of the control, the
synthesized control and the drawn array into build/. `make test` runs pytest, and
`make plots` draws the datasheet's plots (doc/datasheet.rst) from the last sign-off
run.
Runs outside CI are make targets whose results are recorded in doc/crossings.rst:
`make crossings`, `make mismatch-corners` and `make duty-40`. The record holds dc,
stress and the model bench at the five crossings and dc at 40 % duty from commit
f2de261, and comparator_char, the array bench and the comparator's mismatch at
ss_cold and ff_hot from commit 815dacb, whose preamp, top-plate switches and array
are those of f2de261 (its offset search still took 13 steps, where CI now takes
nine). Every bench met every row there, dc with ideal codes.

## Sign-off

`signoff run signoff/alpsar.toml` judges the converter against the locked limits
(signoff/alpsar.limits.toml) at tt, ss_cold and ff_hot, and `signoff run
signoff/cdac.toml` judges the drawn array against its own
(signoff/cdac.limits.toml). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which CI prints. That list holds every row
not met, with its figure, and every part not built yet. The project also holds
the locked signoff/comparator.limits.toml for the drawn comparator, which no
configuration includes until that part is built.

The logic bench (benches/logic_tb.sv, Icarus) runs the control's RTL against a model of the array and
comparator, with every code in both modes, injected decision errors, and a mode change, a channel
change, scan switched on and off, and a reset in every slot. It checks the channel of every code on
dout_chan and every change of the multiplexer enables as it happens. The reset test
(benches/reset_tb.sv) starts the synthesized netlist of kit cells, and the RTL, from unknown nets and
counts every output bit left unknown from the reset on, dout_chan and the enables included.

## CI run times

The clean-clone run of `.ci/run` on commit 67947e5 took 27.0 minutes of wall time
on 8 cores (1618 s, pytest and the build included), and the two configurations
ran side by side. make check added up 185.4 run-minutes (182.8 for alpsar, 2.6
for cdac), and the sign-off runs used 180.7 CPU minutes of user and system time.
Both configurations ended SIGNOFF PASS. The total is within the limit of 200, but
over the 180 run-minutes budgeted for the converter with the multiplexer, so it
stands in signoff/pending (ci-run-minutes). Each run's time, in wall seconds as
make check printed it, beside the run on e44ed94 before the multiplexer (143.2
run-minutes):

| Run | e44ed94 (s) | 67947e5 (s) | What changed |
|---|---|---|---|
| modes, each corner | 580 to 653 | 894 to 1078 | multiplexer in the deck; trtol 3 in place of 7, which stopped at ff_hot |
| current_slow tt | 693 | 830 | the control's run over a fast conversion: 401 cells, 0.5 ns step cap; multiplexer in the analog run |
| current tt | 747 | 854 | the same control run, beside the analog run with the multiplexer |
| dc, each corner | 465 to 488 | 598 to 654 | multiplexer, scan over four channels, noiseless model; reltol 2e-4 in place of 3e-4, which stopped at ss_cold |
| stress, each corner | 353 to 360 | 426 to 452 | the multiplexer's devices and nodes in the record; 1 ns step cap |
| stress ss_cold at 85 C | 398 | 403 | the same |
| transfer tt | 402 | 463 | multiplexer |
| model, each corner | 204 to 229 | 297 to 329 | sampling run of 17 samples on four channels through the multiplexer, at reltol 3e-4 |
| flow tt | 188 | 201 | control with the channel select and scan |
| array, each corner | 49 to 58 | 42 to 46 | unchanged |
| mismatch, each of 31 runs | 16 to 32 | 21 to 31 | unchanged |
| comparator, each of 30 samples | 5 to 15 | 6 to 13 | unchanged |
| comparator_char, each of 4 runs | 10 to 14 | 10 to 13 | unchanged |
| faults, all four | 39 | 48 | unchanged |
| inmux ss_cold | new | 6 | new bench |

dc at tt with the multiplexer, timed by `signoff sim` before the whole run, with
other runs on the machine, took 668 s at reltol 3e-4. Priced by addition
against e44ed94: the multiplexer's 168 MOS in every converter deck cost about 1.3
times a time point (the demo at tt, 238.0 s against 182.8 s side by side); the
tolerances that dc and modes need to run through with it (2e-4, and trtol 3 in
place of 7) add about 15 % of points to dc and 30 % to modes; stress records the
multiplexer's nodes too; the model's sampling run has 17 samples with four
channels where it had 11 with one, at reltol 3e-4; and the control's run over a
fast conversion, with 401 cells and a 0.5 ns step cap, is made in both current
and current_slow (R28, one bench for both, is not built while the locked rows
read two benches). The cuts and the settings tried are in doc/failures.rst
(notes "CI over its run-minute budget with the multiplexer" and "Converter decks
stopped after the multiplexer went in").

Two earlier clean-clone runs of this work: on 037de41 dc at ss_cold and modes at
ff_hot stopped with "timestep too small" (SIGNOFF FAIL, 153.0 run-minutes with
those two runs cut short), and on e6cbb85, with dc at 2e-4 and modes at 3e-4,
both configurations ended SIGNOFF PASS in 29.6 minutes with 206.0 run-minutes,
over the limit of 200, before modes moved to trtol 3 and stress to a 1 ns step
cap. On 6ba8c25, which differs from 67947e5 in comments and notes only, the run
ended SIGNOFF PASS with the same figures and 199.1 run-minutes in 29.3 minutes.
