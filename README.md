# atrestboost

atrestboost is a rail-to-rail class-AB unity-gain buffer macro for IHP SG13G2. It idles at about
4 uA and raises its own bias for the length of a large input step, so a 100 pF tuning or bias
line of a duty-cycled radio synthesizer is back within 2 mV soon after each wake-up. A
complementary-input folded-cascode transconductor drives a Monticelli floating class-AB output
stage with Miller compensation. Two small sense pairs with their own unboosted tails feed a
rail-to-rail minimum-current selector (MCS), and a floating current summation (FCS) injects a
decaying current spike into the bias network while the input is out of balance. The technique
follows Far, "Class AB Amplifier With Noise Reduction, Speed Boost, Gain Enhancement, and Ultra
Low Power", sections on the minimum-current selector and the floating current summation.

```
                        speed    ibias
                          |        |
                   +------v--------v------+  nb pb ncas pcas
          +------->|   atrestboost_bias   |--------------------+
          |  boost |                      |  nab pab           |
          |        +----------------------+-------------+      |
          |              | nsense psense                |      |
          |              v                              v      v
   +------+-------+   +-------------+          +-------------------+
   |atrestboost_fcs|<--|atrestboost_ |          |  atrestboost_gm   |
   | attack, decay | f |    mcs      |   inp -->| pairs, folded     |
   +---------------+ l | sense pairs |   inn -->| cascode summing   |
                     a |  selectors  |          +---------+---------+
                     g +------^------+                 gp | gn
                     s        |                 +---------v---------+
                       sensep sensen            | atrestboost_output|--> out
                       (inp, inn in the macro)  | class-AB, Miller  |
                                                +-------------------+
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

RESULTS

## Use

    make            # leaf netlists from xschem, then the wake-up sequence at tt
    make test       # own tests, then signoff run on each configuration

`make test` ends with one line 'N passed, N failed'. It needs ngspice 45, xschem, Tcl 8.6 with
tcltest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command, which
judges every bench against signoff/atrestboost.limits.toml. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, which .ci/run prints.
