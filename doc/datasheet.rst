alpsar datasheet
================

alpsar is a 10-bit differential successive-approximation ADC for the
digital-diagnostics monitor of an optical transceiver on IHP SG13G2. It converts
at 1.25 MS/s from a 20 MHz clock, or at 156.25 kS/s in its low-power mode, from
1.08 to 1.32 V and from -40 to 85 C. It digitizes slow signals such as laser bias,
received optical power and die temperature.

The search makes twelve decisions for ten bits. The binary capacitor array is
split virtually into three 4-bit stages with one-bit overlaps, and the coarse
thresholds are shifted by half a coarse LSB. A settling or decision error of up
to 32 LSB in the first four decisions, or 4 LSB in the next four, leaves the code
right. Switching is VCM-based with split capacitors, so every bottom plate goes
to VREFT or VREFB and none to a midlevel.

Every analog block is transistors on the kit's sg13_lv devices and cap_cmim. The
capacitor array is drawn and extracted, the other analog blocks are their
schematics with estimated wire loads, and the control is synthesizable
SystemVerilog that is placed and routed with the kit's OpenROAD flow.

Block diagram
-------------

::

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

The multiplexer passes the selected channel pair to the two input nodes, one
bootstrapped NMOS switch a pin. Each input is sampled on the bottom plates of its own array of 1024 units while
the top plates are held at VCM. The drivers then set both arrays to mid-scale, and
the preamp and the StrongARM latch compare the two top plates once a slot.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by the analog blocks and the control
   * - ch0p, ch0n to ch3p, ch3n
     - input
     - Four differential channels, 0.15 to 0.95 V each pin around a 0.55 V common mode, 1.6 Vpp
       differential full scale
   * - vreft, vrefb, vcm
     - input
     - 0.95, 0.15 and 0.55 V from outside
   * - ibias
     - input
     - 5 uA into the block
   * - clk
     - input
     - 20 MHz, 40 to 60 % duty
   * - rst_n
     - input
     - Asynchronous reset, active low, released on clk inside
   * - slow
     - input
     - 1 selects 156.25 kS/s, taken once a conversion at slot 0
   * - chan[1:0]
     - input
     - Channel of the next conversion, taken at slot 0 with slow, read while scan is low
   * - scan
     - input
     - 1 steps the channel by one every conversion (0, 1, 2, 3, 0 ...), taken at slot 0
   * - dout[9:0]
     - output
     - Offset binary, 0 at -FS and 1023 at +FS, one LSB of 1.5625 mV
   * - dout_chan[1:0]
     - output
     - Channel of the code on dout, loaded with it
   * - valid
     - output
     - One clock high when dout is loaded

Timing of a conversion
----------------------

A conversion takes 16 slots. A slot is one clock in fast mode and eight clocks in
slow mode, so a conversion takes 0.8 us or 6.4 us.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Slot
     - Event
   * - 0
     - Every half is driven to VREFT in the first half clock, then the drivers release and the
       input switches and the selected channel's multiplexer switch track from mid-slot. slow,
       chan and scan are taken at the edge that starts the slot.
   * - 1, 2
     - Tracking (125 ns in fast mode)
   * - 3
     - The top-plate switches open at the start of the slot, which is the sampling instant. The
       input switches open half a clock later.
   * - 4 to 15
     - Decisions 1 to 12. The array moves at the start of the slot, and the comparator fires in
       the low phase of the slot's last clock.
   * - next 0
     - The twelfth decision is registered, dout and dout_chan are loaded and valid is high for
       one clock.

The code of a sample therefore appears 13 slots after its sampling instant
(650 ns in fast mode, 5.2 us in slow mode). The mode register resets to fast, so
after reset the control holds the switches open for one fast slot and then starts
a conversion. The first valid comes at the end of the first whole conversion, and
a conversion that has started keeps its mode and its channel.

A channel set on chan therefore applies from the tracking phase that follows the
next slot 0, and its code leaves 13 slots after that conversion's sampling
instant, with the channel on dout_chan. With scan high the first conversion after
reset is on channel 0 and each later one on the next channel; a scan switched on
while converting steps on from the channel of the conversion before. The
unselected channels' switches hold their gates at vss.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 20 MHz
     -
   * - Clock duty
     - 40 %
     - 50 %
     - 60 %
   * - Input source impedance, each leg of each channel
     -
     -
     - 1 kOhm
   * - Reference and VCM source impedance
     -
     -
     - 200 Ohm
   * - Bias current into ibias
     -
     - 5 uA
     -

Every figure below was simulated with each channel through 1 kOhm in each leg, each
reference and VCM through 200 Ohm with no decoupling capacitor beside the
on-chip wire load, the clock through 50 Ohm with 0.5 ns edges and IBIAS from a
current source with 10 MOhm beside it.

A user must provide:

- A source of at most 1 kOhm in each leg of each channel. The selected channel's
  switch and the input switches track for 125 ns, and the sampling figures hold
  with 1 kOhm and the other channels at full scale. A channel's source sees the
  array only while it is selected and tracking.
- References that stay within 200 Ohm up to the clock's harmonics. The fast mode
  draws 9.4 uA from the references on average, about 7.6 pC a conversion. A
  reference buffer with a higher output impedance needs decoupling, and 56 nF on
  each reference keeps the droop of one conversion under 0.1 LSB (a calculation
  from that charge, not a simulation).

Electrical characteristics
--------------------------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and
ff_hot (ff, 1.32 V, 85 C, bcs passives). The figures come from the sign-off run
named in the README (Results), whose benches are `signoff run
signoff/alpsar.toml` and `signoff run signoff/cdac.toml`. The Source column says
whether a figure comes from the model, from the transistors with the extracted
array, or from the schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 32 13 11 11 11 22

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - SNDR, fast, 600.3 kHz full scale (model)
     - at least 55 dB
     - 61.26 dB
     - 61.51 dB
     - 60.99 dB
     - model, one fixed draw of unit mismatch
   * - ENOB, fast (model)
     -
     - 9.88
     - 9.93
     - 9.84
     - model
   * - SFDR, fast (model)
     -
     - 84.5 dB
     - 82.6 dB
     - 83.1 dB
     - model
   * - THD, fast (model)
     -
     - -81.4 dB
     - -80.3 dB
     - -82.1 dB
     - model
   * - SNDR, slow, 75.0 kHz full scale (model)
     -
     - 61.35 dB
     - 61.64 dB
     - 61.01 dB
     - model
   * - DNL, worst of 10 mismatch samples (mismatch)
     - at most 0.9 LSB
     - 0.220 LSB
     - 0.220 LSB
     - 0.224 LSB
     - model, kit mismatch of the extracted array
   * - INL, worst of 10 mismatch samples (mismatch)
     -
     - 0.198 LSB
     - 0.194 LSB
     - 0.202 LSB
     - model
   * - Missing codes (mismatch)
     - none
     - 0
     - 0
     - 0
     - model
   * - Static error after an endpoint fit, eight inputs (dc)
     - at most 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - transistors, extracted array
   * - Model against transistors, eight codes (dc)
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model and transistors
   * - Slow against fast codes, four inputs (modes)
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - transistors, extracted array
   * - Sampling distortion on channel 0 through the multiplexer, harmonics 2 to 5 (model bench's
       sampling run)
     - at most -62.6 dB
     - -87.0 dB
     - -85.0 dB
     - -86.2 dB
     - transistors, extracted array
   * - Comparator noise at its input, fast (model)
     -
     - 135 uV
     - 93 uV
     - 186 uV
     - schematic .noise, the latch's part an estimate
   * - kT/C noise at the input (model)
     -
     - 0.038 LSB
     - 0.032 LSB
     - 0.043 LSB
     - model, from the extracted array
   * - Top-plate parasitic over the array (model bench's array run)
     - at most 15 %
     - 5.41 %
     - 5.00 %
     - 5.89 %
     - extracted array
   * - Preamp gain, fast / slow (model bench)
     - at least 8
     - 10.81 / 11.14
     - 14.21 / 15.56
     - 8.88 / 9.04
     - schematic
   * - Preamp bandwidth, fast / slow (model bench)
     -
     - 104 / 13.9 MHz
     - 92 / 12.4 MHz
     - 119 / 15.7 MHz
     - schematic
   * - Array settling time constant, MSB / LSB half group (model bench)
     -
     - 2.46 / 2.18 ns
     - 2.82 / 2.36 ns
     - 2.07 / 2.01 ns
     - transistors, extracted array

The comparator offset without trim stayed within -6.45 to +5.66 mV in 30
mismatch samples at tt (comparator, schematic), against 15 mV. The static error
of the dc row is in LSB after the endpoint fit. Every dc code is the ideal one at
every corner, on the transistors and in the model, and the extracted array alone
stays within 0.012 LSB of its endpoint line (array bench).

The model takes its parameters at each corner from block simulations that the
same bench makes: the capacitances of the extracted arrays, the settling of an
MSB and an LSB half group through their drivers and the references, the preamp's
gain, bandwidth and noise from .noise (1 kHz to 10 GHz), the latch's noise as an
estimate for its integration phase, and the front end's sampled error from a
transistor run of 17 samples of a full-scale sine on channel 0 through the
multiplexer, with full-scale sines on the three unselected channels. ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure is an
estimate from .noise. The methods are in doc/blocks.rst.

Input multiplexer
-----------------

Each side holds four 6 um NMOS switches from the channel pins to its input node,
each with its own bootstrap (bootstrap_mux), the input bootstrap with its boost
capacitor (294 fF) and its charge and pass devices at 0.6 of their size for the
one switch. The selected channel's bootstrap follows trk_in, so its switch tracks
with the input switches, and the other three hold their gates at vss. The input
node between the multiplexer and the input switches floats from the end of
tracking to the next.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure (bench)
     - Limit
     - ss_cold
     - Source
   * - On-resistance, largest over 0.15 to 0.95 V (inmux)
     - at most 250 Ohm
     - 225.6 Ohm
     - schematic
   * - On-resistance, smallest over 0.15 to 0.95 V (inmux)
     -
     - 149.4 Ohm
     - schematic
   * - Spread of the on-resistance over the range (inmux)
     -
     - 51.0 %
     - schematic
   * - Least gate drive above the channel (inmux)
     -
     - 0.963 V
     - schematic
   * - Turn-on to 90 % of the gate drive / turn-off to 0 V (inmux)
     -
     - 1.67 / 2.82 ns
     - schematic
   * - Current into an unselected channel pin (inmux)
     -
     - 0.35 pA
     - schematic

The figures of this section come from the sign-off run named in the README
(Results). The inmux bench (ss_cold, where the switch has its least gate drive) drives
channel 0 through a staircase of nine levels from 0.15 to 0.95 V with a 2.3 pF
capacitor standing for the side's input switches and array, and reads the
resistance from a test current of either sign through 1 kOhm. The unselected
channels sit at 0.15, 0.95 and 0.55 V. The spread over the range is judged by the
sampling distortion with the multiplexer in the sampling run, not by a limit of
its own.

.. list-table::
   :header-rows: 1
   :widths: 32 13 11 11 11 22

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Crosstalk from the unselected channels, full scale (model bench's sampling run)
     - at most -70 dB
     - -98.2 dB
     - -100.3 dB
     - -96.9 dB
     - transistors, extracted array
   * - Margin of the worst multiplexer device to VDD + 0.1 V (stress)
     - at least 0
     - +28.2 mV
     - +7.9 mV
     - +19.4 mV
     - transistors, extracted array

The sampling run, whose distortion is in the table of electrical
characteristics, samples a full-scale 588 kHz sine on channel 0, 17 samples at
the control's edges, while the three unselected channels carry full-scale sines
on the DFT bins left over (1, 4 and 7). The crosstalk is the largest of those
bins against full scale; harmonics 6 to 8 of the selected sine fold onto the same
bins, so it holds them as well. stress converts in scan with full scale of
opposite sign on neighbouring channels, so every off switch has full scale across
it, at every corner and at ss, 1.08 V, 85 C.

Supply and reference currents
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Current at tt, 1.2 V, 27 C
     - Fast
     - Slow
     - Source
   * - Supply, analog blocks with the multiplexer, bias and control
     - 115.5 uA
     - 34.5 uA
     - transistors (current, current_slow)
   * - Limit
     - 250 uA
     - 40 uA (stretch)
     -
   * - References
     - 9.45 uA
     - not simulated
     - transistors (current)

The fast figure adds a run of the analog blocks with the control in d_cosim
(58.2 uA, the multiplexer's bootstraps included) to a run of the synthesized
control alone over one fast conversion (57.3 uA, 45.8 pC). The slow figure adds
the analog blocks over a whole slow conversion (21.7 uA) to the control's energy
per conversion and per idle clock (12.8 uA).

The slow mode switches the same charge once a conversion, so its reference
current should be near an eighth of the fast mode's, but no bench measures it.

Stability and start-up
----------------------

The specification's rows for stability and start-up do not apply. The preamp runs
open loop on resistive loads, so alpsar has no feedback amplifier, and the
preamp's tail is mirrored from the external IBIAS, so no block biases itself.

Layout
------

The capacitor array is drawn in Magic (layout/cdac.tcl) as 34 x 34 units at a
2.61 um pitch, with the 20 half groups placed point-symmetric about the centre
and a ring of dummies. A vss line in Metal5 keeps the edge units from coupling to
the dummy band, and Metal4 trim plates on single lanes give every half group of 8
units or more the same coupling to the top plate per unit. The control is placed and routed by the kit's OpenROAD
flow (flow/run.py).

.. image:: cdac_placement.png

.. image:: control_layout.png

Plots
-----

The plots are drawn by doc/datasheet_plots.py (`make plots`) from the sign-off
run of the README.

.. image:: spectrum.png

.. image:: dnl_inl.png

.. image:: dc_codes.png

Rows not met
------------

Every row of the specification is met at the three corners, and the project's
own rows at the crossings ss, 1.08 V, 85 C and ff, 1.08 V, 85 C are met in CI.
signoff/pending holds the parts not built yet (the drawn comparator, the
foreground calibration, and one bench for both supply rows, which the locked rows
do not allow yet) and two figures of the plan's own budgets still missed: the
settling of the drawn array's MSB at ss_cold (cdac-settling), and CI's 185.4
run-minutes against the 180 budgeted after the multiplexer (ci-run-minutes).
