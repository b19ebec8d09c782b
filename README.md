# atrestboost

atrestboost is a rail-to-rail class-AB unity-gain buffer macro for IHP SG13G2. At rest in the
low-power range it draws about 4.8 uA from 3.3 V, its 250 nA bias current included (15.9 uW in
the quiescent bench of the sign-off run below, extracted core), and it raises its own bias for
the length of a large input step, so a 100 pF tuning or bias line of a duty-cycled radio
synthesizer is back within 2 mV soon after each wake-up. A complementary-input folded-cascode
transconductor drives a Monticelli floating class-AB output stage with Miller compensation. Two
small sense pairs with their own unboosted tails feed a rail-to-rail minimum-current selector
(MCS), and a floating current summation (FCS) injects a decaying current spike into the bias
network while the input is out of balance. The technique follows Far, "Class AB Amplifier With
Noise Reduction, Speed Boost, Gain Enhancement, and Ultra Low Power", sections on the
minimum-current selector and the floating current summation. The datasheet, with its electrical
characteristics, curves, application notes and the model, is doc/datasheet.rst.

```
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
```

atrestboost_bias turns ibias into the bias lines of both ranges. It senses whether ibias is
present: until it is, the line unbiased holds the boost off and clamps both output gates and
both class-AB gate lines off, so the macro draws no crowbar current in either order of supply
and bias. A change of the speed pin moves the range lines along one slow ramp, charged at 25 nA and
discharged at 50 nA, which reaches three quarters of the supply 125 us after a change to the
fast range and falls to a quarter 66 us after the change back (scratch run of the toggle deck on
the extracted core at tt), so a speed change at rest leaves the output within 2 mV. Each sense branch of atrestboost_mcs carries a standing
bleed, and the PMOS pair's comparator nodes are clamped at two diode drops, so a sense pair that
starves near a rail still releases its flag soon after the loop settles.

## Results

Every figure below comes from one `signoff run signoff/atrestboost.toml`, the one that .ci/run
makes on a clean clone of this revision, on the extracted core (the drawn layout with its
wiring capacitance) at the locked corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The
worst-corner column gives the worst figure over the corners at which the row is run, and the
corner that gave it. Offset and rest power are drawn from 30 mismatch samples at tt. The model
rows come from the real-number model, with the parameters that model/compare.tcl takes from the
extracted core at each corner, and compare it with the transistors on the same step.

| Row (bench) | Limit | Low power, tt | Fast, tt | Worst corner |
|---|---|---|---|---|
| quiescent power, ibias included (quiescent) | at most 30 uW | 15.9 uW | | tt only |
| 1.0 V step settling to 2 mV, rise (settle) | at most 40 / 10 us | 7.89 us | 2.47 us | 9.74 us ss_hot / 3.14 us ss_cold |
| 1.0 V step settling to 2 mV, fall (settle) | at most 40 / 10 us | 7.62 us | 2.45 us | 9.34 / 2.93 us, ss_hot |
| open-loop DC gain (gain) | at least 85 dB | 116.9 dB | 122.4 dB | 108.8 / 119.9 dB, ss_hot |
| phase margin, boost idle, 10 to 200 pF (stability) | at least 55 deg | 71.4 deg | 76.1 deg | 67.2 deg ss_hot / 73.9 deg ff_hot |
| phase margin, boost held, 10 to 200 pF (stability_boost) | at least 45 deg | 71.4 deg | 80.1 deg | 68.0 / 74.5 deg, ff_hot |
| output noise, 10 Hz to 1 MHz (noise) | at most 100 uVrms | 48.6 uVrms | 47.6 uVrms | 55.7 / 54.9 uVrms, ff_hot |
| offset sigma, 0.3 / 1.65 / 3.0 V (offset) | at most 3 mV | 1.99 / 1.22 / 1.98 mV | 1.98 / 1.19 / 1.87 mV | tt only |
| wake-up sequence, worst settling (wakeup) | at most 40 / 10 us | 30.0 us | 6.76 us | tt only |
| staircase error, ten levels from 0.3 V to vdd - 0.3 V, no mismatch (function) | at most 5 mV | 0.139 mV | 0.270 mV | 0.176 mV ss_hot / 0.270 mV tt |
| start-up to 2 mV (startup) | at most 100 us | 20.5 us | 20.4 us | 23.6 / 23.4 us, ss_cold |
| fast settling, model against transistors, rise / fall (model) | at most 15 % | | 0.35 / 0.15 % | 13.7 % ss_cold / 3.87 % ff_hot |
| swing to ground / supply into 100 kOhm (swing, stretch) | at most 100 mV | 2.58 / 1.90 mV | | 3.30 / 2.51 mV, ss_hot |
| quiescent power (quiescent, stretch) | at most 15 uW | missed: 15.9 uW | | tt only |

`make mismatch` draws 300 samples at tt on the schematic, outside sign-off: the offset sigma
is at most 2.39 mV (0.3 V, fast range) and no sample rests above 21.12 uW in the low-power range
(doc/corners.rst).

The project's own rows hold the repairs of the design review and the margins of the plan.

| Own row (bench) | Limit | Low power, tt | Fast, tt | Worst corner |
|---|---|---|---|---|
| rest power of every sample at 0.3, 0.45, 1.65, 2.75 and 3.0 V (offset) | at most 30 uW | 20.6 uW | | tt only |
| wake-up sequence at every corner (wakeup) | at most 40 / 10 us | 30.0 us | 6.76 us | 39.4 us ss_hot / 7.43 us ss_cold |
| phase margin at 200 pF, boost idle (stability) | at least 62 deg | 71.4 deg | 76.1 deg | 67.2 deg ss_hot / 73.9 deg ff_hot |
| phase margin at 200 pF, boost held (stability_boost) | at least 52 deg | 71.4 deg | 80.1 deg | 68.0 / 74.5 deg, ff_hot |
| fold margin, boost held (stability_boost) | at least 100 mV | 247 mV | 273 mV | 209 / 114 mV, ff_hot |
| fold margin, boost idle (stability) | at least 100 mV | 131 mV | 194 mV | 103 / 166 mV, ss_cold |
| 1.0 V step with 100 kOhm to mid-supply, rise (settle) | at most 40 / 10 us | 8.08 us | 2.48 us | 10.0 us ss_hot / 3.16 us ss_cold |
| 1.0 V step with 100 kOhm to mid-supply, fall (settle) | at most 40 / 10 us | 7.98 us | 2.48 us | 10.0 / 2.98 us, ss_hot |
| speed change at rest, to fast / to low power (toggle) | at most 2 mV | 1.02 / 0.82 mV | | 1.48 / 1.36 mV, ss_hot |
| boost release after settling (release) | at most 160 / 30 us | 114.0 us | 17.1 us | 140.8 / 21.5 us, ff_hot |
| release at a rail over that at mid-supply (release) | at most 1.2 | 0.97 | 0.95 | 1.03 / 1.00, ff_cold |
| supply current without ibias (bias_order) | at most 1 uA | 0.014 uA | 0.014 uA | 0.017 / 0.018 uA, ff_hot |
| settling after a late ibias (bias_order) | at most 100 us | 22.1 us | 22.0 us | 23.4 us ss_cold / 23.3 us ss_hot |
| settling after a late supply (bias_order) | at most 100 us | 12.8 us | 12.5 us | 14.7 / 14.3 us, ss_hot |
| fast step held to the plan's budget, rise / fall (settle) | at most 5 us | | 2.47 / 2.45 us | 3.14 us ss_cold / 2.93 us ss_hot |
| the model's own fast step, rise / fall (model) | at most 5 us | | 2.46 / 2.46 us | 2.95 / 2.94 us, ss_hot |
| failed checks of the model's testbench, of 37 (model_testbench) | 0 | 0 | | one run |

The larger summing mirrors of the plan stand in signoff/pending, which three recorded attempts
showed out of reach with the present range switching (doc/failures.rst). At the supply and
passive crossings every row run there holds (`make crossings`, extracted, doc/corners.rst); the
model bench was not run at the crossings. The drawn core alone passes `signoff run
signoff/atrestboost_core.toml` (DRC with the kit's KLayout deck, LVS, extraction and its supply
current at rest at tt, ss_hot and ff_cold). Three planted faults are caught: the Miller nulling
resistor returned to vss fails the phase margin at 200 pF (pm_idle_target), the FCS output
written once instead of eight times fails the fast step's budget on the transistors and on the
model, and the input pair's two halves cross-wired in the layout fail LVS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| inp | input | non-inverting input, rail to rail |
| inn | input | inverting input, tied to out in the follower |
| out | output | class-AB output, 10 to 200 pF |
| ibias | input | 250 nA into an NMOS diode, sourced from vdd; the output stage is held off while it is absent |
| speed | input | low for the low-power range, high for the fast range, must be driven |

## Cells and layout

The five leaf cells are xschem schematics in xschem/, drawn with wires in signal-flow order, with
the reason for each size beside its device; xschem/atrestboost.sym is the macro's symbol.
spice/atrestboost_core.spice joins the leaves and brings the sense inputs out as pins;
spice/atrestboost.spice ties them to inp and inn.

The core is drawn in Magic by layout/atrestboost_core.tcl, which sources one script a leaf
(layout/atrestboost_bias.tcl and the others) and places them at explicit coordinates, with the
kit's device generators and no router. It measures 282 x 283.5 um (79947 um2, printed by
`signoff run signoff/atrestboost_core.toml` from the drawn layout). `make layout`
writes build/layout/atrestboost_core.gds and the schematic netlist that LVS compares with it;
layout/rules.drc is the project's own KLayout check of latch-up tie distance (LU.b) and
wide-metal spacing, and `make picture` draws doc/img/layout.png.

![drawn core](doc/img/layout.png)

## Model

model/atrestboost.sv is a real-number SystemVerilog model of the macro for the chip's
simulations in Icarus Verilog: dead zone, flag delay, boost attack and decay, a slew limit at the
boosted tail current over the Miller capacitance, a loop at gm over that capacitance and a
second pole at the output, both ranges with the range ramp, the bias-present hold and the
output's limits near the rails. Its ports are the symbol's, real where the pin is analog, with
vdd and vss under USE_POWER_PINS. model/compare.tcl, the sign-off bench model, takes every
parameter from simulations of the extracted core at the corner under test (model/parameters.sp,
model/extraction.tcl), then runs the transistor follower (model/follower.sp) and the model
(model/step.sv) on the same fast-range 1 V step. model/atrestboost_tb.sv is the model's own
self-checking testbench, which `make model` and the sign-off bench model_testbench run.

## Use

    make            # leaf netlists and the drawn core, then the wake-up sequence at tt
    make test       # own tests, then signoff run on each configuration
    make layout     # the core in Magic, build/layout/atrestboost_core.gds
    make rules      # the project's own KLayout check of the drawn core
    make deadzone   # sweeps outside sign-off, recorded in doc/corners.rst
    make handover
    make crossings
    make mismatch
    make model      # the model's own testbench in Icarus
    make plots      # the datasheet's curves and pictures, doc/img

`make test` ends with one line 'N passed, N failed'. It needs ngspice 45, xschem, Magic,
KLayout, Icarus Verilog with -g2012 (version 13 here), Tcl 8.6 with tcltest, the IHP SG13G2 kit
under PDK_ROOT (default /opt/pdk), and `signoff`, the project's sign-off command, which judges
every bench against signoff/atrestboost.limits.toml and the drawn core against
signoff/atrestboost_core.toml. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
`make plots` needs gnuplot with its cairo terminals and xvfb-run as well, which CI does not use.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which
.ci/run prints.

doc/design_review.rst keeps the review findings with the test or run that covers each,
doc/failures.rst the design failures with their causes and fixes, and doc/corners.rst the
sweeps, crossings and mismatch runs outside sign-off.
