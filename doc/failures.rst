Design failures
===============

Each failure met while the first circuit was designed, with its cause and its fix.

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
degrees at tt. The output cell now takes its own reference lines nab and pab, with a switched
segment of 3/8 of a unit in the fast range, which gives 14.4 times.

Output step while the boost decays
----------------------------------

The first wake-up run at tt missed the fast-range row: a step from mid-supply down to 0.3 V
settled in 16 us against 10 us. The output had settled after 4 us, but when the flags released
and the boost decayed, it moved 3 mV away and crept back. The output gates swing with the output
current, and with a 50 um output PMOS the gate gp moved 0.26 V while gn moved 0.22 V as the
current fell. The Miller capacitors turned that difference into a current that the input stage
had to supply, which is an input error of about 3 mV with one pair on. Doubling the output PMOS
to 100 um (and its class-AB replica to 8 um) makes the two gate swings equal, and the error
during a 2 us decay fell to 0.4 mV at 0.3 V and 0.1 mV at mid-supply in a scratch run of the
bias, gm and output cells with an ideal decaying boost current. The same step now settles in
under 5 us, and the phase margin at 200 pF rose by 1 to 5 degrees.

Operating point that ngspice could not find
-------------------------------------------

With the MCS and FCS in place, ngspice's gmin and source stepping failed on the whole macro, and
the fallback transient operating point left the follower at a rail with 9 mA drawn, which made the
AC benches report 50 dB of gain. The AC and noise benches now run with rshunt=1e12 (1 TOhm from
each node to ground), with which source stepping converges to the true operating point. The
shunt carries at most 3.6 pA, under 1 percent of the smallest bias current in the macro (the FCS
leak). The transient benches run without it and start from ngspice's transient operating
point, resting at least 20 us before their first measurement.

Time step too small at ibias
----------------------------

In each whole run one or more transient runs stopped with a time step too small at the ibias
node, at a different corner and bench each time (function at ss_cold, ss_hot and ff_cold, one
offset sample, the low-power wake-up sequence at ff_cold), with or without the node shunt. An
ideal 250 nA source drives that node straight into a weak-inversion diode with only gate
capacitance on it. A tighter abstol (1e-14) cleared one case and not the others. Every bench
now puts 1 pF on ibias, the pin and wire capacitance of a real bias source, with which all three
failing runs completed.

Right-half-plane pole from impact ionisation
-------------------------------------------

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
cascodes 2 um long or more, which was given for gain. The DC gain stays above 100 dB at every
corner run.
