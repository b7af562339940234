# alpsar

alpsar is a 10-bit differential SAR ADC for the diagnostics monitor of an optical
transceiver on IHP SG13G2. It converts at 1.25 MS/s from a 20 MHz clock, or at
156.25 kS/s in its low-power mode, from 1.08 to 1.32 V and from -40 to 85 C. The
input is 1.6 Vpp differential around 0.55 V, so one LSB is 1.5625 mV.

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
              vreft  vcm  vrefb          ibias                     clk rst_n slow
                 |    |     |              |                        |    |    |
            +---------+  +------+       +--------+  +-----------+  +--------------+
 vinp ------| dacdrv  |--| cdac |-topp--|        |  |           |  |              |--> dout[9:0]
            | x20     |  |  p   |       | preamp |--| strongarm |--|   sar_ctrl   |--> valid
 vinn ------| dacdrv  |--| cdac |-topn--|        |  |           |  |              |
            | x20     |  |  n   |       +--------+  +-----------+  +--------------+
            +---------+  +------+                                         |
              bootstrap x4, topswitch x2                                   |
                 ^                                                         |
                 +---- trk_in, trk_top, drv_en, dacp/dacn[19:0], cmp_clk, mode
```

| Block | Source | Function |
|---|---|---|
| bootstrap | xschem/bootstrap.sch | Boosted gate at source plus VDD for the input and top-plate switches |
| topswitch | xschem/topswitch.sch | Top plate to VCM while tracking |
| cdac | layout/cdac.tcl (Magic), schematic xschem/cdac.sch (written by xschem/cdac_sch.py) | 1024 units of 1.15 x 1.15 um, 20 bottom-plate half groups, dummy ring |
| dacdrv | xschem/dacdrv*.sch | Input switch and two-level driver of one half group, scaled with weight |
| preamp | xschem/preamp.sch | NMOS pair, tail from IBIAS, tail and loads scaled by the mode |
| strongarm | xschem/strongarm.sch | Latch, SR latch and its own clock buffer |
| alpsar | spice/alpsar.spice | Top level, hand-written, with the kit buffer that drives drv_en to the 40 drivers |
| sar_ctrl | rtl/sar_ctrl.sv | Phases, redundant search, correction, slow-mode clock gate |

## Layout

The capacitor array is drawn by layout/cdac.tcl (`make layout`, GDS in
build/layout). It holds 34 x 34 units at a 2.61 um pitch, with the 20 half groups
placed point-symmetric about the centre, one TopMetal1 sheet as the top plate, a
ring of dummies shorted on the top net, a Metal3 lane for each group in each
column and a p+ substrate ring. signoff/cdac.toml judges it alone (DRC in the
kit's deck, LVS, extraction, the array bench and the kit rules that
layout/rules.py measures). The picture below shows the groups as traced from the
GDS (`make placement`).

![Placement of the half groups](doc/cdac_placement.png)

The control goes through the kit's stock OpenROAD flow (`make flow`), from
synthesis to routing, with flow/config.mk and the constraints in
flow/sar_ctrl.sdc. The SDC holds the 20 MHz clock with a 40 % high phase, which
bounds the half-clock paths into the negedge phase flops and the comparator clock
gate, and asks every output to follow its clock edge within 5 ns. The flow repairs
at the slow and fast corners. flow/run.py then times the final database with
OpenSTA, one corner a run with a 5 % derate, also at 40 MHz at the slow corner,
and measures the routed GDS with layout/rules.py. The clock tree buffers the 64
registers behind the slot clock gate in three levels of four. The flow's synthesis
maps the control to 375 cells, and the routed block holds 487 with its port,
fanout, hold and clock buffers. The bench flow in signoff/alpsar.toml runs the
same script in its own folder, in about 3 minutes on one core. The picture is
drawn from the routed GDS by `make control-layout`.

![Routed control](doc/control_layout.png)

## Model

alpsar/model.py models one conversion as the circuit makes it. The input is held
with the front end's sampled error and the kT/C of both top plates. The
comparator then sees, at each strobe, the threshold that the half groups' own
capacitances give (top-plate parasitic included), less the residue of every
past move, and adds its offset and noise. The search, the carry and all-ones
rules, the overlap addition and the clamp are those of the search reference
(alpsar/search.py) that the control is checked against. A move's residue is a
dead time and one time constant, interpolated in the logarithm of the weight
between the MSB and LSB half groups, filtered by the preamp's bandwidth.

Every bench that runs the model first simulates the blocks that its own figure
needs, at its own corner (alpsar/blocks.py, methods in doc/blocks.rst):

| Bench | Block runs | Record |
|---|---|---|
| model | the front end's sampling run (11 samples of a full-scale sine, extracted array), the arrays' capacitances, MSB and LSB settling, the preamp in both modes and the latch | 4096 samples at 600.3 kHz, fast and slow mode, one fixed draw of unit mismatch |
| mismatch | both arrays' capacitances in one run under the kit's mismatch, MSB and LSB settling | sine histogram of 655,360 samples, 0.1 LSB of DNL resolution |
| dc | its converter run on transistors, then the arrays, settling, preamp and latch | the same eight inputs, code by code |

The code density (alpsar/density.py), the sine fit (alpsar/sinefit.py) and the
code files that both read (alpsar/codes.py) are product code with tests.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 5237837
(signoff run on both configurations). The array is extracted in every converter
bench, in the model's block runs and in the array bench, and the other blocks are
their schematics (signoff's table says "on the schematic" for every row of the
models configuration). The worst corner is given where a row runs at several.
doc/datasheet.rst gives the figures corner by corner.

| Row | Limit | Worst (where) | Range | Source and bench |
|---|---|---|---|---|
| dc_endpoint | at most 2 LSB | 1 LSB (every corner) | | transistors, dc |
| transfer_typical | at most 2 LSB | 0 LSB (tt) | | transistors, transfer |
| mode_match | at most 1 LSB | 1 LSB (ss_cold) | 0 to 1 LSB | transistors, modes |
| comparator_offset, 30 samples | within 15 mV | 5.77 mV (tt sample 28) | -4.43 to +5.77 mV | schematic, comparator |
| supply_fast | at most 250 uA | 112.8 uA (tt) | | transistors with the synthesized control, current |
| reference_current | reported | 9.39 uA (tt) | | transistors, current |
| supply_slow (stretch) | at most 40 uA | 36.0 uA (tt) | | transistors, current_slow |
| model_agreement | at most 1 LSB | 1 LSB (every corner) | | model and transistors, dc |
| sndr | at least 55 dB | 59.43 dB (ff_hot) | 59.43 to 60.26 dB | model, model |
| sndr_stretch | at least 58 dB | as sndr | | model, model |
| dnl, 10 samples a corner | at most 0.9 LSB | 0.625 LSB (ff_hot sample 10) | 0.415 to 0.625 LSB | model, mismatch |
| missing_codes, 10 samples a corner | none | 0 | | model, mismatch |
| missing_codes_typical (own) | none | 0 (tt) | | model, mismatch |
| logic_bench | no failure | 0 failures in 5279 conversions | | RTL in Icarus, logic |
| logic_reset | no unknown output | 0 (synthesized netlist and RTL) | | kit cells' Verilog, reset |
| flow_violations | none | 0 | | routed control, flow |
| flow_setup_slack | at least 0 | +2.86 ns | | routed control at slow and fast, 5 % derate, flow |
| flow_hold_slack | at least 0 | +0.10 ns | | routed control at slow and fast, 5 % derate, flow |
| switch_stress (own) | margin at least 0 | +7.6 mV (ss_cold) | +7.6 to +26.8 mV | transistors, stress |
| sampling_thd (own) | at most -62.6 dBc | -70.4 dBc (ff_hot) | -71.5 to -70.4 dBc | transistors, the model bench's sampling run |
| comparator_systematic_offset (own) | within 3 mV | 0.012 mV (tt) | | schematic, comparator_char |
| preamp_gain (own) | at least 8 | 8.62 (ff_hot) | 8.62 to 14.56 | schematic, comparator_char |
| preamp_noise (own, estimate from .noise) | at most 300 uV | 158 uV (ff_hot) | 79 to 158 uV | schematic, comparator_char |
| comparator_resolve (own) | at most 5 ns | 1.93 ns (ss_cold) | 0.60 to 1.93 ns | schematic, comparator_char |
| control rules, fanout (own) | no violation, fanout at most 8 | 0 violations, fanout 8 | LU.b examined 3667 shapes, M1.e 1280, M5.e 140 | routed control GDS, flow |
| array_endpoint | at most 2 LSB | 0.547 LSB (ff_hot) | 0.466 to 0.547 LSB | extracted, array |
| array_top_share (own) | at most 15 % | 2.59 % (ff_hot) | 2.21 to 2.59 % | extracted, array |
| rules_violations (own) | 0 | 0 | M5.e examined 1025 shapes, M4.e 1 | drawn GDS, rules |

Both configurations ended SIGNOFF PASS, with every planted fault caught: the
preamp pair (comparator_systematic_offset), the layout slip (LVS), the carry after
D4 (logic_bench) and the weight-256 driver's pull-up (missing_codes). The dc codes of the model and the transistors differ
only at 484.5 LSB, where the transistors give 995 at every corner and the model
the ideal 996. At ff_hot both give 835 at 324.5 LSB, one below the ideal code.

| Input (LSB) | -499.5 | -387.5 | -219.5 | -91.5 | 100.5 | 324.5 | 484.5 | 509.5 |
|---|---|---|---|---|---|---|---|---|---|
| transistors, tt | 12 | 124 | 292 | 420 | 612 | 836 | 995 | 1021 |
| model, tt | 12 | 124 | 292 | 420 | 612 | 836 | 996 | 1021 |
| transistors, ss_cold | 12 | 124 | 292 | 420 | 612 | 836 | 995 | 1021 |
| model, ss_cold | 12 | 124 | 292 | 420 | 612 | 836 | 996 | 1021 |
| transistors, ff_hot | 12 | 124 | 292 | 420 | 612 | 835 | 995 | 1021 |
| model, ff_hot | 12 | 124 | 292 | 420 | 612 | 835 | 996 | 1021 |

The crossings, the comparator mismatch at ss_cold and ff_hot and dc at 40 %
duty are in doc/crossings.rst.

## Getting started

The tools come with the machine image: ngspice with d_cosim and Icarus Verilog,
xschem, Yosys, Magic, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and the
sign-off command `signoff`, which the project needs and does not contain, and the
kit's OpenROAD flow under FLOW_HOME (default /opt/orfs/flow). On a fresh machine,
a short typical run of the whole converter on transistors, two conversions that
take under 3 minutes and print their codes:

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
`make crossings`, `make mismatch-corners` and `make duty-40`.

## Sign-off

`signoff run signoff/alpsar.toml` judges the converter against the locked limits
(signoff/alpsar.limits.toml) at tt, ss_cold and ff_hot, and `signoff run
signoff/cdac.toml` judges the drawn array against its own
(signoff/cdac.limits.toml). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which CI prints. That list holds every row
not met, with its figure, and every part not built yet.

The logic bench (benches/logic_tb.sv, Icarus) runs the control's RTL against a model of the array and
comparator, with every code in both modes, injected decision errors, and a mode change and a reset in
every slot. The reset test (benches/reset_tb.sv) starts the synthesized netlist of kit cells, and the RTL,
from unknown nets and counts every output bit left unknown from the reset on.

## CI run times

The clean-clone run of `.ci/run` on commit 5237837 took 35.3 minutes of wall
time on 8 cores, with 236 CPU minutes of user time, and the two configurations
ran side by side. Each run's time, in wall seconds of its own core, as make check
printed it:

| Run | s | Run | s |
|---|---|---|---|
| modes ff_hot | 1527 | stress, each corner | 448 to 479 |
| modes tt | 1504 | model, each corner | 318 to 345 |
| modes ss_cold | 1412 | flow tt | 190 |
| current tt | 1219 | array, each corner | 47 to 51 |
| transfer tt | 1045 | driver fault (one mismatch run) | 33 |
| current_slow tt (three runs side by side) | 986 | mismatch, each of 31 runs | 19 to 39 |
| dc tt | 916 | comparator, each of 30 samples | 10 to 30 |
| dc ss_cold | 906 | comparator_char, each corner | 12 to 16 |
| dc ff_hot | 895 | logic, reset | 12, 1 |

Every run added up gives 239.8 minutes for alpsar and 3.2 for cdac. Shared by
two cores, 243 minutes of runs would take about 122 minutes at this machine's
speed under full load, at the 120 minutes that CI allows on a 2-core machine.
The 2-core case has not been run here, and modes (about 74 minutes) is the first
place to cut. The same runs took 208 to 258 CPU minutes in earlier clean-clone
runs of the same benches, so the machine's load moves these times by up to a
quarter. transfer passed its former 20 minute limit in one of them (commit
50ee484), so transfer, dc and modes have 45 minutes each.
