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
over a fast conversion.

Preamp gain in slow mode at ff_hot
----------------------------------

comparator_char gave a preamp gain of 5.26 in slow mode at ff_hot, against the
plan's 8, while fast mode gave 8.94 and both modes stayed above 10 at tt and
ss_cold. The slow tail read 9.59 uA instead of 5 uA, and the output common mode
fell to 0.459 V.

Cause: at ff_hot the tail unit carries 5 uA with only 108 mV from gate to source,
so the seven fast tail units, parked with their gates at ground in slow mode, are
barely a decade below conduction and leak 0.49 uA each (3.4 uA in all). The tail
unit itself gives 6.16 uA, because its drain sits at 0.36 V against the 0.11 V of
the diode. The loads then drop 0.86 V and the pair loses its headroom.

At the crossings the same leakage does more harm. At ff, 1.08 V and 85 C the
slow-mode gain is 0.08 and the fast-mode gain 7.87, and at ff, 1.32 V and 85 C with
wcs passives it is 0.19 and 7.93 (comparator_char, crossings/alpsar.toml). The
larger wcs loads and the lower supply leave the pair no headroom at all in slow
mode.

Fix: none in the design yet. The preamp_gain row stands in the pending list with
the ff_hot value, and the crossings are listed there too. A switch in series with
the parked units' drains, or a source that is lifted above ground in slow mode,
would cut the leakage.

Switch stress at 1.08 V
-----------------------

stress at the three crossings with a 1.08 V supply gave margins of -0.112 V (ff,
85 C), -0.189 V (ss, 85 C) and -0.248 V (ss, -40 C, bcs passives) against a limit of
1.18 V. The worst device is a bootstrap device each time (1.29, 1.37 and 1.43 V),
and at ss, -40 C with bcs passives a driver device also reaches 1.20 V. The two
crossings at 1.32 V keep +6 and +12 mV.

Cause: not traced device by device here. The bootstrap figures follow the
turn-off stress already known at ss_cold (1.44 V on the cascode, whose source
cannot rise above VDD less a threshold), which a 1.08 V supply brings at any
temperature. The driver reading is new.

Fix: none in the design yet. The crossings stand in the pending list until
stress holds there.
