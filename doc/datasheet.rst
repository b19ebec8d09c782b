atrestboost
===========

Rail-to-rail class-AB buffer with a self-boosting bias, IHP SG13G2, 3.3 V
--------------------------------------------------------------------------

atrestboost is a unity-gain buffer macro for the 3.3 V devices of IHP SG13G2. At rest in its
low-power range it draws 4.8 uA from the supply, the 250 nA bias current included. A large input
step raises its bias for as long as the loop is out of balance, so a 100 pF line such as the
tuning voltage or a bias line of a duty-cycled radio synthesizer is back within 2 mV in 2.5 us
(fast range) or 7.9 us (low-power range) after a 1 V step, and the supply current falls back to
within twice its rest about 17 or 114 us after settling at tt. The input and output swing from
rail to rail. A speed pin chooses between the two ranges.

A complementary-input folded-cascode transconductor drives a floating class-AB output stage
(Monticelli) with Miller compensation. Two small sense pairs with their own unboosted tails watch
the input for imbalance through a rail-to-rail minimum-current selector (MCS). When the imbalance
leaves a dead zone of about 23 to 42 mV, the selector raises a flag and a floating current
summation (FCS) drives a boost current into the bias network, which multiplies the tail currents
of the input stage and the reference currents of the output stage. When the flag drops the
boost decays over about 12 us (fast) or 58 us (low power). The rest current, settling and
release figures above come from the sign-off run at tt on the extracted core, the dead zone from
`make deadzone` and model/compare.tcl over the corners, and the decay from model/compare.tcl at
tt (`make plots`). The technique follows Far, "Class AB
Amplifier With Noise Reduction, Speed Boost, Gain Enhancement, and Ultra Low Power", sections on
the minimum-current selector and the floating current summation.

.. figure:: img/atrestboost_symbol.png
   :width: 220

   Symbol (xschem/atrestboost.sym).

::

                  ibias   speed
                    |       |
              +-----v-------v-----+  nb pb ncas pcas      +--------------------+
              | atrestboost_bias  |---------------------->|   atrestboost_gm   |<-- inp
       +----->| bias present,     |                       |   input pairs,     |<-- inn
       |      | range ramp        |  nab pab unbiased     |   folded cascode   |
       |      +-------------------+--------------------+  +---------+----------+
       | boost        | nsense psense                  |         gp |  gn
       |              v                                |  +---------v----------+
    +--+--------------+-+  flagp  +-----------------+  +-->| atrestboost_output |--> out
    |  atrestboost_fcs  |<--------| atrestboost_mcs |     | class-AB, Miller,  |
    | attack and decay  |  flagn  | sense pairs     |     | gate clamps        |
    +-------------------+<--------| and selectors   |<-- sensep, sensen
                                  +-----------------+

In the macro the sense inputs sensep and sensen of the core are tied to inp and inn
(spice/atrestboost.spice).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - substrate and ground; the core has one vss
   * - inp
     - input
     - non-inverting input, rail to rail
   * - inn
     - input
     - inverting input, tied to out for the follower
   * - out
     - output
     - class-AB output
   * - ibias
     - input
     - 250 nA into an NMOS diode, sourced from vdd; the output stage is held off while it is absent
   * - speed
     - input
     - low for the low-power range, high for the fast range; must be driven

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - bias current into ibias
     -
     - 250
     -
     - nA
   * - load capacitance, rows of this datasheet
     - 10
     - 100
     - 200
     - pF
   * - load capacitance, application note
     - 10
     -
     - 1000
     - pF
   * - input range
     - 0
     -
     - vdd
     - V
   * - output range into 100 kOhm to mid-supply
     - 0.0033
     -
     - vdd - 0.0025
     - V

Electrical characteristics
--------------------------

Unless a row says otherwise the macro is a unity-gain follower with 100 pF on out, driven through
1 kOhm with 10 ns edges, and a step is 1.0 V between 1.15 and 2.15 V, settled to 2 mV of the
output's own final value. Minimum and maximum are taken over the five corners of the sign-off run
(tt at 3.3 V and 27 C; ss at 3.0 V, -40 and 85 C; ff at 3.6 V, -40 and 85 C, with the kit's
resistor, capacitor and bipolar corners that the limits file gives each). The typical column is
tt. Every transistor figure comes from the extracted core (the drawn layout with its wiring
capacitance) in the sign-off run that .ci/run makes (`signoff run signoff/atrestboost.toml`),
except the model row, which compares the model with the transistors in the same run. LP is the
low-power range and F the fast range. A limit marked own is the project's, not the
specification's; the fast step is held both to the specification's 10 us and to the plan's
budget of 5 us.

.. list-table::
   :header-rows: 1
   :widths: 28 20 9 12 9 6 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - quiescent power, ibias included
     - LP, at rest, 1.65 V
     -
     - 15.9
     -
     - uW
     - at most 30
   * - rest power, each mismatch sample
     - LP, 0.3 to 3.0 V, 30 samples
     - 11.6
     -
     - 20.6
     - uW
     - at most 30
   * - settling of the 1 V step, rising
     - LP
     - 6.85
     - 7.89
     - 9.74
     - us
     - at most 40
   * - settling of the 1 V step, falling
     - LP
     - 6.44
     - 7.62
     - 9.34
     - us
     - at most 40
   * - settling of the 1 V step, rising
     - F
     - 1.97
     - 2.47
     - 3.14
     - us
     - at most 10 (5, own)
   * - settling of the 1 V step, falling
     - F
     - 1.99
     - 2.45
     - 2.93
     - us
     - at most 10 (5, own)
   * - settling with 100 kOhm to mid-supply beside the load
     - LP / F, rise and fall
     - 6.63 / 1.98
     - 8.08 / 2.48
     - 10.04 / 3.16
     - us
     - at most 40 / 10, own
   * - wake-up sequence, worst settling
     - LP / F
     - 19.8 / 6.10
     - 30.0 / 6.76
     - 39.4 / 7.44
     - us
     - at most 40 / 10
   * - open-loop DC gain at mid-supply
     - LP / F
     - 108.8 / 119.9
     - 116.9 / 122.4
     - 126.5 / 124.3
     - dB
     - at least 85
   * - phase margin, boost idle
     - LP / F, 10 to 200 pF
     - 67.2 / 73.9
     - 71.4 / 76.1 (200 pF)
     -
     - deg
     - at least 55
   * - phase margin, boost held at its peak
     - LP / F, 10 to 200 pF
     - 68.0 / 74.5
     - 71.4 / 80.1 (200 pF)
     -
     - deg
     - at least 45
   * - output noise, 10 Hz to 1 MHz
     - LP / F
     - 40.8 / 39.8
     - 48.6 / 47.6
     - 55.7 / 54.9
     - uVrms
     - at most 100
   * - input offset sigma, 30 samples
     - LP, 0.3 / 1.65 / 3.0 V
     -
     - 1.99 / 1.22 / 1.98
     -
     - mV
     - at most 3
   * - input offset sigma, 30 samples
     - F, 0.3 / 1.65 / 3.0 V
     -
     - 1.98 / 1.19 / 1.87
     -
     - mV
     - at most 3
   * - staircase error
     - LP / F, ten levels from 0.3 V to vdd - 0.3 V, error at the end of each, no mismatch
     - 0.024 / 0.027
     - 0.139 / 0.270
     - 0.176 / 0.270
     - mV
     - at most 5
   * - start-up to 2 mV
     - LP / F
     - 17.5 / 17.2
     - 20.5 / 20.4
     - 23.6 / 23.5
     - us
     - at most 100
   * - output swing to ground / to supply
     - 100 kOhm to mid-supply
     - 1.97 / 1.45
     - 2.58 / 1.90
     - 3.30 / 2.51
     - mV
     - at most 100, stretch
   * - output excursion on a speed change at rest
     - to F / to LP, mid-supply
     - 0.55 / 0.45
     - 1.02 / 0.82
     - 1.48 / 1.36
     - mV
     - at most 2, own
   * - boost release, supply back within twice its rest
     - LP / F, steps to and from each rail
     - 77.3 / 11.4
     - 114.0 / 17.1
     - 140.8 / 21.5
     - us
     - at most 160 / 30, own
   * - supply current without ibias
     - LP / F
     - 0.003 / 0.003
     - 0.014 / 0.014
     - 0.017 / 0.018
     - uA
     - at most 1, own
   * - settling after ibias arrives late
     - LP / F
     - 18.4 / 17.4
     - 22.1 / 22.0
     - 23.4 / 23.3
     - us
     - at most 100, own
   * - settling after the supply arrives late
     - LP / F
     - 10.5 / 10.4
     - 12.8 / 12.5
     - 14.7 / 14.3
     - us
     - at most 100, own
   * - least drain-source voltage of the summing mirrors
     - LP / F, boost idle
     - 103 / 166
     - 131 / 194
     -
     - mV
     - at least 100, own
   * - model against transistors, fast settling
     - F, rise / fall
     - 0.4 / 0.2
     - 0.4 / 0.2
     - 13.7 / 3.9
     - %
     - at most 15

Phase margin rows hold for every load of 10, 22, 47, 100 and 200 pF, and the minimum is the least
over loads and corners. Offset and rest power come from 30 fixed-seed mismatch samples at tt in
the sign-off run; `make mismatch` draws 300 samples on the schematic, where the offset sigma is at
most 2.39 mV (0.3 V, fast range) and no sample rests above 21.12 uW (doc/corners.rst). The
quiescent power misses the specification's stretch goal of 15 uW. The model row compares the
model's settling with that of the transistors at every corner (model/compare.tcl in the sign-off
run), and the model's own fast settling is at most 2.95 us over the corners (ss_hot).

Typical curves
--------------

`make plots` draws the curves below from runs of the committed benches at tt on the extracted
core, in build/plots (doc/plots.tcl). The offset histogram comes from 300 mismatch samples at
each of three input levels on the schematic, of which 296 to 299 ran at each level
(doc/corners.rst).

.. figure:: img/settle.png

   Settling of the rising 1 V step in both ranges, and the supply current that the boost draws
   (settle bench, tt, extracted).

.. figure:: img/model.png

   The model against the transistors on the same rising step (model/compare.tcl in `make plots`,
   tt; transistors extracted, model with the parameters taken from the extracted core).

.. figure:: img/margin.png

   Phase margin against load, boost idle and boost held (stability and stability_boost benches,
   tt, extracted).

.. figure:: img/loop.png

   Loop gain and phase at 100 pF, boost idle (stability bench, tt, extracted).

.. figure:: img/noise.png

   Output noise density of the follower (noise bench, tt, extracted).

.. figure:: img/offset.png

   Input offset of the mismatch samples in the fast range (offset bench, tt, schematic).

Application notes
-----------------

Bias and supply order
~~~~~~~~~~~~~~~~~~~~~

ibias may arrive before or after the supply. Until the bias is present, a sense taken from the
ibias mirror holds both output gates off and the boost off, so the macro draws under 20 nA and out
keeps its charge. These hold while ibias has not yet arrived. Removing ibias from a biased rest is
not a hold: out is kicked as the output stage is clamped off, and the supply current falls below
20 nA only as the ibias node discharges. Once both are present the output is within 2 mV of its
final value within 24 us (late ibias) or 15 us (late supply) at every corner (bias_order bench,
sign-off run, extracted). A bias that never arrives leaves out floating.

The speed pin
~~~~~~~~~~~~~

speed must be driven to a rail. A change moves the bias lines of the range along one slow ramp,
charged at 25 nA and discharged at 50 nA, which reaches three quarters of the supply 125 us after
a change to the fast range and falls to a quarter 66 us after the change back (scratch run of the
toggle bench on the extracted core at tt). A change at rest moves out by at most 1.48 mV over the
corners (toggle bench, sign-off run, extracted). The fast-range figures of this datasheet are measured from about 150 us after the
change, once the ramp is whole; a step during the ramp was not simulated.

Loads from 10 pF to 1 nF
~~~~~~~~~~~~~~~~~~~~~~~~

The rows of this datasheet hold from 10 to 200 pF. Larger loads bring the output pole down
towards the loop's crossover (`make plots`, stability, stability_boost and settle benches, tt,
extracted):

.. list-table::
   :header-rows: 1

   * - Load
     - Phase margin, boost idle, LP / F
     - Phase margin, boost held, LP / F
     - 1 V step settling, LP / F
   * - 200 pF
     - 71.4 / 76.1 deg
     - 71.4 / 80.1 deg
     -
   * - 470 pF
     - 56.6 / 62.7 deg
     - 55.3 / 63.4 deg
     -
   * - 1 nF
     - 42.0 / 47.8 deg
     - 40.5 / 47.4 deg
     - 13.6 / 3.8 us (rise), 13.3 / 3.7 us (fall)

At 1 nF the follower still settles to 2 mV in the times above, but its phase margin
lies below the 55 and 45 degrees that the rows ask for up to 200 pF, so a load of 1 nF calls for
a variant with a larger Miller capacitance or a larger output stage current. Up to about 470 pF
the boost-idle margin stays above 55 degrees at tt.

Near the rails
~~~~~~~~~~~~~~

Together the two input pairs cover the whole range. The NMOS pair turns off below 0.45 V and the
PMOS pair above 2.75 V at tt, and over the corners below 0.32 to 0.58 V and above 2.30 to 3.20 V
(`make handover`, schematic, doc/corners.rst). Into 100 kOhm to mid-supply out reaches within
3.3 mV of ground and 2.5 mV of the supply at every corner (swing bench, sign-off run, extracted).
Steps
of the input that stay inside the dead zone settle without the boost, and the slowest of them, a
step of 38 mV back to 0.3 V at ss_hot, takes 39.4 us in the low-power range (`make deadzone`,
doc/corners.rst). A sense pair that starves next to a rail still releases its flag, so after
settling at a rail the supply current is back within twice its rest in at most 1.04 times the
time that it takes at mid-supply (release bench, sign-off run, extracted).

The model
---------

model/atrestboost.sv is a real-number SystemVerilog model for the chip's simulations. Its ports
are those of the symbol, real where the pin is analog (inp, inn, out in volts, ibias in amperes)
and logic for speed. vdd and vss are ports under `ifdef USE_POWER_PINS`; without it the supply is
the parameter SUPPLY and vss is 0. It runs in Icarus Verilog with -g2012, on a fixed step of 1 ns.

Every step the model works through these equations, with x the boost state between 0 and 1 and
each per-range parameter taken between its two values along the range ramp:

- the flag rises once \|inp - inn\| has stayed above DEAD_ZONE for DELAY, and drops as soon as it
  falls inside;
- x rises towards 1 with ATTACK while the flag holds and decays towards 0 with DECAY once it drops;
- the slew current is TAIL (1 + (BOOST - 1) x) and the input gm is GM (1 + (BOOST_GM - 1) x);
- the input stage delivers i = TAIL' tanh(GM' (inp - inn) / TAIL'), with TAIL' and GM' the boosted
  values, into the Miller integrator of CAPACITANCE;
- out follows the integrator through the second pole GM_OUTPUT' / LOAD, with GM_OUTPUT' =
  GM_OUTPUT (1 + (BOOST_OUTPUT - 1) x), and stays SWING_LOW above vss and SWING_HIGH below vdd;
- with ibias below BIAS_PRESENT, the input stage delivers no current, x is 0 and out keeps its
  value.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Low power
     - Fast
     - Unit
     - Taken from
   * - CAPACITANCE
     - 8.46
     - 8.46
     - pF
     - the Miller units in the extracted netlist, by an AC run
   * - GM
     - 1.72
     - 10.7
     - uS
     - 63 percent time of a 10 mV step, less the output pole
   * - TAIL
     - 83.0
     - 627
     - nA
     - slew rate of a 1 V step with the sense pairs balanced, times CAPACITANCE
   * - BOOST
     - 16.2
     - 8.18
     -
     - slew rate with the sense pairs held apart by 1 V, over the one above
   * - BOOST_GM
     - 12.0
     - 5.13
     -
     - the small-step gm with the sense pairs held apart, over GM
   * - DEAD_ZONE
     - 25.0
     - 28.7
     - mV
     - sense imbalance at the first flag of a 2 mV/us ramp (five times slower in LP)
   * - DELAY
     - 1.40
     - 0.345
     - us
     - from a 1 V sense step to the first flag
   * - ATTACK
     - 0.247
     - 0.143
     - us
     - from the flag to 63 percent of the held rise of the supply current
   * - DECAY
     - 58.1
     - 11.8
     - us
     - from the release of the sense pairs to 1/e of the supply current's excess
   * - GM_OUTPUT
     - 0.110
     - 0.976
     - mS
     - a 1 uA load step over the move of the output gates
   * - BOOST_OUTPUT
     - 10.5
     - 3.37
     -
     - the same with the sense pairs held apart, over GM_OUTPUT

The defaults in the table are the extraction at tt (model/compare.tcl in `make plots`). At
another corner, take the parameters that the sign-off run prints for it (bench model, one line a
corner). LOAD (100 pF) sets the second pole. SWING_LOW and SWING_HIGH (2.6 and 1.9 mV) come from
the swing bench at tt, RAMP_UP and RAMP_DOWN (125 and 66 us) from the toggle run above, and
BIAS_PRESENT (125 nA) is half the nominal bias, not a figure of the circuit. The model does not
hold the offset, the noise, the supply current, the stretch of a short flag, the hand-over of
the input pairs or the kick at out when ibias is removed. Its largest error over the corners,
13.7 percent on the rising step at ss_cold, comes where the step ends at 2.15 V, 0.15 V below
that corner's PMOS hand-over.

In the sign-off run the model's fast settling lies within 0.35 percent (rise) and 0.15 percent
(fall) of the transistors' at tt, and within 13.7 and 3.9 percent at every corner. In the
low-power range at tt (`make plots`) it lies within 10.2 and 14.1 percent; no row judges that
range.

To use it in place of the macro, compile model/atrestboost.sv with the chip's netlist and tie inn
to out as in the follower. model/atrestboost_tb.sv is its self-checking testbench (`make model`):
steps of both signs in both ranges, a speed change at rest, ibias absent and then present, steps
into the rail limits, the slew rate at the boost's peak, and a check that no output is unknown or
not a number once the inputs are set.

Layout
------

The core is drawn in Magic by layout/atrestboost_core.tcl with the kit's device generators, and
measures 282 x 283.5 um (79947 um2, from the drawn layout in the sign-off run of
signoff/atrestboost_core.toml). MCS, FCS and bias are stacked in the left column, the gm cell sits
in the middle and the output stage with its Miller capacitors on the right, so that gp and gn
are short. The input pairs are common-centroid in two rows with dummies at both ends, each pair
in its own guard ring, and the mirror rows carry dummies at their ends. The supplies run as a
ring on Metal1 and Metal2, and every port is labelled on metal in the top cell. In the sign-off
run of signoff/atrestboost_core.toml the core passes the kit's KLayout DRC deck and LVS with
netgen, and `make rules`, the project's own check of LU.b and wide-metal spacing
(layout/rules.drc), finds no marker on it.

.. figure:: img/layout.png

   The drawn core (make picture).

Schematics
----------

The five leaves are xschem schematics in xschem/, drawn in signal-flow order with the reason for
each size beside its device. spice/atrestboost_core.spice joins them.

.. figure:: img/atrestboost_bias.png

   atrestboost_bias: bias lines of both ranges, bias-present sense, range ramp.

.. figure:: img/atrestboost_gm.png

   atrestboost_gm: complementary input pairs and the folded cascode.

.. figure:: img/atrestboost_output.png

   atrestboost_output: class-AB output stage, Miller capacitors and gate clamps.

.. figure:: img/atrestboost_mcs.png

   atrestboost_mcs: sense pairs and the minimum-current selectors.

.. figure:: img/atrestboost_fcs.png

   atrestboost_fcs: attack, hold and decay of the boost current.
