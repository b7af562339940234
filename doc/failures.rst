Design failures
===============

Each failure met while the converter was brought up, with its cause and the fix
that is now in the design.

Control outputs scrambled and the simulation stalled in d_cosim
---------------------------------------------------------------

The control first crossed into ngspice as one 4-bit input port and one 56-bit
output port, both declared with descending ranges. A whole-converter transient
then advanced by only a few nanoseconds a minute, and the converter benches ran
into their time limits.

Cause: d_cosim maps the leftmost bit of a Verilog port to the first node of its
bridge, so a descending port arrives reversed (clk and cmp were swapped). An
output port wider than 24 bits is mishandled: a logic 1 on bits 24 to 31 of the
56-bit port left the simulation stalled at the start, and bits above 31 never
reached the bridge. Small decks with one Verilog module each showed both effects
in isolation.

Fix: the port view (rtl/sar_ctrl_cosim.sv) declares ascending ports of at most
20 bits (controls, phases, dacp, dacn, result), in the order of the bridge nodes.
One microsecond of the control alone now takes 0.07 s.

Whole-converter runs too slow for the bench limit
-------------------------------------------------

With the control fixed, 400 ns of the whole converter still took 74 s (2003
time points, about 10 ms a Newton iteration). Nearly all of that is the
evaluation of about 900 PSP devices, of which the 40 bottom-plate drivers held
760, so the solver choice (KLU against Sparse) made no difference.

Fix: each driver takes d and en straight into its NAND and NOR gates, which are
its input buffer, and keeps one inverter for the inverted enable. That removes
six devices from each of the 40 drivers.

Transfer bench past its time limit
----------------------------------

With the leaner drivers, the twelve conversions of transfer still ran past their
20 minute limit under sign-off, while three other benches shared the machine. The
same deck alone took 18.5 minutes.

Cause: the time step is set by the edges of every slot (clock, comparator
regeneration and driver switching), not by the step cap, so a larger cap gained
little (34 s against 38 s for the first 400 ns), and so did a larger trtol.

Fix: the converter decks set a relative tolerance of 1e-3, which took the same
deck to 11.5 minutes. The twelve codes came out the same as with 1e-4, and ideal.

Bootstrap devices over the stress limit
---------------------------------------

The first stress run at ff_hot (switch_stress, successive full-scale samples of
opposite sign) gave a margin of -0.345 V. The bootstrap overstressed its own
devices, not the switches it drives.

Cause: at turn-on, MBOT released the bottom of the boost capacitor one gate delay
after en2 rose, before Msw had lifted it to the source, so the charge given to the
gate pulled that node to -0.45 V and Mgp saw 1.77 V from gate to source. The
inverter meant to be weak was as fast as the others. At turn-off, the clamp pulled
its node to ground while the gate was still at VIN plus the boost, so Mcas saw
1.62 V from drain to source, and MBOT fought the clamp.

Fix: enb3 now trails en2 by 0.6 to 1.1 ns (long Mn3 and Mp3 with the MOS capacitor
Mdly), and MBOT is 4 um. A weak first clamp feeds a cascode, and a strong clamp
(Mclp2 with Mclp3) holds the gate at ground only once enb3 rises. Mgp2 keeps the
pass gate on the bottom node until the gate falls within a threshold of it, and
Mgpc protects Mgp while the pass gate rises. The boost capacitor went from 16 to
18 um so that the overdrive is no lower at any corner. The margin at ff_hot is now
+8 mV. At ss_cold, Mcas still sees 1.44 V from drain to source at turn-off of an
input bootstrap with the source at 0.95 V, above that corner's VDD + 0.1 V; no
sizing helps, because the cascode source cannot rise above VDD less a threshold.

Bootstrap cascode over the stress limit at ss_cold
--------------------------------------------------

stress at ss_cold gave 1.442 V from drain to source on Mcas of both input
bootstraps, against that corner's 1.18 V, while switch_stress ran at ff_hot alone.

Cause: the gate of Mcas sat at VDD, so its source could not rise above VDD less a
threshold, and with the gate boosted to VIN + VDD it held VIN + Vt from drain to
source for the whole tracking time. With VIN at 0.95 V and the body effect at
-40 C, that is 1.44 V, and no width changes it.

Fix: the clamp path has two cascodes. The gate of Mcas is on boot_top, so while
tracking its source rides a threshold below vg, and Mcas2, with its gate at VDD,
takes the rest; both clamps hang below Mcas2. While the switch is off, boot_top is
at VDD and Mcas works as before. The stress bench (schematic, signoff sim at each
corner) then gave Mcas at most 1.142 V at ss_cold, 1.271 V at tt and 1.400 V at
ff_hot, and the bootstraps' margin at ff_hot went from +7.9 to +20.1 mV.

Driver NOR node below ground at ss_cold
---------------------------------------

The same stress run at ss_cold, with the bootstraps within their limit, still
gave a margin of -19 mV: MPO1 of the drivers of weight 16 and below saw 1.199 V
from drain to source when drv_en rose at slot 4, and 1.201 V with the earlier
bootstrap, so the bootstrap has no part in it.

Cause: enb falls in about 0.1 ns and couples ngate to -0.16 V through MPO1 and
MNO1 while nor_mid is still at 1.03 V.

Two trial runs at ss_cold made it worse: the enable inverter at twice its channel
length gave 1.215 V (on the inverter itself, whose output the 0.1 ns edge of en
kicks above VDD), and the enable PMOS of the NOR moved next to VDD gave 1.336 V on
the other PMOS. A third trial with the bridge's edges at 0.3 ns gave +7.0 mV at
ss_cold (MPO1 at 1.173 V, the bootstraps at 1.154 V), so the cause is the edge
rate of drv_en, which reached all 40 drivers straight from the control's bridge.

Fix: drv_en is buffered in the top level by a kit sg13g2_buf_1, with 60 fF of
estimated wire beside the 40 driver inputs, so its edges are set by transistors in
the d_cosim decks and in the decks with the synthesized control alike (there
drv_en comes from an or2_1). In the stress runs below the driver side of drv_en
measured 1.0 ns (rise) and 0.8 ns (fall) at tt, 1.5 and 1.2 ns at ss_cold, and
0.73 and 0.65 ns at ff_hot, from 10 to 90 %. The slower edge brought out the two
faults in the next sections, and with all three fixes in, the stress bench
(schematic drivers, extracted array, ``signoff sim`` at each corner) gave:

========  ========  ==========================  ===========================
Corner    Margin    Worst device                Worst driver device
========  ========  ==========================  ===========================
tt        +26.8 mV  MPEN1, 1.273 V from d to s  the same
ss_cold   +7.1 mV   Mn2 of xbootn, 1.173 V      MPO1, 1.159 V from g to s
ff_hot    +14.8 mV  MPEN1, 1.405 V from d to s  the same
========  ========  ==========================  ===========================

At the enable edge of slot 4, ngate now stays above -38 mV at ss_cold and MPO1
sees at most 1.112 V from drain to source (the lowest ngate, -94 mV, follows a d
edge late in a conversion). The margin at ff_hot fell from +20.1 mV because enb is
pulled to -85 mV at the start of slot 0, when every d rises at once. dc at
ss_cold (``signoff sim``, extracted array) then gave the codes 12, 124, 292, 420,
612, 836, 995 and 1021. The sampling bench at ss_cold fails on settling, with and
without these fixes (see the last section).



Driver NAND node below ground behind the enable buffer
------------------------------------------------------

With the buffer alone, stress gave margins of -114 mV at ss_cold, -90 mV at tt and
-58 mV at ff_hot. MNA1 saw 1.294 V from drain to source at ss_cold, in every
driver whose d falls at slot 4.

Cause: d still switches with the control's fast edges, and drv_en now starts to
rise about 0.25 ns later. While MNA1 is off, nand_mid floats, and MNA2 turning off
pulls it to -0.21 V with pgate at VDD. The same happens in silicon, where d comes
from a flop and drv_en from a gate and a long line.

Fix: a minimum-width keeper (MNK, gate on enb) holds nand_mid at ground whenever
the driver is disabled. nand_mid now stays above -68 mV at ss_cold.

Dummy bottom plate lifted by its neighbours' lanes
--------------------------------------------------

With the buffer and the keeper, stress at ss_cold gave -30.7 mV. The bottom plate
of the dummy's resting half (bp18) rose to 1.211 V at the start of slot 0, so MPD
and MND of its driver saw 1.211 V from gate to drain. The run with the buffer alone
showed the same 1.211 V behind the NAND failure.

Cause: in the drawn array the lane of b18 couples 12.6, 13.4 and 12.8 fF to the
lanes of b16, b17 and b19, and 6.2 fF to b6, against 0.3 fF to the top plate
beside its own unit. At slot 0, b19 and often b16 and b17 rise from VREFB to
VREFT, while bp18 stays at VREFT behind a PMOS of 0.15 um, exactly as strong as
the ones that move its neighbours.

Fix: the four dummy halves use the driver of weight 32 (MPD of 0.4 um). bp18 now
peaks at 1.133 V at ss_cold and bn19 at 1.088 V.

Sampling distortion read at mid-scale
-------------------------------------

The first sampling bench read the top plates once the drivers had set mid-scale,
as for the first decision, and gave -63.5 dBc of THD at tt, nearly all of it
third harmonic. The 256 plate at the sampling instant showed -87 dBc of third
harmonic on its own side.

Cause: at mid-scale a full-scale sample leaves up to 0.37 V on each top plate, so
the preamp's input pair (16 um by 0.3 um) is fully steered, and its gate charge is
nonlinear in the top-plate difference. With the preamp left out, the same read gave
-100.6 dBc. The converter takes each bit from the sign of that difference, and its
last decisions fall near balance, where the gate charge is the same for every
input, so conversions do not see this distortion.

Fix: the sampling bench reads each sample near balance, with the pattern of its own
code less and more 4 LSB in the two halves of slot 4, and takes the attenuation from
the difference of the two reads. It gave -102.8 dBc at tt, -88.7 dBc at ss_cold
(-88.6 dBc at a relative tolerance of 1e-5) and -108.1 dBc at ff_hot.

Comparator decisions that followed the previous one
---------------------------------------------------

dc at ff_hot gave codes one LSB off at three of the eight inputs (endpoint error
1.975 LSB, against 0 at tt and ss_cold), the same at reltol 1e-3 and 1e-4. The top
plates at each strobe showed that every wrong decision had a residue of about
0.7 mV whose sign was opposite to the previous decision's.

Cause: the SR latch hung straight on the StrongARM's regeneration nodes. Its gate
load on ln and lp differed with the stored state, and an output that had to flip
coupled back into the nodes while they regenerated. A comparator alone, fed 6 mV at
the latch input after a large input of the other sign, decided wrong at ff_hot, and
3 mV failed at tt.

Fix: an inverter on each of ln and lp drives a NOR SR latch, so ln and lp carry the
same load in either state and the latch's switching stays off them. The same
comparator then decided 3 mV at the latch input right after either sign, at tt and
ff_hot.

Operating point lost at ss_cold
-------------------------------

In the first whole sign-off run, dc and modes at ss_cold voided: every stepping
method failed and the transient operating point ended in NaN on the reference and
bias nodes. The same benches had run at ss_cold before the bootstrap and latch were
revised.

Cause: the top plates, the bottom plates behind open switches and the new internal
nodes of the bootstrap have no DC path, and at -40 C the solver found none either.

Fix: the fixture that every converter deck includes sets a 1 TOhm shunt on every
node (under a picoampere each, about a microvolt on a top plate over a slow
conversion) and starts the SR latch resolved with a nodeset. The operating point of dc at ss_cold then converged by
plain gmin stepping.

Supply-current benches that did not finish
------------------------------------------

current first failed its operating point, then ran 24 minutes and stopped with
"timestep too small" at 1576 ns. current_slow stopped the same way in its logic run,
1.15 ns after a clock edge, and its analog run simulated two whole slow conversions.

Cause: the SR latch behind the StrongARM sat at its metastable point in the
operating point. The synthesized control drives 64 flops from one sg13g2_lgcp_1, so
its slot clock rises in about 1.5 ns, and the solver stalled on that edge. Synthesis
puts no buffer on that net, which is a finding for the control's layout flow.

Fix: a nodeset starts the latch resolved, and a 1 TOhm shunt on every node lets the
logic decks finish. current measures one conversion from a quarter clock into
slot 1, which still holds the array precharge, the dout load and valid of the next
conversion (13.6 minutes). current_slow measures slots 0 to 3, slot 4 and slot 5 of
one slow conversion and counts slot 5 eleven times, and takes the kit cells it needs
from the kit's library.

The split of the current by block (tt, separate supplies, run by hand) showed the
preamp's two cascode-bias branches each mirroring the whole of IBIAS, so bias costs
15 uA where the plan has 10, and 12 flops plus both clock gates seeing every clock
edge in slow mode. The slow total of 35.8 uA meets its 40 uA stretch row but is over
the plan's 28 uA.

Edge units of the drawn array made one MSB half heavy
-----------------------------------------------------

The first drawn array gave b0 the two side columns of the core whole. Its
extraction showed 103 fF from b0 to the top plate against 72 fF for b1, which
makes b0 3.6 % heavy, about 9 LSB. Summed from the extracted capacitances, the
eight bottom-plate settings of the array bench would have been 2.0 LSB off the
endpoint line.

Cause: every dummy carries its Metal5 on the top net, so each core unit beside the
dummy band couples about 0.5 fF more to the top plate (one side at 0.26 um). A group
that owns more than its share of edge units is heavy.

Fix: the placement table shares the 128 edge sides of the core in proportion to
the groups (32 for b0 and b1, 16 for b2 and b3, down to 2 for b8 and b9). The
side columns are split between b0 and b1, the corners go to b2 and b3, and rows 0
and 31 carry the rest. The four edge sides left over go to b0 and b1.

Bottom-plate lanes coupled to the dummy band
--------------------------------------------

With the edges shared, the small groups were still up to 6 % heavy. b14 and b15,
one unit and one lane in each half of the array, coupled 0.48 fF a unit to the top
plate in the extraction, against 0.31 fF for b0.

Cause: every Metal4 lane ran under the bottom row of dummies, whose Metal5 band is
on the top net, so each lane coupled to the top plate there, which weighs most in
a group of one or two units.

Fix: below the core the lanes run under a Metal4 shield on vss, which is tied to
the substrate ring at both ends. The eight settings then came within 0.73 LSB of
the endpoint line at tt (array bench, extracted). Inside the core the lanes then
moved from Metal4 to Metal3, further below the top plate, and each unit drops onto
its lane through a Metal4 pad, which took the array bench to 0.50 LSB at tt (0.47
at ss_cold, 0.55 at ff_hot).

Bottom plates shorted in Magic's extraction alone
--------------------------------------------------

After the lanes moved to Metal3, Magic's extraction of the GDS shorted all twenty
bottom-plate ports, while a KLayout trace of the same GDS found the 22 nets it
should have and Magic's extraction of its own painted cell was clean.

Cause: Magic's GDS input grows each Via3 cut by 0.11 um and shrinks it back, so
cuts less than about 0.22 um apart merge into one contact. The lane vias at the
Metal4 to Metal3 change sat side by side at the 0.41 um lane pitch.

Fix: the vias of neighbouring lanes were staggered by 0.5 um. Now that the lanes
are Metal3 from end to end, the closest Via3 cuts of two lanes are 0.56 um apart.

Supply-current benches at a relative tolerance of 1e-3
------------------------------------------------------

The converter decks run at a relative tolerance of 1e-3, which halves their time.
The same setting on the supply-current benches stopped both with "timestep too
small": current at 426 ns on vreft, and the control run of current_slow at 326 ns
on clk. At 5e-4, current stopped in the same way at 226 ns. Both decks hold the
synthesized control as kit cells at transistor level.

Fix: current and the two control runs of current_slow keep 1e-4. The analog run of
current_slow, whose control is in d_cosim, runs at 1e-3, which took it from 236 s
to 117 s with every charge within 0.06 % of its value at 1e-4. The three runs of
current_slow now run side by side, so the bench lasts as long as its control run
over a fast conversion. The control runs over a fast conversion later moved to
3e-4, and current was split into the same two kinds of run (note "CI past its CPU
budget" below).

Preamp gain in slow mode at ff_hot
----------------------------------

comparator_char gave a preamp gain of 5.26 in slow mode at ff_hot, against the
plan's 8, while fast mode gave 8.94 and both modes stayed above 10 at tt and
ss_cold. The slow tail read 9.59 uA instead of 5 uA, and the output common mode
fell to 0.459 V. At the crossings the slow mode stopped working: a gain of 0.08
and 5265 uV of noise at ff, 1.08 V, 85 C, and a gain of 0.19 at ff, 1.32 V, 85 C
with wcs passives. Fast mode read 7.87 and 7.93 at the same two crossings.

Cause: at ff_hot the tail unit carries 5 uA with only 108 mV from gate to source,
so the seven fast tail units, parked with their gates at ground in slow mode, are
barely a decade below conduction and leak 0.49 uA each (3.4 uA in all). The tail
unit itself gives 6.16 uA, because its drain sits at 0.36 V against the 0.11 V of
the diode. The loads then drop 0.86 V and the pair loses its headroom.

With the leakage gone, a sweep of the cascode gate on the schematic showed a
second limit. The best vcas is 0.75 to 0.85 V at every hot corner and crossing,
in both modes, but 150k under a 5 uA copy put vcas at 0.69 V at ss_cold_bcs and
1.05 V at ff_hot_wcs, because it follows the resistor corner and the copy's
drain voltage and not the devices. At ff, 1.08 V, 85 C the outputs sit at about
0.53 V and the 0.24 V from tail to output left the input pair and the cascodes
in triode.

Fix, in the preamp schematic:

- A switch (MSS, 8/0.13) in the common source of the seven fast units, off in
  slow mode. Their sources then rise and the leakage stops. At L = 0.13 um the
  switch leaks 12 nA at ff_hot against 490 nA for a tail unit. In fast mode it
  degenerates the seven units, which costs 5 to 7 % of the fast tail current.
- vcas comes from a diode (MCA, 1/1) over 60k instead of 150k alone, so it falls
  with temperature and process as the cascodes' gate-source voltage does. It now
  spans 0.75 to 0.91 V over the corners and crossings.
- The cascodes are 32 um wide instead of 16 um, for a lower saturation voltage
  in fast mode.
- The slow loads are 145k instead of 175k, since the slow tail still carries
  6.3 uA at ff_hot (its drain sits higher than the diode's) and 175k left the
  outputs no room at ff, 1.08 V, 85 C.

The slow tail current is not matched to the diode yet, and the smaller slow
loads absorb its spread. comparator_char on the schematic before and after the
fix, fast / slow:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain before
     - Gain after
     - Noise after (uV)
     - Tail after (uA)
     - Output common mode after (mV)
   * - tt
     - 10.27 / 13.71
     - 9.93 / 11.77
     - 133 / 100
     - 38.8 / 5.46
     - 701 / 741
   * - ss_cold
     - 12.27 / 16.71
     - 11.84 / 14.56
     - 107 / 79
     - 32.7 / 4.66
     - 619 / 654
   * - ff_hot
     - 8.94 / 5.26
     - 8.62 / 10.23
     - 158 / 119
     - 44.7 / 6.27
     - 800 / 841
   * - ff, 1.08 V, 85 C
     - 7.87 / 0.08
     - 7.98 / 9.31
     - 162 / 124
     - 44.0 / 6.25
     - 565 / 603
   * - ff, 1.32 V, 85 C, wcs
     - 7.93 / 0.19
     - 10.04 / 11.58
     - 140 / 106
     - 44.8 / 6.29
     - 688 / 733

The other three crossings are in the crossings record, with both modes at 9.2 or
more. Fast mode at ff, 1.08 V, 85 C is still short of 8. Its outputs sit at
0.56 V with 0.26 V from tail to output, and the fast tail carries 10 % more than
its 40 uA because the units' drains sit at 0.30 V against the diode's 0.11 V. A
tail that copies the diode's drain voltage, or a matching drop under the diode
for the source switch, is the next try.

Timestep failure in the comparator mismatch runs
------------------------------------------------

With the fast-unit switch first placed in the drains (between the tail and the
seven parked units), 2 of the 30 mismatch samples of comparator at tt stopped
with "Timestep too small" at the clock edge, reported at node ibias, and so gave
no offset.

Cause: not traced to a device. In slow mode the node between the switch and the
parked drains has only off devices to hold it. The failure moved between
samples with small changes to the preamp (one sample failed with a 16 um source
switch, none with an 8 um one), so it is a convergence hazard of the solver at
the clock edge rather than a property of the circuit.

Fix: the switch sits in the sources, 8 um wide. All 30 samples then ran, with an
offset of at most 5.77 mV (sigma 2.56 mV) against 15 mV. Note that the deck of
a stalled sample still prints an offset (50 mV in one fast-mode case), and only
the solver's message in the log marks the sample as failed.

Switch stress at 1.08 V
-----------------------

stress at the three crossings with a 1.08 V supply first gave margins of -0.112 V
(ff, 85 C), -0.189 V (ss, 85 C) and -0.248 V (ss, -40 C, bcs passives) against a
limit of 1.18 V. The worst device was a bootstrap device each time (1.29, 1.37
and 1.43 V), and at ss, -40 C with bcs passives a driver device also reached
1.20 V.

Cause: the bootstrap's cascode turn-off stress and the drivers' NOR and NAND
nodes below ground, the same faults as at ss_cold.

Fix: the bootstrap's two-cascode clamp path, the enable buffer, the NAND keeper
and the dummy on the weight-32 driver. The crossings run after them gave +13.5 mV
(ff, 1.08 V, 85 C) and +8.9 mV (ss, -40 C, bcs passives), but -6.7 mV at ss,
1.08 V, 85 C with wcs passives, where a top-plate or input switch device sees
1.187 V. That crossing stands in the pending list.

Slot 4 reads not settled at ss_cold
-----------------------------------

The sampling bench at ss_cold (``signoff sim``, extracted array) stopped before it
measured sampling_thd, because a read of the top plates moved by more than the
bench's 0.02 LSB in its last 5 ns. The design before the enable buffer gave
0.598 LSB, and with the buffer, the keeper and the dummy's larger driver it gave
0.777 LSB. At tt the same bench gave 0.094 LSB. The first read of slot 4, which
follows the enable and the step from all VREFT to the pattern, moves most. The
second read, after a step of 8 LSB with the drivers already enabled, still moved
by about 0.07 LSB.

Cause: a rerun at ss_cold with the bottom plates and references saved showed the
groups of 32 and 64 units slewing for about 8 ns and then settling with a time
constant near 3 ns, and VREFT drooping by 39 mV and recovering with them. The
lanes of the drawn array add about 40 fF of coupling to each small group, and the
groups load each other through it, so the array settles more slowly than the
schematic with its estimated wire loads did. Half a slot after the first move
the top plates are still within about 1 LSB, which the redundant first decisions
absorb, and after an 8 LSB step they are within 0.1 LSB, inside the 0.2 LSB that
the plan gives to settling in the last stage.

Fix: the sampling bench measures the sampled charge, not the settling, so each of
its two reads now takes a whole slot (slots 4 and 5), with 11 samples of 2 cycles
at 606 kHz in place of 13 samples in five slots. It then gave -71.1 dBc at tt,
-71.5 dBc at ss_cold and -70.4 dBc at ff_hot. The read patterns follow each
sample's code, so the figure now includes the drawn array's own level errors
(array bench: up to 0.55 LSB from the endpoint line), which the schematic array
did not have. The settling of the drawn array stands in the pending list.

dc at ff_hot stopped in the solver
----------------------------------

The clean-clone CI run on commit 212e272 lost dc at ff_hot: ngspice stopped with
"timestep too small" at 4.85 us, trouble with node vreft, so dc_endpoint had no
figure there. The same deck had run at ff_hot before the preamp's source switch
went in, and dc at the crossing ff, 1.08 V, 85 C stopped the same way at 951 ns.

Cause: not traced. The preamp's new source node showed the same kind of stall in
two comparator mismatch samples.

Fix: dc runs at a relative tolerance of 3e-4 with a 30 minute limit. dc at ff_hot
then ran through (signoff sim, 12 minutes) with codes within 1 LSB of ideal
(dc_endpoint 1 LSB). tt and ss_cold have not been run at 3e-4 outside CI.

Slot clock root over the fanout limit
-------------------------------------

The first run of the control through the stock flow, with a buffer distance of
100 um for the clock tree, routed clean and met both slacks, but our own timing run
on the final database found the root buffer of the slot clock driving 16 buffers
against the Liberty fanout limit of 8 (report_check_types at both corners).

Cause: the cluster size of 8 bounds only the leaves. The core is about 137 um wide,
so a buffer distance of 100 um put no level between the root below slot_gate and
its 16 leaf buffers of four registers each.

Fix: flow/config.mk sets CTS_BUF_DISTANCE to 50 um. The slot clock tree then has
three levels of four, and the largest fanout on either clock tree is 7. The flow
bench prints the largest fanout of every net of the routed control (row
control_fanout, at most 8) and that of each clock tree.

Transfer past its time limit under load
---------------------------------------

In the clean-clone run on commit 50ee484 transfer did not finish within its 20
minute limit, after 983 s in the run before. Every run of that CI took 10 to 20 %
longer than in the run before, on the same benches, and modes used 1641 s of its
30 minutes.

Cause: the machine's load changes the time of a run by up to a quarter, and the
limits had been set close to the times of one lightly loaded run.

Fix: transfer, dc and modes have 45 minutes each. The next clean-clone run
(commit 5237837) passed, with transfer at 1045 s and modes at up to 1527 s.

Planted driver fault stopped in the settling fit
------------------------------------------------

The first planted driver fault (the weight-256 pull-up at a tenth of its width)
made 11 of its 30 mismatch runs stop, because the settling run left the MSB step
60 ns and its tail at ss_cold was still 0.025 LSB short when the LSB step came.
signoff counts a run that stops as an error, not as a caught fault.

Cause: the settling window suited the designed drivers (time constants near
2.5 ns) but not a slow one that the model must still be able to measure.

Fix: the MSB step has 180 ns, and the fit's single-exponential check allows a
49 % miss, because a driver that slews into its tail bends the top of the fit
window by about a third. The designed drivers' figures were the same in the
next runs, and the fault gave a figure at every corner.

Lanes and the dummy band weighted the groups unevenly
-----------------------------------------------------

With the edges shared and the lanes in Metal3, the array bench was still 0.50 LSB
off the endpoint line at tt (0.47 at ss_cold, 0.55 at ff_hot), against the plan's
0.3 LSB for coupling in the array. b10 to b13 coupled about 0.257 fF a unit to the
top plate, b0 to b9 0.307 to 0.313 fF.

Cause: two terms, found in an extraction of a copy of the GDS without the Via4
under the units and the Via2 at the buses, so that every plate and every lane was
a net of its own.

- Each edge unit coupled about 0.4 fF to the dummy band, which is on the top net,
  and b10 to b19 own no edge unit.
- With the edge term gone, every unit plate coupled exactly 0.227 fF to the top
  net, but the lanes and buses added 0.016 fF a unit to b1 and 0.025 fF to b2.
  The largest lane couplings were in the two side columns and on lanes with no
  lane beside them.

Fix: a 0.3 um vss line in Metal5 runs between the core and the dummy band, tied
to the lane shield by Via4, with the dummies' MIMs moved out by 0.56 um to make
room. Sixteen Metal4 trim plates under the top dummy band, each on one lane,
bring every half group of 8 units or more to 0.2572 fF a unit within 0.004 fF.
layout/trim.py sizes them from repeated extractions (`signoff extract`). A Via3 beside each other lane's Via3 at the same height merged in Magic's
GDS input again, as in the note above, so each column takes one trim plate. The
array bench (extracted) now gives 0.0106 LSB at tt, 0.0097 at ss_cold and 0.0116
at ff_hot. The guard adds about 74 fF from the top plate to vss, so the top share
in the same runs rose from 2.39 % to 5.41 % at tt (5.00 % at ss_cold, 5.89 % at
ff_hot).
Wider drivers for the large groups
----------------------------------

At ss_cold the first move after the drivers take the array slewed for about
8 ns before it settled. The drivers of weight 32 to 256 were tried with their
output devices (MPD and MND) doubled. In the settling run at ss_cold (mismatch
bench, ``--samples 0``) the MSB step's time constant fell from 2.53 to 1.98 ns,
and it came within 1 LSB 9.1 ns after the edge against 13.2 ns. Stress at the
three corners and the supply current at tt held.

In the clean-clone run on commit 39482f5, mismatch sample 10 at ff_hot then
stopped, because the MSB tail was no longer one exponential (the fit missed a point
by 51 %, against the 49 % that the settling fit allows). The residue overshot to
-0.076 LSB about 12 ns after the edge and returned to zero over the next 150 ns,
which a dead time and one time constant do not describe.

Fix: none yet. The drivers are back at their first sizes, whose tails the model
describes at every corner and sample. A driver that settles faster without the
overshoot, or a settling model with a second, slow term, is the next try
(signoff/pending, cdac-settling).

CI past its CPU budget
----------------------

The clean-clone run on commit 5237837 added up to 240 run-minutes, against the
170 that leave room for the drawn comparator, the multiplexer and the calibration
model within 200. modes alone took 74 of them, and current, transfer, dc and stress
about 105 more.

Cause: every converter deck holds the control in d_cosim, and ngspice cuts trtol
from 7 to 1 in any deck with XSPICE devices (its log says "Reducing trtol to 1 for
xspice 'A' devices"), so the truncation error of those decks was held seven times
tighter than in a plain deck. The modes deck, run by hand in slow mode alone (tt,
67 clocks), placed 56 points on every idle clock, 13 of them inside each 0.5 ns edge
and most of the rest regrowing the step from a few picoseconds after it. The same
run with ``xtrtol=7`` placed 36 points a clock and took 71 s against 147 s. current
took 20 minutes for one conversion, because every time point of the converter also
solved the 3856 devices of the synthesized control.

Fix: each bench below was run with ``signoff sim`` before and after the change, at
the corners shown, on the schematics with the extracted array, while other runs
shared the machine.

- modes keeps trtol 1 until a quarter clock into its first slow conversion, after
  its last fast decision, and then resumes at 7 (benches/record.spice resumes any
  deck that asks). Its record up to that point is the same as before, point for
  point. The second round below replaced this with trtol 7 from the start, once the
  array was fixed.
- dc and transfer run at trtol 7 with a 25 ns step cap. Every clock edge is a
  breakpoint, so the cap skips none. dc's model runs the comparator in fast mode
  alone, the mode that it converts in.
- current sums a run of the analog blocks with the control in d_cosim and a run of
  the synthesized control alone over the same window, as current_slow does. The
  analog run at a relative tolerance of 1e-3 gave charges within 0.6 % of those at
  1e-4 (48.45 against 48.50 pC from the supply, 7.43 against 7.47 pC from VREFT).
  Both benches run the control over a fast conversion at 3e-4, which gave 43.46 pC
  against 42.83 pC at 1e-4 (tt) in 679 s against 951 s. At 5e-4 that run stopped
  with "timestep too small" on clk at 176 ns.

============  =======  ======  =====  ===============================================
Bench         Corner   Before  After  Figures after
============  =======  ======  =====  ===============================================
modes         tt       1177 s  702 s  the same eight codes, 966 for the fourth input
modes         ss_cold          659 s  mode difference 1 LSB (967 fast, 966 slow)
modes         ff_hot           553 s  mode difference 0, 966 for the fourth input
dc            tt       777 s   430 s  the same eight codes and model codes
dc            ss_cold          354 s  the same eight codes and model codes
dc            ff_hot           361 s  the same eight codes and model codes
transfer      tt       862 s   326 s  the same twelve codes, all ideal
current       tt       1165 s  738 s  114.9 uA (112.76 before), VREFT 9.29 uA (9.39)
current_slow  tt               675 s  36.11 uA (36.02 with the control run at 1e-4)
============  =======  ======  =====  ===============================================

No run before the change was made here where a time is left blank. The clean-clone
run on commit 5237837 gave the same mode differences and dc codes at those corners.
dc also ran through at ff, 1.08 V, 85 C (347 s, endpoint error 1 LSB, model
difference 1 LSB).

Tighter settings kept:

- modes at trtol 7 from the start moved the fourth fast code at tt from 966 to 967,
  with a step cap of 25 ns (461 s) and of 5 ns (575 s) alike, since that input sat
  close to its threshold in the first array. Its slow part at a relative tolerance of 3e-3 (575 s at tt)
  moved the slow codes at ff_hot by up to 2 LSB (471 to 469) and the fourth at
  ss_cold from 966 to 967, so the slow part keeps 1e-3.
- stress keeps trtol 1, a relative tolerance of 1e-4 and the 0.5 ns step cap. At
  trtol 7 the margin at tt moved from +26.8 to +29.5 mV, and a 5 ns cap alone moved
  the margin at ss_cold from +7.6 to +6.8 mV, each more than a tenth of the margin,
  and each time the worst device changed.
- The control's run over an idle slow slot keeps 1e-4. It takes 348 s, less than
  the run over a fast conversion beside it.

Top-plate switch past VDD + 0.1 V at ss, 1.08 V, 85 C
-----------------------------------------------------

At ss, 1.08 V, 85 C with wcs passives the stress bench gave a margin of
-6.7 mV: the gate-drain voltage of the p-side top-plate switch reached
1.187 V at 202.9 ns (``signoff sim crossings/alpsar.toml stress --corner
ss_cold --at temp=85`` on commit 3ea8b13, schematic with the extracted array).

Cause: the top-plate switch's bootstrap drives a single 2 um gate, so its gate
sits almost a full VDD above vcm. When the bottom plates step in the first slot
of tracking, the top plate lags vcm through the switch by up to 0.18 V, and that
lag adds to the boost between gate and drain.

Fix: the top-plate switch is 3 um wide, so the top plate follows vcm more
closely. The same run then gives 1.130 V on the switch and a margin of +26.8 mV,
now set by the drivers' enable devices (drain to source, 1.153 V) and the
bootstrap (1.153 V).

Preamp gain held up by the tail's excess current
------------------------------------------------

The tail units copied a diode whose drain sat at its own gate voltage (0.11 V
at ff_hot), while their drains sat at the tail node (0.15 to 0.39 V). In weak
inversion that made the slow tail 4.66 to 6.27 uA for 5 uA and the fast tail
44.7 uA at ff_hot (comparator_char on commit 3ea8b13, schematic).

Cascodes alone, with the reference stacked in the same way, brought the slow
tail to 4.90 to 5.41 uA, but the fast gain then fell to 7.68 at ff_hot and 6.90
at ff, 1.08 V, 85 C, and the slow gain to 8.13 there. The gain had rested on
the excess current.

Cause: at the designed current the loads and the pair gave too little gain
with bcs resistors, and at the low supply the input pair had only 0.10 V from
tail to drain.

Fix: the pair is 20/0.24 (the gate area of 16/0.3), the cascodes are 48 um, the
fast loads 26.5k and the cascode bias resistor 70k. The lowest gain over the
three corners and five crossings is then 8.39 (fast mode at ff, 1.08 V, 85 C),
with the slow tail at 4.89 to 5.41 uA. A fast load of 28.5k with the former pair
gave 8.25, but it put the fast output common mode at 0.51 V at ss_cold and
slowed the latch there from 1.93 to 3.53 ns, against 2.49 ns with the chosen
sizes.

CI past its CPU budget, second round
------------------------------------

One more stress run (ss_cold at 85 C, about 7.5 minutes) takes the clean-clone
estimate from about 164 to about 171 run-minutes, above the 170 allowed. We cut
simulated work again without dropping any row's inputs, corners, samples or modes.

Every bench below was run with ``signoff sim signoff/alpsar.toml BENCH --corner C
-j 1`` before and after its change, on this design (schematics with the extracted
array), while other runs shared the machine. A change was kept only where every
figure stayed within a tenth of its margin to its limit and every code stayed the
same. Because the load changed between runs, the wall times are rough, so the time
points that ngspice reports ("No. of Data Rows") are given as well.

- The comparator's offset search takes 9 steps over the same 200 mV instead of 13,
  so it resolves 0.39 mV, and each step's transient is capped at 2 ns instead of the
  0.3 ns that ngspice takes from the stop time. The 9 steps alone took 180 s, and a
  1 ns cap 151 s, both with the offsets of the 2 ns cap. comparator_char shares the
  search at its own 13 steps and gave exactly the same figures with the cap (11.4 s
  before, 9.8 s after). A step still counts as undecided when q and qb are less than
  0.8 VDD apart 10 ns after the edge. The last of the nine steps lies within 0.39 mV
  of the offset, where the last of thirteen lay within 24 uV, so the count now looks
  at larger overdrives. It was 0 in every sample before and after.
- modes runs at trtol 7 from the start, with a 25 ns step cap as dc and transfer
  have. The converter gives the same eight codes as with the trtol 1 fast part
  (128, 471, 682 and 967 in both modes). The cap alone was run side by side with the
  5 ns cap at tt (497 s against 517 s, 23672 against 24823 points), and gave the
  same codes at ss_cold and ff_hot (22751 against 24998 points at ff_hot).
- The front end's sampling run in the model bench has a 1 ns step cap. It had been
  held to the 0.5 ns print step over its whole 3.35 us.

==========  =======  ====================  ====================  ==============================================
Bench       Corner   Before                After                 Figures after (before)
==========  =======  ====================  ====================  ==============================================
comparator  tt, 30   255 s, 78709 points   139 s, 35993 points   every offset within 0.18 mV, worst 5.66 mV
                                                                 (5.77), no step undecided
modes       tt       684 s, 28812 points   497 s, 23672 points   the same eight codes, mode difference 0
modes       ss_cold  518 s, 27672 points   454 s, 21972 points   the same eight codes, mode difference 0
modes       ff_hot                         497 s, 22751 points   the same eight codes, mode difference 0
model       tt       159 s, 9844 points    139 s, 6872 points    sndr 61.070 dB (61.064), sampling_thd
                                                                 -88.11 dB (-88.03)
model       ss_cold  178 s, 9647 points    150 s, 6827 points    sndr 61.324 dB (61.327), sampling_thd
                                                                 -84.41 dB (-85.18)
model       ff_hot   163 s, 9992 points    142 s, 6966 points    sndr 60.808 dB (60.809), sampling_thd
                                                                 -87.80 dB (-87.89)
==========  =======  ====================  ====================  ==============================================

At trtol 7 with the 5 ns cap, modes took 605 s (tt), 564 s and 402 s (ss_cold, with
six and then three runs on the machine) and 493 s (ff_hot). No run of the deck
before the change was made at ff_hot. The model's points are those of the sampling
run, which takes 85 % of the bench. Scaled to the estimate (the comparator and the model by their times, modes
by its time points), these cuts save about 4 run-minutes on the comparator, 7 on
modes and 2 on the model, about 13 in all. That falls short of the 15 to 20 that
were wanted. The clean-clone run on commit e44ed94, with both rounds and the extra
stress run, added up 143.2 run-minutes (README, CI run times).

Tried and not kept:

- A 2 ns step cap on the sampling run stopped with "timestep too small" on vreft at
  2.90 us (tt).
- A 1 ns step cap on the settling run saved about 20 % of the mismatch samples'
  time (tt, four samples and the typical run, 103 s against 84 s) with the same DNL,
  INL and missing codes, but moved the fitted MSB delay from -2.12 to -1.98 ns and
  its time constant from 1.745 to 1.716 ns. The fit follows the density of points
  in its window, and dc's model reads the same settling run, which was not run
  again, so the settling run keeps its step.
- In a mismatch sample the settling run takes about 10 s of about 25 s. The rest,
  not broken down here, holds ngspice's start, the array run (under 1 s) and the
  model's 655,360 conversions, so no further simulated work was found to cut.

Multiplexer bootstrap scaled down too far
-----------------------------------------

The multiplexer's bootstrap (bootstrap_mux) began as the input bootstrap with
every device scaled to one 6 um switch. Two of the scaled devices put a device
past VDD + 0.1 V in stress: Mbot at 2.4 um let the edge of en2 through Mgp lift
boot_bot, leaving 1.422 V across Mchg at ff_hot, and Mgp at 0.8 um let the kick of
enb1 through Mn2 put 1.188 V across Mn2 at ss_cold.

Cause: the edges of the enable chain couple into boot_bot, vg and en2 through the
gates that they drive, and a lighter node moves further. Scaling those gates
with the boost capacitor scaled the loads that hold the nodes still.

Fix: the boost capacitor, the charge and pass devices and the gate wire are
scaled (0.6 of the input bootstrap's), while the enable chain and every device
that it drives keep their widths: Mbot stays at 4 um, Mgp and Mgpc at 1.2 um, and
the cascodes at 1.5 um. stress with the multiplexer then met its margin at every
corner (schematic, extracted array).

Multiplexer switch over its resistance budget
---------------------------------------------

A 5 um switch gave 263 Ohm at ss_cold in the inmux bench (schematic), against the
plan's 250 Ohm over 0.15 to 0.95 V.

Cause: at 1.08 V and -40 C the slow transistor's threshold leaves the least gate
drive at the top of the range, where the bootstrap gives about 0.96 V above the
channel.

Fix: the switch is 6 um wide, which gave 226 Ohm (inmux, ss_cold, schematic).

Channel register cleared by the reset
-------------------------------------

The control's first channel register was reset with the other slot registers, and
the multiplexer enables decoded channel and trk_in per channel. A reading of the
reset path, not a bench, found that a reset taken while trk_in was still high
clears the channel in the same instant as the phase flops behind trk_in, so the
enable of channel 0 could pulse for the gates' delay while the selected channel's
switch was still opening.

Fix: the channel register has no reset of its own. It is loaded on the slot
clock edge that starts slot 0 with slow, before the first tracking after reset,
and a scan restarts at channel 0 there because started is still low. The reset
test starts the netlist from unknown nets and counts no unknown output from the
reset on, so the enables are known while the register waits for its first load.

Control run stopped on the slot clock edge
------------------------------------------

With the channel register the slot clock gate drives 68 flops, where it drove 64.
The supply-current benches' run of the synthesized control over a fast conversion
(reltol 3e-4, tt) then stopped with "timestep too small" on clk at 225.9 ns, a
nanosecond after a rising clock edge, in both current and current_slow. The same
run stopped in the same way at reltol 1e-4 (576 ns), at 1e-3 with and without
trapezoidal integration (126 to 451 ns), with a 1 ns print step (826 ns), with
vntol 10 uV and abstol 10 pA (226 ns), with cshunt 0.1 fF (176 ns) and with 20 fF on
clk (576 ns). The control of the previous design still finished on the same
machine (43.46 pC).

Cause: synthesis puts no buffer behind the clock gate, so the slot clock rises in
about a nanosecond through the gates of all its flops. A run with every node saved
showed the internal gates of the flops' clock inverters crossing mid-rail together
as the solver failed, and the trapezoidal run ringing on clk from point to point
after the edge. The routed control buffers this net (README, Layout), so the
stall belongs to the synthesized netlist that the supply benches simulate.

Fix: the run caps its step at 0.5 ns, the clock's own edge. At tt it finished in
647 s (3960 points) with 45.84 pC a conversion, against 45.28 pC at reltol 1e-4
with the same cap (787 s) and 45.99 pC with a 0.25 ns cap (725 s), runs made by
hand on the decks of ``signoff sim`` (the synthesized netlist of kit cells at
transistor level, tt). The cap does not make the run safe at 1e-3,
which still stopped at 126 ns.

CI over its run-minute budget with the multiplexer
--------------------------------------------------

The multiplexer puts 168 MOS devices (two inmux cells, each with four switches
and four bootstraps of 20 devices) into every converter deck. The demo at tt took 238.0 s against 182.8 s
for the design before it, run side by side under the same load with the same
number of time points (7116 against 7091), so each converter deck costs about 1.3
times as much. Timed by ``signoff sim`` with other runs on the machine, dc took
668 s at tt (465 to 488 s before), modes 887 s (580 to 653 s), the model 462 s at
tt and 472 s at ss_cold (204 to 229 s, its sampling run now 17 samples with four
channels) and stress 570 to 650 s a run (353 to 398 s). Added to the clean-clone
run on e44ed94 (143.2 run-minutes) that comes to about 195 to 210 run-minutes,
against 180 after the multiplexer and 200 in all.

Tried, one bench at one corner with ``signoff sim`` against the same bench at
its tolerance, both schematics with the extracted array:

- The sampling run of the model bench at reltol 3e-4 took 8721 time points
  against 10869 at tt, 9060 against 11090 at ff_hot, and 210 s against 303 s at
  ss_cold. sampling_thd_db moved by 0.64, 0.71 and 0.19 dB (tt, ss_cold, ff_hot),
  sampling_crosstalk_db by 0.79, 0.94 and 0.77 dB, and the SNDR by at most
  0.008 dB, all within a tenth of their margins. Kept. At 1e-3 the run stopped
  with "timestep too small" on vreft at tt (2.90 us) and ff_hot (525 ns), so it
  was not kept, though at ss_cold it gave 162 s with figures as close.
- stress at reltol 3e-4 took 344 s at ss_cold (13857 points) and 314 s at ss,
  1.08 V, 85 C (13406 points), but its margin at ss_cold came out 12.0 mV
  against 7.4 mV at 1e-4, a move of more than half its margin. Not kept; stress
  stays at 1e-4.
- KLU in place of the Sparse solver took the demo from 231 s to 217 s at tt,
  within what the load moves a run, and was not kept.
- The supply benches' control run now caps its step at 0.5 ns (note "Control run
  stopped on the slot clock edge"), which it needs to finish; it took 647 s. KLU
  stopped the same run at 376 ns and failed the operating point of modes.
- stress with a 1 ns step cap in place of the 0.5 ns print step took 15908,
  15182, 16423 and 16153 points (ss_cold, ss_cold at 85 C, ff_hot, tt) against
  17971, 17371, 18718 and 18363, and its margins moved by at most 0.5 mV (ss_cold,
  +7.9 mV against +7.4 mV). Kept.
- modes at 1e-3 with trtol 3 in place of 3e-4 (note "Converter decks stopped after
  the multiplexer went in"). Kept.

With these, the clean-clone run on commit 6ba8c25 ended SIGNOFF PASS for both
configurations and added up 199.1 run-minutes (196.3 alpsar, 2.9 cdac) in 29.3
minutes of wall time, with 188.0 CPU minutes: within the limit of 200, but 19.1
over the 180 budgeted after the multiplexer, so the figure stands in
signoff/pending (ci-run-minutes). modes (50.8), dc (31.2), stress (36.2 with its
crossing) and the two supply benches (30.2, each with the control's run over a
fast conversion) hold three quarters of it. The same runs were slower in this run
than side by side by hand (stress 540 to 567 s against 476 to 497 s with the 1 ns
cap), so the total moves by some run-minutes with the load: the last clean-clone
run, on commit 67947e5, which differs from 6ba8c25 in comments and notes only,
gave the same figures and added up 185.4 run-minutes (182.8 alpsar, 2.6 cdac) in
27.0 minutes, with 180.7 CPU minutes, still over 180.

Converter decks stopped after the multiplexer went in
-----------------------------------------------------

The first clean-clone run of ``.ci/run`` with the multiplexer (commit 037de41)
lost dc at ss_cold and modes at ff_hot: both stopped with "timestep too small",
cause unrecorded, dc at 3.60 us (4.5 ns after the comparator fired in slot 4 of
the fifth conversion) and modes at 9.35 us (as the latch fired in slot 14 of the
first slow conversion). dc at tt and ff_hot and modes at tt and ss_cold met their
rows in the same run, and every other bench passed.

Cause: not traced to one device. The failing decks (schematics with the extracted
array, control in d_cosim), run by hand with every node saved, showed:

- at ss_cold, the n-side input node, which floats once the multiplexer and the
  input switches open together, fell from 0.716 to 0.088 V within 4 ns of the
  release, and the n-side input bootstrap stayed half off: its gate stalled at
  0.34 V for 50 ns while its pass device still conducted against the clamp
  (boot_top at 0.67 V, pass_gate at -0.035 V). The run stopped while the rest of
  the circuit was quiet, 3 ns after the latch had settled;
- at ff_hot, the bootstraps turned off cleanly, the input nodes floated at 0.14
  and 0.15 V, and the run stopped while the latch resolved.

A 10 ns step cap in place of 25 ns stopped at the same instants.

Fix: dc runs at reltol 2e-4 with xtrtol 7, and modes at 1e-3 with xtrtol 3. On the failing
decks cut at 3.8 us (dc) and 9.5 us (modes), every tighter setting ran through:
for dc 2e-4 (8055 points, 279 s), 1e-4 (10275 points, 347 s), 3e-4 with trtol 1
(13669 points, 418 s), 3e-4 with trtol 3 (9209 points, 304 s) and 3e-4 with chgtol
1e-15 (14028 points, 399 s); for modes 5e-4 (11037 points, 334 s), 3e-4 (13047
points, 426 s) and trtol 3 (11302 points, 320 s), against 6563 and 8553 points to
the stop at the old settings. The whole dc deck at ss_cold at 1e-4 gave the eight
ideal codes, each from the channel that the scan gives it (565 s, 18303 points).
With ``signoff sim`` at all three corners (seven runs side by side), dc at 2e-4
gave the eight ideal codes from the expected channels at tt, ss_cold and ff_hot
(14821, 14325 and 15255 points, against 12909 and 13263 at 3e-4 at tt and ff_hot),
and the noiseless and noisy model agreed with every code. modes at 5e-4 met at tt
but stopped at ss_cold (17.44 us, cause unrecorded) and ff_hot (23.78 us, trouble
with node vreft). modes at 3e-4 (32003, 30454 and 33693 points, 999 to 1045 s with
six runs side by side) and at 1e-3 with trtol 1 (36951 to 41198 points, 1100 to
1190 s) both ran through at every corner, with 128, 471, 682 and 967 in both modes.
The clean-clone run with modes at 3e-4 (commit e6cbb85) ended SIGNOFF PASS for both
configurations, but added up 206.0 run-minutes, modes alone 65.2, in 29.6 minutes
of wall time. modes at 1e-3 with trtol 3 then ran through at every corner with the
same codes in 28373, 25851 and 29176 points (767 to 908 s with three runs side by
side), 12 to 15 % fewer than at 3e-4, and was kept.

Left open: the input bootstrap's half-off state at ss_cold appears to follow from
its source node floating as it turns off; no run has isolated it. The plan lets the multiplexer open with
the input switches or after them, never before; opening it when the drivers start
at slot 4 would hold the input node on the channel while the input bootstraps
turn off. That timing is not built; the half-off state misses no row, since the
codes, the stress margins and the sampling figures are met with the timing as
built.
