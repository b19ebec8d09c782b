Corners, crossings and mismatch
===============================

The sign-off run judges every row at the five corners of the locked limits (tt, ss_cold, ss_hot,
ff_cold, ff_hot). The sweeps below run outside it, through `signoff sim`, and their results are
kept here, misses too. Each section names the netlist that it ran on.

Dead-zone edge
--------------

`make deadzone` steps the low-power follower away from one input level and back by 10 to 62 mV
in 4 mV steps, 250 us apart after a 400 us rest (sweeps/deadzone.sp), on the extracted core, and
calls a step boosted when the supply passes twice its rest. The table gives the largest step
that stayed unboosted, either way, and the slowest settling to 2 mV among the unboosted steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 V, up
     - mid-supply, up
     - vdd - 0.3 V, down
   * - tt
     - 38 mV, 30.9 us
     - 38 mV, 14.1 us
     - 30 mV, 22.7 us
   * - ss_cold
     - 30 mV, 27.1 us
     - 34 mV, 12.6 us
     - 26 mV, 19.5 us
   * - ss_hot
     - 42 mV, 39.4 us
     - 42 mV, 17.8 us
     - 34 mV, 31.1 us
   * - ff_cold
     - 30 mV, 20.7 us
     - 30 mV, 9.1 us
     - 26 mV, 14.4 us
   * - ff_hot
     - 42 mV, 21.8 us
     - 38 mV, 13.7 us
     - 30 mV, 21.5 us

The first drawn core put the edge at 38 to 54 mV, about twice as far out as the first sweep of
the schematic (16 to 26 mV), and at ss_hot the step of 42 mV back to 0.3 V stayed unboosted and
settled in 40.7 us. The selector's comparator nodes then carried about 165 fF of wiring; with
its tracks cut to the rows and spans that use them they carry 66 to 88 fF, and the table above
is the sweep on that core (doc/failures.rst). The steps back towards a rail are the slower ones:
at ss_hot the step of 38 mV back to 0.3 V settles unboosted in 39.36 us, the slowest of all. A
sweep at ss_hot from 0.3 V in 1 mV steps from 40 to 53 mV (`signoff sim sweeps/sweeps.toml
deadzone` with the step sizes set by --at, on the core before the comparator clamps, which leave
the unboosted steps as they were) put the edge at 44 mV going up, settling in at most 36.4 us,
and boosted every step back from 40 mV on. The wake-up bench steps by 34, 38 and 42 mV up from
0.3 V, 42 mV at mid-supply and 26, 30 and 34 mV down from vdd - 0.3 V, which puts a step at the
edge near both rails at tt, ss_hot and ff_hot and at mid-supply at ss_hot; its worst low-power
figure over the corners is 39.35 us at ss_hot in the sign-off run.

Hand-over of the input pairs
----------------------------

`make handover` ramps the low-power follower's input from 0.3 V to vdd - 0.3 V over 4 ms and
records the drain current of each tail (sweeps/handover.sp). It ran on the schematic, the five
leaf netlists with the estimated wire loads that the core had before it was drawn. Each pair
hands over where its tail falls to half of its mid-supply current.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS pair off below
     - PMOS pair off above
   * - tt
     - 0.449 V
     - 2.749 V
   * - ss_cold
     - 0.579 V
     - 2.296 V
   * - ss_hot
     - 0.405 V
     - 2.503 V
   * - ff_cold
     - 0.491 V
     - 2.996 V
   * - ff_hot
     - 0.319 V
     - 3.197 V

The rest-power row of the offset bench runs at 0.45 V and 2.75 V, the typical hand-over levels,
besides 0.3 V, mid-supply and 3.0 V.

Crossings
---------

`make crossings` runs the short benches once on the extracted core at the crossings that the
ranges allow: ss_cold_high (ss, 3.6 V, -40 C, wcs passives), ff_hot_low (ff, 3.0 V, 85 C, bcs),
ff_cold_wcs (ff, 3.6 V, -40 C, with wcs passives against the fast MOS), ss_hot_bcs (ss, 3.0 V,
85 C, with bcs passives against the slow MOS) and ss_hot_high_bcs (ss, 3.6 V, 85 C, bcs), the
case in which the AC benches once printed figures from a false operating point. The corners are
in sweeps/crossings.toml and the 50 jobs in sweeps/crossings.jobs. All 50 ran on the present
core (`make crossings`, alongside the dead-zone sweep and the mismatch run on 8 cores). The 20
gain, stability and noise jobs ran again through sweeps/run.tcl once their operating-point
transient took steps of 0.5 us, because with 1 us both stability benches at ss_cold_high had
stopped short (doc/failures.rst); the figures below are from that second run. The release jobs
exit non-zero because `signoff sim`, told to run both ranges, judges each range's figure against
both ranges' rows; the table takes each range's figure. The toggle jobs ran with the 100 us
window that the toggle bench had then, which ends before the range ramp does; at the five locked
corners the present 200 us window gives the same figures within 0.002 mV (`signoff sim` of the
toggle bench). The dead-zone edge at ss_hot and ff_cold is in the table above, and the boosted
stability bench at ff_cold, fast range, 200 pF, is part of the sign-off run. Each cell gives the
low-power figure first, and every figure holds its row. The fast settling figures also hold the
settling-budget rows of 5 us that came later with the model's fault; the model bench was not run
at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - ss_cold_high
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
     - ss_hot_high_bcs
   * - settle, 1 V step, slower edge (us)
     - 8.17 / 2.66
     - 7.45 / 2.31
     - 7.62 / 2.54
     - 8.30 / 2.47
     - 7.99 / 2.22
   * - settle with 100 kOhm to mid-supply, slower edge (us)
     - 8.33 / 2.70
     - 7.63 / 2.33
     - 7.84 / 2.56
     - 8.53 / 2.50
     - 8.22 / 2.26
   * - gain (dB)
     - 116.4 / 121.1
     - 116.6 / 123.0
     - 125.3 / 124.3
     - 108.8 / 119.9
     - 109.2 / 120.3
   * - phase margin at 200 pF, idle (deg)
     - 74.5 / 79.1
     - 68.6 / 73.5
     - 79.1 / 81.6
     - 63.1 / 71.1
     - 64.1 / 71.5
   * - phase margin at 200 pF, boost held (deg)
     - 76.5 / 89.9
     - 67.5 / 72.9
     - 79.8 / 94.1
     - 64.5 / 70.9
     - 65.1 / 72.5
   * - fold margin, idle / boost held, low power (mV)
     - 103.0 / 220.7
     - 151.4 / 210.0
     - 106.4 / 238.0
     - 130.8 / 252.9
     - 130.6 / 257.7
   * - noise (uVrms)
     - 40.7 / 39.6
     - 56.0 / 55.2
     - 40.3 / 38.7
     - 56.9 / 56.2
     - 56.5 / 55.9
   * - start-up (us)
     - 23.6 / 23.5
     - 16.6 / 16.4
     - 21.0 / 20.9
     - 17.6 / 17.5
     - 20.3 / 20.1
   * - swing into 100 kOhm, low / high (mV)
     - 2.37 / 1.89
     - 2.64 / 1.90
     - 2.11 / 1.55
     - 3.02 / 2.33
     - 3.13 / 2.41
   * - supply without ibias (uA)
     - 0.004 / 0.004
     - 0.015 / 0.015
     - 0.013 / 0.014
     - 0.016 / 0.017
     - 0.012 / 0.013
   * - settling after a late ibias (us)
     - 22.5 / 22.3
     - 20.0 / 19.0
     - 20.0 / 19.9
     - 22.5 / 22.4
     - 22.8 / 22.5
   * - speed change, to fast / to low power (mV)
     - 0.68 / 0.47
     - 1.23 / 1.04
     - 0.45 / 0.31
     - 1.62 / 1.49
     - 1.56 / 1.42
   * - release after settling (us)
     - 84.9 / 14.1
     - 141.7 / 20.0
     - 91.9 / 14.6
     - 130.7 / 19.0
     - 138.4 / 20.7
   * - release at a rail over mid-supply
     - 0.98 / 0.97
     - 0.95 / 0.94
     - 1.03 / 1.00
     - 0.97 / 0.91
     - 0.98 / 0.94

Mismatch
--------

`make mismatch` runs the offset bench with 300 samples at tt on the schematic, the five leaf
netlists and the core without wiring, for the offset row and the rest-power row (`signoff sim
signoff/atrestboost.toml offset --samples 300 --schematic`, 43 minutes on 8 cores beside the
crossings and the dead-zone sweep). 2399 of the 2400 runs gave their figures. Sample 126 in the
fast range at 3.0 V stopped 13.8 us into the power-up with a time step too small at ibias; with
ibias brought in 10 us after the supply, as the offset bench now does, the same sample ran
through at 0.803 mV, and the fast-range sigma at 3.0 V below includes it. The offset row holds
at every level, with 2.39 mV at 0.3 V in the fast range against 3 mV, and no sample rested above
21.12 uW against 30 uW, so none held a flag.

.. list-table::
   :header-rows: 1

   * - Input level
     - Offset sigma, low power / fast
     - Worst offset sample
     - Rest power, low power, sigma and worst
   * - 0.3 V
     - 2.38 / 2.39 mV
     - 7.25 mV (sample 202, low power)
     - 1.80 uW, 19.68 uW
   * - 0.45 V
     - 1.59 mV / not run
     - 4.60 mV
     - 1.91 uW, 20.77 uW
   * - 1.65 V
     - 1.30 / 1.25 mV
     - 3.57 mV
     - 1.87 uW, 21.12 uW (sample 204)
   * - 2.75 V
     - 1.51 mV / not run
     - 4.36 mV
     - 1.72 uW, 19.65 uW
   * - 3.0 V
     - 1.89 / 1.77 mV
     - 5.43 mV
     - 1.64 uW, 18.74 uW

The fast-range rest power (114 to 210 uW) is printed but judged by no row, because the
specification's power limit is the low-power range's. At 0.3 V the offset sigma keeps 0.6 mV of
margin; the larger summing mirrors of the plan (signoff/pending, fold_mirror_area) would widen it.
The sign-off run itself draws 30 samples on the extracted core, where 0.3 V gives 1.99 mV.

`make plots` draws the datasheet's offset histogram from a second set of the same 300 fast-range
samples at 0.3, 1.65 and 3.0 V on the schematic (`signoff sim signoff/atrestboost.toml offset
--samples 300 --schematic --at vcm=0.3,1.65,3.0 --at speed=1`, into build/plots/mismatch).
893 of the 900 runs gave their figures: 7 stopped about 5.9 us into the power-up with a time step
too small at ibias (doc/failures.rst). Over the samples that ran, the offset sigma is 2.39 mV
(298 samples, 0.3 V), 1.25 mV (296, 1.65 V) and 1.77 mV (299, 3.0 V).
