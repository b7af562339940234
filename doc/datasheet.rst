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

Each input is sampled on the bottom plates of its own array of 1024 units while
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
   * - vinp, vinn
     - input
     - 0.15 to 0.95 V each around a 0.55 V common mode, 1.6 Vpp differential full scale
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
   * - dout[9:0]
     - output
     - Offset binary, 0 at -FS and 1023 at +FS, one LSB of 1.5625 mV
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
       input switches track from mid-slot. The slow pin is taken here.
   * - 1, 2
     - Tracking (125 ns in fast mode)
   * - 3
     - The top-plate switches open at the start of the slot, which is the sampling instant. The
       input switches open half a clock later.
   * - 4 to 15
     - Decisions 1 to 12. The array moves at the start of the slot, and the comparator fires in
       the low phase of the slot's last clock.
   * - next 0
     - The twelfth decision is registered, dout is loaded and valid is high for one clock.

The code of a sample therefore appears 13 slots after its sampling instant
(650 ns in fast mode, 5.2 us in slow mode). The mode register resets to fast, so
after reset the control holds the switches open for one fast slot and then starts
a conversion. The first valid comes at the end of the first whole conversion, and
a conversion that has started keeps its mode.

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
   * - Input source impedance, each leg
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

Every figure below was simulated with the input through 1 kOhm in each leg, each
reference and VCM through 200 Ohm with no decoupling capacitor beside the
on-chip wire load, the clock through 50 Ohm with 0.5 ns edges and IBIAS from a
current source with 10 MOhm beside it.

A user must provide:

- An input source of at most 1 kOhm in each leg. The input switches track for
  125 ns, and the sampling figures hold with 1 kOhm.
- References that stay within 200 Ohm up to the clock's harmonics. The fast mode
  draws 9.4 uA from the references on average, about 7.5 pC a conversion. A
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
     - 59.93 dB
     - 60.26 dB
     - 59.43 dB
     - model, one fixed draw of unit mismatch
   * - ENOB, fast (model)
     -
     - 9.66
     - 9.72
     - 9.58
     - model
   * - SFDR, fast (model)
     -
     - 73.9 dB
     - 74.6 dB
     - 73.8 dB
     - model
   * - THD, fast (model)
     -
     - -70.3 dB
     - -70.6 dB
     - -70.2 dB
     - model
   * - SNDR, slow, 75.0 kHz full scale (model)
     -
     - 60.12 dB
     - 60.48 dB
     - 59.81 dB
     - model
   * - DNL, worst of 10 mismatch samples (mismatch)
     - at most 0.9 LSB
     - 0.578 LSB
     - 0.541 LSB
     - 0.625 LSB
     - model, kit mismatch of the extracted array
   * - INL, worst of 10 mismatch samples (mismatch)
     -
     - 0.676 LSB
     - 0.647 LSB
     - 0.717 LSB
     - model
   * - Missing codes (mismatch)
     - none
     - 0
     - 0
     - 0
     - model
   * - Static error after an endpoint fit, eight inputs (dc)
     - at most 2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - transistors, extracted array
   * - Model against transistors, eight codes (dc)
     - at most 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and transistors
   * - Slow against fast codes, four inputs (modes)
     - at most 1 LSB
     - 0 LSB
     - 1 LSB
     - 0 LSB
     - transistors, extracted array
   * - Sampling distortion, harmonics 2 to 5 (model bench's sampling run)
     - at most -62.6 dB
     - -71.1 dB
     - -71.5 dB
     - -70.4 dB
     - transistors, extracted array
   * - Comparator noise at its input, fast (model)
     -
     - 158 uV
     - 118 uV
     - 206 uV
     - schematic .noise, the latch's part an estimate
   * - kT/C noise at the input (model)
     -
     - 0.037 LSB
     - 0.031 LSB
     - 0.042 LSB
     - model, from the extracted array
   * - Top-plate parasitic over the array (model bench's array run)
     - at most 15 %
     - 2.39 %
     - 2.21 %
     - 2.59 %
     - extracted array
   * - Preamp gain, fast / slow (model bench)
     - at least 8
     - 9.93 / 11.77
     - 11.84 / 14.56
     - 8.62 / 10.23
     - schematic
   * - Preamp bandwidth, fast / slow (model bench)
     -
     - 150 / 18 MHz
     - 134 / 16 MHz
     - 170 / 20 MHz
     - schematic
   * - Array settling time constant, MSB / LSB half group (model bench)
     -
     - 2.28 / 2.16 ns
     - 2.51 / 2.33 ns
     - 2.02 / 1.99 ns
     - transistors, extracted array

The comparator offset without trim stayed within -4.43 to +5.77 mV in 30
mismatch samples at tt (comparator, schematic), against 15 mV. The static error
of the dc row is in LSB after the endpoint fit. Its one-LSB errors and the model's
one-LSB difference both come from the input at 484.5 LSB, which the transistors
convert to 995 and the model to the ideal 996.

The model takes its parameters at each corner from block simulations that the
same bench makes: the capacitances of the extracted arrays, the settling of an
MSB and an LSB half group through their drivers and the references, the preamp's
gain, bandwidth and noise from .noise (1 kHz to 10 GHz), the latch's noise as an
estimate for its integration phase, and the front end's sampled error from a
transistor run of 11 samples of a full-scale sine. ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure is an
estimate from .noise. The methods are in doc/blocks.rst.

Supply and reference currents
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Current at tt, 1.2 V, 27 C
     - Fast
     - Slow
     - Source
   * - Supply, analog blocks, bias and control
     - 112.8 uA
     - 36.0 uA
     - transistors (current, current_slow)
   * - Limit
     - 250 uA
     - 40 uA (stretch)
     -
   * - References
     - 9.39 uA
     - not simulated
     - transistors (current)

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
and a ring of dummies. The control is placed and routed by the kit's OpenROAD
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

Every row of the specification is met at the three corners. These items stay
open in signoff/pending, each with its figure:

- The drawn array's uneven bottom-to-top coupling leaves the array bench 0.47 to
  0.55 LSB off the endpoint line against the plan's 0.3 LSB for coupling. It is
  also the largest term of the model's distortion.
- At the crossing ff, 1.08 V, 85 C with bcs passives the preamp's fast gain is
  7.98 against the plan's 8, and dc stopped in the solver there.
- At the crossing ss, 1.08 V, 85 C with wcs passives one switch device sees
  6.7 mV more than the corner's VDD + 0.1 V.
- The preamp's slow tail carries 4.66 to 6.27 uA for a 5 uA copy.
- At ss_cold the first move after the drivers take the array slews for about
  8 ns before it settles with a time constant near 3 ns, the plan's figure. The
  redundant first decisions absorb what is left.
- The routed control holds 487 kit cells against the plan's 400.
