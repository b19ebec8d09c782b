Design failures
===============

Each failure met while the circuit was designed, with its cause and its fix. Every figure here
comes from the schematic, unless its note says that it comes from the extracted core: scratch
ngspice runs of the cells that each note names, or the project's benches through `signoff sim`
at one corner or a whole `signoff run`, as stated.

Left summing cascode in triode, fast range boosted
--------------------------------------------------

In the first operating-point run of the gm, output and bias cells with the boost forced to its
fast-range peak, the left PMOS summing cascode had only 12 mV across it, and the right one
137 mV. The cascode bias diodes were 1 um wide and 6 um long, so at 3.2 uA they sat deep in
strong inversion and pulled pcas 1.9 V below vdd, while the summing mirror's gate, which the left
cascode must stay below, was only 0.74 V below vdd. The cascodes were widened to 40 um (PMOS)
and 16 um (NMOS), and the bias diodes were shortened to 2 um (pcas) and 3 um (ncas). The
tightest margin is then 105 mV on the NMOS fold drains at low-power idle and 288 mV on the left
PMOS cascode with the fast range boosted.

Output current scaling only 8 times in the fast range
-----------------------------------------------------

With class-AB control referred to nb and pb alone, the fast idle output current was 8.5 times
the low-power one instead of 12 to 16 times, and the fast phase margin at 200 pF was 59.5
degrees at tt (scratch operating-point and AC runs of the bias, gm and output cells). The output cell now takes its own reference lines nab and pab, with a switched
segment of 3/8 of a unit in the fast range, which gives 14.4 times.

Output step while the boost decays
----------------------------------

The first `signoff sim` of the wake-up bench at tt missed the fast-range row: a step from mid-supply down to 0.3 V
settled in 16 us against 10 us. The output had settled after 4 us, but when the flags released
and the boost decayed, it moved 3 mV away and crept back. The output gates swing with the output
current, and with a 50 um output PMOS the gate gp moved 0.26 V while gn moved 0.22 V as the
current fell. The Miller capacitors turned that difference into a current that the input stage
had to supply, which is an input error of about 3 mV with one pair on. Doubling the output PMOS
to 100 um (and its class-AB replica to 8 um) makes the two gate swings equal, and the error
during a 2 us decay fell to 0.4 mV at 0.3 V and 0.1 mV at mid-supply in a scratch run of the
bias, gm and output cells with an ideal decaying boost current. In the next `signoff sim` of the
wake-up bench at tt the fast-range sequence settled in 4.9 us, and the phase margin at 200 pF
rose by 1 to 5 degrees (scratch AC runs). With the later 4.2 pF Miller capacitors it is 6.8 us.

Operating point that ngspice could not find
-------------------------------------------

With the MCS and FCS in place, ngspice's gmin and source stepping failed on the whole macro, and
the fallback transient operating point left the follower at a rail with 9 mA drawn, which made the
AC benches report 50 dB of gain. The AC and noise benches now run with rshunt=1e12 (1 TOhm from
each node to ground), with which source stepping converges to the true operating point. The
shunt carries at most 3.6 pA, under 1 percent of the smallest bias current in the macro (the FCS
leak). The transient benches run without it (see below).

Right-half-plane pole from impact ionisation
--------------------------------------------

Once the operating point converged, the stability bench refused every low-power run because the
loop gain started near -180 degrees: 123 dB with a phase of -178 degrees at 1 mHz, turning to -90
degrees above 0.1 Hz. The open loop had a right-half-plane pole near 0.05 Hz, and an open-loop DC
sweep of inn was bistable, with no stable point between the rails. The closed loop was stable by
the Nyquist criterion, which is why the transient benches settled. The cause was impact
ionisation in the class-AB NMOS Mabn, which held all of gp - gn (2.16 V at tt). Its substrate
current (4.6 pA) rises as gn falls, a conductance of about -160 pS on the common mode of gp and
gn, while the cascoded summing branches held only +50 pS there. Returning that substrate current
to gp in a scratch run removed the pole, which confirmed the cause.

The first fix shortened the NMOS summing cascodes from 2 um to 0.5 um, which raises the
conductance at gn to 307 pS. That was enough at tt but not at ff_cold and ff_hot, where the
higher supply and the fast process raise the substrate current, and the whole run still found
the pole there. Mabn now has a cascode, Mabcascode, whose gate sits one diode above the class-AB
gate line (Mrefn3 in the reference stack), so Mabn holds about 0.5 V and the cascode the rest.
In scratch AC runs of the bias, gm and output cells the phase at 1 mHz is within 6 degrees of 0
at tt, ss and ff, hot and cold, in both ranges. The short summing cascodes were kept, because
with 2 um cascodes ff_hot in low power still showed the pole. This departs from the plan's note of
cascodes 2 um long or more, which was given for gain.

Time step too small at ibias
----------------------------

In each whole run one or more transient runs stopped with a time step too small at the ibias
node, at a different corner and bench each time (function at ss_cold, ss_hot and ff_cold, some
offset samples, the low-power wake-up sequence at ff_cold and ss_hot), with or without the node
shunt. The failing runs were deterministic but fragile: saving every node or moving the maximum
step made a failing run pass. Neither 1 pF on ibias (the bench source's pin capacitance, which
the benches keep) nor a tighter abstol with cshunt cleared all of them. With reltol tightened
from 1e-4 to 1e-5 all eleven failing runs of one pass completed, so every bench now runs at
reltol=1e-5. The next whole run still lost 4 of 180 offset samples in the fast range at 0.3 V,
20 us into the power-up, with the offset bench's maximum step of 1 us, and the run after it lost
2 with 0.5 us. With 0.2 us the offset bench completed all 180 samples in the last two whole
runs.

The transient benches used to start from ngspice's transient operating point, which on the
whole macro could leave a flag half on and the boost running (370 uA drawn at rest). They now
ramp the supply, the bias current and the speed level up from zero over 10 us, as the startup
bench does, and rest 50 to 300 us before their first measurement.

Pole ratio under the plan's rule
--------------------------------

With 3 pF Miller capacitors the phase margins met their rows, but a scratch operating-point run
of the bias, gm and output cells at tt with 200 pF gave a pole ratio X = (gm_out/gm_in)(Cc/CL) of 2.19
idle and 1.82 boosted in low power, and 2.83 and 2.08 in the fast range, against the plan's 3 and
2.2. The input pairs run deeper in weak inversion than the plan assumed (1.45 uS for both pairs
against 1.2 uS), and the output pair gives 106 uS at 2.1 uA against 135 uS. The Miller
capacitors were raised to 4.2 pF each (53 x 53 um), which gives X = 3.06 and 2.55 in low power
and 3.96 and 2.91 in the fast range. The summing-mirror poles stay 5.8 to 19 times above the
unity-gain frequency in every state, and the idle unity-gain frequency in low power falls from
38 kHz to 28 kHz.

Partial peak on a short flag
----------------------------

The first FCS closed its attack switches only while a flag was on, so a flag shorter than the
attack left a fraction of the peak: 0.2 percent of it after a 50 ns flag in low power and 2
percent in the fast range (FCS scratch bench, tt). Either flag now pulls a stretch node to
ground within a few nanoseconds, and a PMOS copy of the sense current refills it through about
30 fF, so the one remaining switch stays closed for 1.2 us at 50 nA and 0.2 us at 400 nA. A 50 ns
flag now reaches 98 percent (low power) and 96 percent (fast) of the full peak. Because the
switch now opens slowly, the boost falls to 1/e after 12.5 to 13.2 us in low power instead of
6.2 to 6.7 us, while the time constant of the decay itself is unchanged.

Clamps fighting through the class-AB PMOS without ibias
-------------------------------------------------------

The first bias-present sense clamped gp to vdd and gn to vss while ibias was absent, and the
supply still drew 2.0 uA at tt (scratch transient of the whole macro, 90 us after the supply with
no ibias). The floating class-AB PMOS Mabp, whose gate line floats about two diodes below vdd
without bias, conducted from the clamped gp to the clamped gn. Two more clamps hold the class-AB
gates ab_gate_p at vdd and ab_gate_n at vss, and the supply current without ibias fell to
1.7 nA in the same run.

Flag held by a starved sense pair
---------------------------------

A standing bleed of 1/32 of the sense current in each branch did not release the boost near a
rail: the release bench at tt still gave 53 us (to 0.3 V) and 56 us (to 3.0 V) from settling to
the supply back within twice its rest, against 37 us for the steps back to mid-supply. The
comparator node of the starved pair recovered through a net current of about 2 nA. A bleed of a
quarter of the tail (0.75/4 um) recovers it through about 11 nA, and the rail steps then
released in 34 and 40 us against 36 us at mid-supply (scratch runs of the release deck at tt).
The bleed widened the dead zone, so the comparator sources went from 1.6 to 1.4 times the loads,
which keeps it at 17.2 mV (NMOS pair) and 19.4 mV (PMOS pair) at tt (scratch ramp of the sense
inputs with the whole macro).

Flag held by mismatch of the bleeds, and a PMOS bleed of half its share
-----------------------------------------------------------------------

The first whole run on the extracted core failed three of the rows above. Two of the 30 offset
samples at 0.3 V rested at 179.7 and 64.7 uW against 30 uW (rest_power_lp, tt, low power), with
flagn on for good. With the NMOS sense pair starved there, its branches carry only the two
bleeds, and the selector flags when one exceeds 1.4 times the other plus the hold-off. In sample
1 the two branch loads sat 13 mV apart (2.701 and 2.688 V), which is about 1.45 times in current,
from the threshold mismatch of two bleeds of only 3 um2 each. The same run gave a release after
settling near vdd - 0.3 V of up to 1.49 times that at mid-supply (release_rail, ff_cold, fast)
and 34.4 us (release_fast, ff_hot), because the PMOS bleeds had the NMOS bleeds' size: 0.75 um
against a 6 um tail is 1/8 of it, not a quarter. The schematic had passed all three rows, since
its samples draw other devices and it lacks the wiring capacitance of the comparator nodes.

Doubling the PMOS bleeds alone fixed the high-rail steps but left 1.23 at ff_cold in low power
on the low-rail step. Both bleeds are now 3/8 of their tail and four times the area at that
share, 2.25/8 um (NMOS) and 4.5/8 um (PMOS), drawn above and below the tails. In scratch runs of
the extracted netlists of the whole run with those sizes, samples 1 and 14 rested at 14.3 and
17.5 uW. With the new core drawn, `signoff sim` of the release and offset benches gave
release_rail at most 1.175 (ff_cold, fast), release_fast at most 26.95 us (ff_hot) and every one
of 30 samples at 0.3 V and 3.0 V at most 18.3 uW. The larger PMOS bleed raises that selector's
static threshold at mid-supply from 20.9 to 25.9 mV at tt (scratch ramp of the sense inputs on
the extracted netlists), and `make deadzone` measured the edge again (doc/corners.rst).

Output drift under a DC load while the boost decays
---------------------------------------------------

With 100 kOhm to mid-supply beside the 100 pF, the low-power fall settled in 64 us at tt
(settle deck with rload). At 1.15 V the output NMOS carries the 5 uA load on top of the PMOS
current, so as the boost decays its current falls about 8 times while the PMOS current falls
about 31 times, and the two gates move by different amounts. Their common motion, about 26 mV,
charges both Miller capacitors through the input stage, whose gm falls with the boost, and the
output drifted 2.75 mV before the idle loop brought it back. The first load runs also reported
8 us, because the 100 us window ended on the drift and the output's own final value was taken
there; the load case now has a 400 us window. The decay leak of the FCS became four devices in
series, which slows the decay four times: the drift fell to 0.69 mV and the fall to 8.5 us in
the same deck. The boost after power-up and after each step now lingers longer, so the
low-power settle, release, toggle and wake-up benches rest 400 us before their first step, and
the wake-up sequence dwells 160 us on each step.

Operating point of the AC benches lost with a larger PMOS fold mirror
---------------------------------------------------------------------

With the PMOS summing mirror enlarged four times (80/5 um) for offset, gmin and source stepping
and the transient operating point all failed on the stability bench at tt, with nan on the
mirror's gate. The benches opened the loop at DC through a 1 kOhm by 1 kF filter, which the
transient operating point could not charge, so when it did converge it left the follower at a
rail (out 3.30 V for inp 1.65 V, both flags on); the new operating-point check refused those
points. The AC benches now close the loop through the AC injection source itself, placed between
out and inn, which every operating-point method sees as a follower. The PMOS mirror went back to
40/2.5 um.

Speed change at rest moved by the larger NMOS fold mirror
---------------------------------------------------------

With the NMOS summing mirror four times larger (48/10 um), a speed change at rest moved the
output by 10.2 mV (to fast) and 8.6 mV (back) at tt, against 2.1 and 0.8 mV with the 24/5 um
mirror (scratch runs of the toggle deck with 400 us of rest). The larger mirror is four times
slower at the same current, so the summing node follows the switched fold and tail currents
late. The mirror stayed at 24/5 um, and the range switches now follow one slow ramp instead of
the speed pin and its inverse: with an 8 x 8 um ramp capacitor the toggle gave 2.10 mV, with
16 x 16 um 1.84 mV, and with 24 x 24 um 1.52 mV, at tt. Switching all segments from one sharp
node, without the ramp, gave 11.4 mV.

Speed change at ss_hot on the extracted core
---------------------------------------------

On the extracted core a change to the fast range at rest moved the output by 2.15 mV at ss_hot
(toggle bench, whole run and `signoff sim`), against 1.50 mV at tt. The output stayed flat for
17 us and then dipped for about 10 us, while the ramp, rising at about 37 mV/us, crossed the
threshold of the four NMOS range switches, which engage together. Halving the ramp's charge and
discharge currents (Mrampref and Mrampsink at 1/4 um) gave 1.43 mV at ss_hot and 0.97 mV at tt
in scratch runs of the extracted toggle deck with a 200 us window. Only the charge is halved
now, by the ramp source Mrampsource at 2/4 um against its 4/4 um diode, because the change back
to low power met its row at 50 nA: the toggle bench gave 1.48 and 1.36 mV at ss_hot and 1.02
and 0.82 mV at tt (`signoff sim` on the extracted core). The ramp now reaches three quarters of
the supply 123 to 135 us after power-up, where the PMOS boost switch is off (scratch start-up
run at tt, ss_hot and ff_cold), so the fast-range settle, release and wake-up benches rest
200 us instead of 100 us before their first step.

Larger NMOS summing mirror with the range ramp
----------------------------------------------

A third try at the plan's summing-mirror area, now that the range switches follow the ramp: the
NMOS mirror M9 and M10 and its stack replica at 48/10 um (480 um2, four times the area) cut the
offset sigma at 0.3 V from 2.50 to 1.52 mV (low power) and from 2.51 to 1.54 mV (fast) over the
same 30 samples, but the speed change moved the output by 3.37 mV to fast and 4.59 mV back at
tt, and 4.03 and 5.38 mV at ss_hot, against 2 mV (scratch runs of the offset and toggle benches
on the schematic, against 0.87/0.79 mV and 1.30/1.31 mV with the 24/5 um mirror). The slower
mirror lets the summing node lag the switched fold and tail currents however slowly they move.
The mirrors stay at 24/5 um (NMOS) and 40/2.5 um (PMOS).

Fold margin at idle against impact ionisation at ff_hot
-------------------------------------------------------

At ss_cold in low power the NMOS fold drains had 81 mV at idle. Three changes were tried, each
with scratch AC runs of the stability benches at ss_cold, ff_hot and ff_cold:

- A longer ncas diode (3.5 to 8 um) gave 95 to 121 mV at ss_cold, but squeezed the left NMOS
  summing cascode to 83 mV (8 um) and 15 mV (6 um, with the larger mirror) with the fast range
  boosted at ff_hot.
- A current into the ncas diode that is neither ranged nor boosted gave 124 mV, but at ff_hot in
  low power the loop gain turned positive at DC (127 dB at -175 degrees), the impact-ionisation
  pole of the note above.
- Wider summing cascodes M11 and M12: 48 um gave 96 mV, 64 um 99.97 mV, and 80 and 96 um gave
  105 mV with the impact-ionisation pole back at ff_hot in low power.

On the schematic 64 um was the widest that kept the pole away, but on the extracted core it
came back at ff_hot in low power: 137 dB at -165 degrees at 1 mHz in the stability bench, which a
conductance of 100 pS from gn to ground removed in a scratch run. Scratch edits of the extracted
netlist gave, for 16, 24 and 32 um, a phase at 1 mHz of -1.9, -5.0 and -14.7 degrees at ff_hot
and a fold margin of 93, 105 and 113 mV at ss_cold, both in low power. The cascodes are 24 um.

Operating point of the extracted core
-------------------------------------

With the core drawn, gmin and source stepping failed on every AC bench, and the transient
operating point, which starts all sources at their DC value, either stopped with a time step
too small (ff_cold) or ended with a flag on or the output at a rail, which the operating-point
check refused (gain bench, whole run on the extracted core). The AC and noise benches now take
the operating point from 600 us of transient at 1 us steps, with the supply fed through 100 Ohm
and 300 nF so that it rises over 30 us, and skip the iteration and both steppings. Steps of 2 us
still failed at tt (noise, low power) and ff_cold (stability, fast); 1 us ran both through, and
a whole run with 100 nF still lost three fast-range runs at ff_cold (stability at 47 and 200 pF,
stability_boost at 200 pF), which 300 nF ran through. The supply resistor drops 7 mV at the
fast-range rest current and 48 mV with the fast-range boost held.

Dead-zone edge too slow at ss_hot on the extracted core
-------------------------------------------------------

On the schematic the largest unboosted step was 16 to 26 mV and settled within 35.7 us. On the
extracted core `make deadzone` found 38 to 54 mV, and at ss_hot the step of 42 mV back to 0.3 V
stayed unboosted and settled in 40.7 us against 40 us; with its steps moved to that edge, the
wake-up bench gave 40.61 us at ss_hot in the whole run. The larger bleeds above left the edge
where it was (38.64 us at 36 mV with either size, scratch runs of the extracted dead-zone deck
at ss_hot). The selector's unit rows carried an m3 track for each of its six nets across all
nine rows, so each comparator node had about 165 fF of wiring. Tracks now run only in the rows
whose units use them, and only from the net's spine to the last contact: the comparator nodes
fell to 66 to 88 fF and the loads from about 230 to 180 fF (extraction of the drawn core). The
dead-zone sweep then gave 26 to 42 mV and at most 39.36 us (ss_hot, the step of 38 mV back to
0.3 V), and a sweep in 1 mV steps at ss_hot from 0.3 V put the edge at 44 mV going up, with the
steps back to 0.3 V boosted from 40 mV on (doc/corners.rst).

Boost held at the high rail once the selector was faster
--------------------------------------------------------

The first whole run after the track change missed release_rail at ff_cold in low power: 1.205
against 1.2. The release after the step back to mid-supply had become faster (85.8 against
90.9 us) and the step to vdd - 0.3 V had not (103.4 against 105.9 us). There the PMOS sense pair
is starved, its comparator node had swung to 3.47 V during the step, and it came down through
about 10 nA, holding flagp on for about 20 us after the output had settled (scratch run
of the release deck with the flags and comparator nodes saved). Two NMOS diodes in series on
each comparator node of the PMOS pair (M45 to M48, 1/2 um) now hold it below about 1.5 V, well
above the flag's threshold near one vt, so it trips as before and recovers from a fifth of the
swing. With clamps of 1/4 um on all four comparator nodes added to the extracted netlist, the
same run gave a ratio of 1.065 and 84.2 us at the rail, and the dead-zone deck at ss_hot from
0.3 V gave the same unboosted steps as without them. The NMOS pair's comparator nodes need no
clamp for the row: its starved case, the step to 0.3 V, releases no later than the step back to
mid-supply.

Operating point lost at ss_cold_high
------------------------------------

On the core with the enlarged bleeds, the low-power stability bench at the ss_cold_high crossing
(3.6 V, -40 C, wcs passives) stopped its 600 us transient operating point with a time step too
small at vdd, and its post failed for want of an operating point (`make crossings`). After the
simulations went back to ngspice's default trtol, the fast-range bench stopped there too. With
steps of 0.5 us instead of 1 us the transient ran through in both ranges and gave regulated
points (out within 0.01 mV of inp, flags off, 5.2 and 55.5 uA), while a 20 us ramp of the
sources gave points with a flag on and trtol=1 stopped again (scratch runs of the failing
decks). Every AC and noise bench now takes 0.5 us steps; the crossings then gave 74.5 and
79.1 deg there (doc/corners.rst).

Time step too small at ibias, again
-----------------------------------

A whole run lost one offset sample (tt, fast, 0.3 V, sample 14) and the dead-zone sweep one run
(ss_cold, mid-supply) to a time step too small at ibias during the power-up. Both ran through
with abstol=1e-13 (0.1 pA, against the default 1 pA), which also suits a macro whose decay leak
carries about 0.1 nA, and with trtol=1; a doubled ibias capacitance or 1 GOhm from ibias to
ground also passed, and 1 GOhm to vdd did not. With abstol=1e-13 alone the next whole run still
lost four offset samples at 0.3 V (tt, low power) about 5.9 us into the power-up. trtol=1 holds
the local truncation error seven times tighter than ngspice's default; it ran the first of them
through, as did a 0.1 us maximum step or ibias delayed by 10 us, and it cost 3 percent of the run
time on an offset sample. Every simulation then ran with abstol=1e-13 and trtol=1.

Sign-off run over 30 minutes
----------------------------

On the extracted core the whole run took 38 minutes on 8 cores, and its simulations 16900
CPU-seconds, of which the 240 offset runs took 4490. trtol=1 had become the expensive setting:
with ngspice's default of 7 an offset sample took 21 s instead of 37 s and a fast-range settle
run 59 s instead of 82 s, with the same figures to the last printed digit, while reltol=1e-4
with trtol=7 stopped both runs short (scratch runs at tt, one thread each). The simulations now
run with reltol=1e-5, abstol=1e-13 and the default trtol, and the settle, release and toggle
benches take maximum steps of window/500, dwell/500 and window/1000. The whole run on the
core with the comparator clamps, before the AC benches took 0.5 us steps, ran all 461
simulations through and took 23 minutes on 8 cores, 1269 s of them the simulations (10000
CPU-seconds, 2930 of them the offset runs) and 92 s the fault. .ci/run on a clean clone of the
finished core took 26 minutes on 8 cores (1558 s, 1381 s of them the simulations).

Model settling off by up to 20 percent
--------------------------------------

The first real-number model took one boost for everything: the slew current, the input gm and
nothing else, with the output pole at its rest. On the fast-range step at tt it settled in
2.80 us against the transistors' 2.47 us (13 percent) and rang by 14 mV at the end of the slew,
because the boosted loop crossed over next to the fixed output pole (model/compare.tcl at tt,
extracted core). The supply current showed why: with the boost held it rises from 51 to about
320 uA, far more than the tails take, because the boost also raises the output stage's current.
A load step with the sense pairs held apart gave the output gm 3.4 times its rest, and with that
second pole the model settled 9 percent early at tt and 20 percent early on the rise at ss_cold
(2.52 against 3.14 us), where the transistors approach their final value more slowly than the
boosted gm predicted. A 10 mV step with the sense pairs held apart showed why: the input gm rises
5.1 times while the slew current rises 8.2 times, since the boosted pairs leave weak inversion.
With that gm boost as its own parameter the model is within 0.4 percent at tt and 13.7 percent
at worst (rise at ss_cold, where the transistors rise 12 percent slower than they fall and the
model is symmetric), against the specification's 15 percent (model/compare.tcl at every corner).

FCS fault inside the fast settling row
--------------------------------------

The plan expected the FCS output written once instead of eight times to stretch fast settling to
11 to 21 us. On the drawn core it settles the fast step in 6.70 to 9.54 us (ss_hot), inside the
locked 10 us (the settle bench through `signoff sim` on a patched copy, extracted, every corner),
because the one unit still lifts the slew current 1.9 times. So settle_fast_rise could not catch
it, and the fault's entries now fail the project's own rows that hold the plan's fast settling
budget of 5 us, on the transistors (settle_fast_budget_rise, met at 3.14 us at worst) and on the
model (model_settle_fast_rise, met at 2.95 us at worst). Under the fault the model's bench at
first stopped before it printed a figure, because its extraction demanded that the held boost
at least double the supply current and the faulty core raised it only from 51 to 96 uA at tt; a
crash is no catch, so the extraction now asks for a rise of a fifth, and the model then settles
the faulty step in 6.90 to 9.40 us with its BOOST_FAST at 1.9 (the fault's run in `signoff
run`, every corner).

Time step too small at ibias in the mismatch plot
-------------------------------------------------

The 900 schematic runs of the offset histogram (300 samples at 0.3, 1.65 and 3.0 V, fast range,
`make plots`) lost 7 to a time step too small at ibias about 5.9 us into the power-up, while
ibias is still zero and the supply ramps (samples 144 and 174 at 0.3 V, 13, 81, 94 and 283 at
1.65 V, 192 at 3.0 V). The sign-off run's 30 samples on the extracted core ran through. Nothing
was changed for this: the histogram holds the 296 to 299 samples that ran at each level and says
so.

Sign-off run over 30 minutes with the model
-------------------------------------------

With the model bench, the model's testbench and the two faults of the FCS output added, .ci/run
on a clean clone took 1863 s on 8 cores: the rows 1388 s (10800 CPU-seconds, 410 of them the
model bench) and the three circuit faults 348 s, which run side by side after the rows. The
Miller resistor's fault, with its 50 runs of the stability bench, finished last. The two
fold-margin rows named no load, so both AC benches ran their default of 100 pF once more at
every corner and range, 20 runs that repeated the 100 pF ones; the rows now name 100 pF. The
Miller resistor's fault is aimed at pm_idle_target, the stability bench at 200 pF alone, which
it fails by more than 20 degrees, instead of pm_idle at all five loads. A maximum step of 100 ns
in the model's parameter deck would have saved 25 s a corner, but it moved the gm with the boost
held enough to take the worst model error from 13.7 to 14.1 percent, so the deck keeps 50 ns.
The next clean-clone run took 1559 s, the rows 1188 s and the faults 254 s.
