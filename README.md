# atrestboost

atrestboost is a rail-to-rail class-AB unity-gain buffer macro for IHP SG13G2. It idles at about
4.2 uA (13.8 uW at tt in the quiescent bench, schematic) and raises its own bias for the length of a large input step, so a 100 pF tuning or bias
line of a duty-cycled radio synthesizer is back within 2 mV soon after each wake-up. A
complementary-input folded-cascode transconductor drives a Monticelli floating class-AB output
stage with Miller compensation. Two small sense pairs with their own unboosted tails feed a
rail-to-rail minimum-current selector (MCS), and a floating current summation (FCS) injects a
decaying current spike into the bias network while the input is out of balance. The technique
follows Far, "Class AB Amplifier With Noise Reduction, Speed Boost, Gain Enhancement, and Ultra
Low Power", sections on the minimum-current selector and the floating current summation.

```
              ibias   speed
                |       |
          +-----v-------v-----+  nb pb ncas pcas      +--------------------+
          |                   |---------------------->|   atrestboost_gm   |<-- inp
   +----->| atrestboost_bias  |                       |   input pairs,     |<-- inn
   |      |                   |  nab pab              |   folded cascode   |
   |      +-------------------+--------------------+  +---------+----------+
   | boost        | nsense psense                  |         gp |  gn
   |              v                                |  +---------v----------+
+--+--------------+-+  flagp  +-----------------+  +-->| atrestboost_output |--> out
|  atrestboost_fcs  |<--------| atrestboost_mcs |     |  class-AB, Miller  |
| attack and decay  |  flagn  | sense pairs     |     +--------------------+
+-------------------+<--------| and selectors   |<-- sensep, sensen
                              +-----------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| inp | input | non-inverting input, rail to rail |
| inn | input | inverting input, tied to out in the follower |
| out | output | class-AB output, 10 to 200 pF |
| ibias | input | 250 nA into an NMOS diode, sourced from vdd |
| speed | input | low for the low-power range, high for the fast range, must be driven |

The five leaf cells are xschem schematics in xschem/ (atrestboost_mcs and atrestboost_fcs are
typed out by the Python scripts beside them). spice/atrestboost_core.spice holds the leaves with
estimated wire loads and brings the sense inputs out as pins; spice/atrestboost.spice ties them
to inp and inn.

## Results at tt

All figures come from the schematic (the leaf netlists with estimated wire loads), as printed
by `signoff run signoff/atrestboost.toml` with its benches in benches/. The worst corner column
covers tt, ss_cold, ss_hot, ff_cold and ff_hot where the row is run at every corner.

| Row (bench) | Limit | Low power, tt | Fast, tt | Worst corner |
|---|---|---|---|---|
| quiescent power, ibias included (quiescent) | at most 30 uW | 13.8 uW | | tt only |
| 1.0 V step settling to 2 mV, rise (settle) | at most 40 / 10 us | 8.4 us | 2.5 us | 10.4 / 3.1 us, ss_hot |
| 1.0 V step settling to 2 mV, fall (settle) | at most 40 / 10 us | 8.3 us | 2.4 us | 9.9 / 2.9 us, ss_hot |
| open-loop DC gain (gain) | at least 85 dB | 113 dB | 123 dB | 106 dB, ss_hot |
| phase margin, boost idle, 10 to 200 pF (stability) | at least 55 deg | 70.6 deg | 75.6 deg | 68.8 deg, ff_hot |
| phase margin, boost held, 10 to 200 pF (stability_boost) | at least 45 deg | 70.3 deg | 79.3 deg | 66.9 deg, ff_hot |
| output noise, 10 Hz to 1 MHz (noise) | at most 100 uVrms | 48.4 uVrms | 47.7 uVrms | 55.6 uVrms, ff_hot |
| offset sigma, 30 samples, 0.3 / 1.65 / 3.0 V (offset) | at most 3 mV | 1.86 / 1.04 / 1.54 mV | 1.89 / 1.02 / 1.49 mV | tt only |
| rest power of every offset sample (offset) | at most 30 uW | 17.0 uW | | tt only |
| wake-up sequence, worst settling (wakeup) | at most 40 / 10 us | 25.6 us | 6.8 us | 31.6 us ss_hot / 7.4 us ss_cold |
| staircase error (function) | at most 5 mV | 0.61 mV | 0.03 mV | 0.61 mV, tt |
| start-up to 2 mV (startup) | at most 100 us | 17.4 us | 10.5 us | 18.8 us, ss_hot |
| swing to ground / supply into 100 kOhm (swing, stretch) | at most 100 mV | 2.7 / 2.2 mV | | 3.4 / 2.9 mV, ss_hot |
| low-power quiescent power (quiescent, stretch) | at most 15 uW | 13.8 uW | | tt only |

The model rows (the real-number model's fast-range settling against the transistors) are not
built yet and stand in signoff/pending with the layout and the other parts that come later.

## Use

    make            # leaf netlists from xschem, then the wake-up sequence at tt
    make test       # own tests, then signoff run on each configuration

`make test` ends with one line 'N passed, N failed'. It needs ngspice 45, xschem, Tcl 8.6 with
tcltest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command, which
judges every bench against signoff/atrestboost.limits.toml. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, which .ci/run prints.
