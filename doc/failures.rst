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
