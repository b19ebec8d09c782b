Design failures
===============

Each failure met while the first circuit was designed, with its cause and its fix. Every figure
here comes from the schematic: scratch ngspice runs of the cells that each note names, or the
project's benches through `signoff sim` at one corner or a whole `signoff run`, as stated.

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
