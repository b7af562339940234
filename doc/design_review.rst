Design review
=============

The plan was reviewed against the specification before design work started, and a
second reading added one case on the order of the sampling switches (R8). The
review of the first circuit added R9 to R11, the review of the plan for the
drawn array, the model and the logic flow added R12 to R16, and the review of the
specification as built and of the plan for the work after it added R17 to R23, and the review of
the margins work as built and of the plan for the multiplexer and the calibration added R24 to
R29. Each finding below
holds for the design as it was then, and the fix is in the design. The last column
names the test or run that covers it, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1.14 um square unit has 1.2996 um2, below the 1.30 um2 minimum MIM area
       (MIM.f), so every drawn unit and dummy would be a DRC error.
     - serious
     - Units of 1.15 x 1.15 um (1.3225 um2, about 2.2 fF) in the schematic and in
       the array to be drawn.
     - DRC of the drawn array in signoff/cdac.toml
   * - R2
     - A clock enable leaves every register clocked at 20 MHz in slow mode, and the
       flops' clock energy alone takes the slow supply past its 40 uA stretch row.
     - serious (stretch row)
     - The once-a-slot registers run on a clock gated by sg13g2_lgcp_1, enabled one
       clock in eight in slow mode.
     - current_slow, which prints its parts
   * - R3
     - A whole slow conversion of the synthesized control at transistor level runs
       past the 30 minute bench limit of the sign-off.
     - serious
     - current_slow adds three short transistor runs, and every transistor bench
       sets its own time limit.
     - CI run times in the README
   * - R4
     - Halves left at VREFB meet an input-switch gate boosted to VIN + VDD when
       tracking starts, about 2 V across the drain-side oxide at ff_hot.
     - serious (reliability)
     - Every half is driven to VREFT in the first half of slot 0, and the input
       switches close at mid-slot 0 after the drivers release.
     - stress at ff_hot
   * - R5
     - Eight dc inputs spaced 128 codes apart leave the coarse stage with the same
       residue, so the carry and both all-ones rules never run at the corners.
     - minor (coverage)
     - The eight inputs are chosen with the search reference to take the carry after
       D8 and after D4, both all-ones rules and the plain path.
     - dc at every corner, transfer at tt, tests/test_bench_inputs.py
   * - R6
     - "No oxide or junction above VDD + 0.1 V" cannot hold, since the PMOS that
       passes the boosted node has its well at the boosted level.
     - minor
     - The limit applies to oxide and drain-source voltages. Junctions to the
       substrate may reach the boosted level within the kit's rating.
     - stress at ff_hot
   * - R7
     - The noise budget left out the 15 % top-plate attenuation and placed the
       preamp's settling in the latch's half clock.
     - minor
     - The comparator's 300 uV counts as 345 uV at the input, and the array and
       preamp share the first half clock.
     - The model bench, whose comparator noise is referred to the input through
       the extracted attenuation and whose settling residues include the preamp's
       lag; dc at ss_cold with 40 % clock duty (make duty-40, recorded in
       doc/crossings.rst)
   * - R8
     - Top-plate switches that close with the input switches at mid-slot 0 let a
       floating top plate, lifted to about 1.25 V by the precharge after a
       conversion that ended low, fall to VCM and drag the bottom plates down to
       about 0.25 V. The input gate then boosts to about 2.27 V and puts about 2 V
       across the oxide at ff_hot after two opposite full-scale samples.
     - serious (reliability)
     - The top-plate switches close at the start of slot 0, while the drivers still
       hold VREFT, and the drivers release at mid-slot 0.
     - The project's own row switch_stress (stress at every corner, opposite
       full-scale samples in succession)
   * - R9
     - At ss_cold the input bootstraps' cascode sees 1.44 V from drain to source at
       turn-off, above that corner's VDD + 0.1 V, while the stress row ran at
       ff_hot alone.
     - serious (reliability)
     - The clamp path of the bootstrap has two cascodes. The upper one is gated by
       the boosted node, so its source rides a threshold below the switch gate,
       and the lower one, gated by VDD, takes the rest. Fixing it brought out
       overshoots in the drivers at ss_cold, so drv_en now reaches the 40 drivers
       through a kit buffer, the drivers' NAND node has a keeper, and the dummy
       halves sit on the weight-32 driver.
     - The project's own row switch_stress at all three corners, each against
       its own VDD + 0.1 V (stress), and the stress bench at the crossings
   * - R10
     - Sampling linearity was never measured. The input switches keep 0.911 V of
       overdrive at ss_cold and their on-resistance spreads 57 % over the range,
       which an estimate puts near -64 dBc of odd harmonics against the -62.6 dBc
       that R7 leaves for distortion.
     - serious (stretch row, model input)
     - No change to the front end was needed. The sampling bench puts both sides
       of the front end through a full-scale 615 kHz sine at 13 phases with the
       control's edges and reads each sample near balance, as the last decisions
       of a conversion do (doc/failures.rst says why a read at mid-scale would
       measure the preamp's gate charge instead).
     - The project's own row sampling_thd (the model bench's sampling run at every
       corner, at most -62.6 dBc), the sampling bench at the crossings, and the
       model, which takes the front end's sampled error from the same run
   * - R11
     - A clean-clone CI run took 42 minutes against the 30 minute aim, and
       current_slow, with three runs in sequence, started late and set the wall
       time.
     - serious (CI)
     - The comparator's 30 mismatch samples run the offset search alone, and
       gain, noise and resolving time run once a corner in comparator_char.
       current_slow runs its analog part at a relative tolerance of 1e-3 and its
       three runs side by side. dc ends two clocks after its last code. current
       keeps 1e-4, since 1e-3 and 5e-4 stop with "timestep too small".
     - CI run times in the README, printed by make check
   * - R12
     - At the plan's 2.56 um pitch, 2.35 um bottom plates of different groups sit
       0.21 um apart, under the 0.24 um wide-line space, so every group boundary
       would be a DRC error.
     - serious
     - Units at a 2.61 um pitch. Each 2.35 um plate is drawn on its own, 0.26 um
       from its neighbours, so no plate is wider than 10 um and the 0.6 um space
       never applies.
     - DRC of the drawn array in signoff/cdac.toml; the rules bench (M5.e
       examined 1025 shapes)
   * - R13
     - TopMetal1 strips or a vss-topped dummy ring cannot be drawn under TM1.a and
       TM1.b, and dummies tied between the top plate and vss would add about
       13 % of the array to the top plate and fail LVS.
     - serious
     - One TopMetal1 sheet over the whole array. The dummies' Metal5 plates merge
       into one band tied to the sheet, so every dummy is shorted on the top net
       and LVS drops it, and the schematic's 132 dummies have both plates on the
       top net. Edge units are shared among the groups in proportion to their
       size, because each couples about 0.5 fF more to the top plate.
     - DRC and LVS of the drawn array in signoff/cdac.toml; the project's own row
       array_top_share (array at every corner, at most 15 %)
   * - R14
     - CI could not reach 30 minutes with the first cuts: the configurations ran
       one after the other, the fault phase waited for the spec phase, and the
       planted preamp fault reran all 30 comparator samples.
     - serious (CI)
     - The configurations in signoff/ run side by side, each with every core. The
       planted preamp fault is aimed at comparator_systematic_offset, one run at
       tt. The short comparator_char rows come last in the configuration.
     - CI run times in the README, printed by make check
   * - R15
     - The array has no N+ diffusion, no Metal1 wider than 0.3 um and no
       TopMetal2, so the project's own rule script would report no violation of
       those rules without measuring anything.
     - serious
     - layout/rules.py prints how many shapes each rule examined, and a rule that
       examined none says that it was not measured and gives no violation figure.
       The array's rows ask for no violation and at least one shape in M4.e and
       M5.e.
     - The rules bench in signoff/cdac.toml (rows rules_violations,
       rules_m4_examined, rules_m5_examined), tests/test_rules.py, and the flow
       bench in signoff/alpsar.toml, whose rows ask for at least one shape in
       LU.b, M1.e and M5.e on the routed control.
   * - R16
     - If every bench that runs the model first made every parameter run, the
       repeats in model, dc and the mismatch samples would cost 90 to over 500
       CPU minutes.
     - serious (CI)
     - Each bench simulates only what its own figure depends on. Only the model
       bench makes the sampling run, each mismatch sample runs the array's
       capacitances and the settling alone, and dc adds the array, settling,
       preamp and latch runs to its converter run.
     - CI run times in the README
   * - R17
     - The drawn array is 0.47 to 0.55 LSB off its endpoint line because its
       half groups couple unevenly to the top plate (11.7 % of their own
       capacitance for b10 and b11, 14.2 % for b2). Codes near the top of the
       range land one low (995 for 996 in dc, 966 for 967 in modes), so
       dc_endpoint, mode_match at ss_cold and model_agreement sit at their limits,
       and the model, which converts to 996, does not see the error.
     - serious (margin of three rows)
     - Each edge unit coupled about 0.4 fF to the dummy band on the top net, and
       the lanes and buses added 0.016 to 0.025 fF a unit unevenly. A vss line
       in Metal5 now separates the core from the dummy band, and sixteen Metal4
       trim plates on single lanes, sized by layout/trim.py from the extraction,
       bring every half group of 8 units or more to the same coupling per unit.
       The model's array is each group's capacitance to the top plate from an AC
       run on the same extracted netlist.
     - The project's own rows array_coupling (at most 0.3 LSB) and
       array_model_agreement (at most 0.1 LSB) on the array bench at every
       corner; dc_endpoint, model_agreement and mode_match at every corner
   * - R18
     - At ss, 1.08 V, 85 C with wcs passives a switch device saw 1.187 V against
       1.18 V, and the crossing record still held a dc failure at ff, 1.08 V,
       85 C that predates dc's relative tolerance of 3e-4.
     - serious (reliability, a stale record)
     - The top-plate switches are 3 um wide, so the top plate follows VCM
       closely while the bottom plates step early in tracking. The preamp's tail
       units each have a cascode biased from a stacked copy of the reference, so
       their drains sit where the diode's does, and the pair, cascodes and loads
       were resized for a fast gain of at least 8. make crossings ran again on
       the design as it stands.
     - The project's own rows switch_stress_ss_low_hot (stress at ss, 1.08 V,
       85 C) and preamp_gain_ff_low_hot (comparator_char at ff, 1.08 V, 85 C) in
       CI; every bench of the crossing record at the five crossings
       (doc/crossings.rst)
   * - R19
     - A calibrated code rounded back to ten bits cannot move a code edge, since
       the finest step is one LSB, so two neighbouring search paths offset by
       +0.46 and +0.54 LSB would leave a code 0.08 LSB wide (DNL -0.92 LSB).
     - serious
     - dout stays the overlap addition, and the calibrated value leaves on its own
       output with three fractional bits, judged by INL and SNDR.
     - Not built yet (foreground calibration)
   * - R20
     - An SNDR row of 60.5 dB after calibration lies above the noise budget of
       59.9 dB, and calibration removes weight errors, not noise.
     - serious (a row that could never be met)
     - The calibrated SNDR must be no lower than the uncalibrated one, and no row
       is set above the noise budget.
     - Not built yet (foreground calibration)
   * - R21
     - A serial load of 48 bits cut off after 47 shifts turns -0.375 LSB into
       +3.75 LSB and the next word into -3.875 LSB while valid is high, and a
       second clock for the shift chain escapes the clock tree and hold checks.
     - serious
     - Word-addressed writes on clk, each word whole, applied at the next slot 0
       and read back.
     - Not built yet (foreground calibration)
   * - R22
     - CI already took 215 to 240 CPU minutes, and the additions (about 45)
       would take it to about 41 minutes on 8 cores. Splitting the slow
       conversions into processes spreads the work without reducing it.
     - serious (CI)
     - ngspice lowers trtol from 7 to 1 in every deck with XSPICE devices, so the
       converter decks set xtrtol back to 7 with a 25 ns step cap, which gave
       the same codes. current is summed from a run of the analog blocks with
       the control in d_cosim and a run of the synthesized control alone, as
       current_slow is. The offset search takes nine steps over the same
       200 mV, and the sampling run has a 1 ns step cap. dc runs with scan on
       since the input multiplexer was built, so every one of its codes is the
       first after a channel change, without a bench of its own. Each bench runs
       at the loosest tolerance that keeps its figures and runs through: the
       sampling run moved to 3e-4, stress stays at 1e-4 with a 1 ns step cap,
       and with the multiplexer dc needs 2e-4 and modes trtol 3 to run through
       at every corner.
     - make check's run times and CPU time, recorded in the README;
       doc/failures.rst holds each cut with its runs before and after
   * - R23
     - Summing the eight calibration words at once costs about 260 cells of
       adders, since the kit has no full-adder cell, and with its registers the
       extra logic reaches about 425 cells against a 250 cell budget.
     - medium
     - The correction is accumulated over the last slots, within a budget of
       300 cells, with slack and the logic's current checked again.
     - Not built yet (foreground calibration)
   * - R24
     - dc compared the model's codes, drawn with comparator noise (135 uV rms
       at tt) and kT/C noise, with a transient that has no noise. An input
       0.1 LSB above a code edge then converts one code low in about a third
       of the model's draws while the transistors and the noiseless model
       agree, so model_agreement could read 1 LSB, its limit, on a design with
       no modelling error.
     - medium (margin of a locked row)
     - dc's model_diff_lsb compares the transistors with the model run with its
       noise sources off (alpsar.model.noiseless), and dc prints the noisy
       model's code of every input beside it (model_noisy_code_K).
     - model_agreement in dc at every corner; the pytest case
       test_noiseless_model_gives_the_ideal_code_just_above_an_edge
   * - R25
     - Calibration words in 1/8 LSB round each of the eight coarse half errors
       by up to 1/16 LSB, about 0.1 LSB rms in all, no better than the
       uncalibrated converter.
     - serious (a feature with no effect)
     - Words of 8 bits in 1/32 LSB within +-4 LSB, dout_cal with five
       fractional bits, fitted weights within 0.02 LSB rms.
     - Not built yet (foreground calibration)
   * - R26
     - A calibrated value judged against the centre of its code's input
       interval errs by at least half the sample's largest DNL even with exact
       weights, since two search paths that end on one code carry inputs whose
       centres differ by the weight error.
     - serious (a row that fails by construction)
     - Judge dout_cal against the value that the sample's true half weights
       give for the same decisions, after an endpoint fit, within 0.12 LSB.
     - Not built yet (foreground calibration)
   * - R27
     - Words applied at the next slot 0 with several writes in a conversion need
       a written and an applied bank, about 500 cells, and held word flops on
       clk take supply_slow from 34 uA to about 68 uA against its stretch limit
       of 40 uA.
     - serious (cell budget, stretch row)
     - One bank of eight words, each behind its own clock gate, one pending
       register, cal_busy and readback; the multiplexer and the calibration
       together within 350 cells after synthesis, with slack and supply_slow
       checked again.
     - Not built yet (foreground calibration). The multiplexer's share so far:
       the flow's synthesis maps the control to 401 cells against 375 before
       it (flow, tt)
   * - R28
     - The plan's base of 143 to 167 run-minutes with the priced additions,
       the larger control's run over a fast conversion made in both current and
       current_slow, and the multiplexer's 168 MOS in every converter deck gave
       203 to 237 run-minutes.
     - serious (CI)
     - supply_fast and supply_slow from one bench, so that the control's run
       over a fast conversion is made once; dc timed at tt with the
       multiplexer before the whole run, and each addition priced in the
       README's run-time table.
     - make check's run times, recorded in the README: 185.4 run-minutes in
       the clean-clone run on 67947e5, over the 180 budgeted after the
       multiplexer (signoff/pending, ci-run-minutes). dc at tt with the
       multiplexer took 668 s before the whole run (signoff sim). The single
       supply bench is not built: the locked rows read figures of two benches
       and benches share no results, so it stands in signoff/pending
       (supply-one-bench)
   * - R29
     - The multiplexer's switch, a bootstrapped NMOS with its body at vss,
       spreads its resistance about 57 % over 0.15 to 0.95 V at ss_cold, since
       its threshold rises with the source, and no width meets a 20 % spread.
     - minor
     - 250 Ohm at ss_cold as the only budget of the switch, and the sampling
       run samples through the multiplexer, so that sampling_thd and the
       model's front end see its spread.
     - inmux_resistance (inmux at ss_cold); sampling_thd and
       sampling_crosstalk in the model bench's sampling run at every corner
