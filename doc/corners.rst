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
     - 46 mV, 32.7 us
     - 46 mV, 15.0 us
     - 38 mV, 24.5 us
   * - ss_cold
     - 42 mV, 30.7 us
     - 42 mV, 13.7 us
     - 38 mV, 22.4 us
   * - ss_hot
     - 54 mV, missed: 40.7 us
     - 50 mV, 19.1 us
     - 42 mV, 32.2 us
   * - ff_cold
     - 38 mV, 22.6 us
     - 38 mV, 10.0 us
     - 38 mV, 16.7 us
   * - ff_hot
     - 54 mV, 21.8 us
     - 46 mV, 14.2 us
     - 42 mV, 21.6 us

On the extracted core the edge lies about twice as far out as the first sweep of the schematic
found (16 to 26 mV), because the wiring capacitance of the comparator nodes slows the selector,
which acts only after the error has lasted. The steps back towards a rail are the slower ones:
at ss_hot near 0.3 V the step of 42 mV back to 0.3 V stays unboosted and settles in 40.7 us,
against the low-power limit of 40 us, while the same step away from the rail settles in
37.1 us. The wake-up bench steps by 42, 46 and 54 mV up from 0.3 V, 46 mV at mid-supply and 34,
38 and 42 mV down from vdd - 0.3 V, which covers the edge at every corner and the slowest
unboosted step at ss_hot.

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
core (`JOBS=8 make crossings`, 13 minutes on 8 cores). The dead-zone edge at ss_hot and
ff_cold is in the table above, and the boosted stability bench at ff_cold, fast range, 200 pF,
is part of the sign-off run. Misses are marked, with the low-power figure first.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - ss_cold_high
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
     - ss_hot_high_bcs
   * - settle, 1 V step, slower edge (us)
     - 8.71 / 2.77
     - 7.90 / 2.41
     - 8.06 / 2.62
     - 8.59 / 2.56
     - 8.49 / 2.30
   * - settle with 100 kOhm to mid-supply, slower edge (us)
     - 8.87 / 2.78
     - 8.07 / 2.43
     - 8.23 / 2.63
     - 8.99 / 2.58
     - 8.72 / 2.34
   * - gain (dB)
     - 116.4 / 121.1
     - 116.6 / 123.0
     - 125.3 / 124.3
     - 108.8 / 119.9
     - 109.2 / 120.3
   * - phase margin at 200 pF, idle (deg)
     - no figure: the transient operating point stopped with a time step too small / 79.1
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
     - no figure / 220.7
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
     - 23.5 / 23.3
     - 16.4 / 15.3
     - 20.9 / 20.4
     - 17.5 / 17.7
     - 20.2 / 19.0
   * - swing into 100 kOhm, low / high (mV)
     - 2.07 / 1.66
     - 2.53 / 1.70
     - 1.85 / 1.36
     - 2.80 / 2.06
     - 2.97 / 2.20
   * - supply without ibias (uA)
     - 0.005 / 0.005
     - 0.018 / 0.019
     - 0.015 / 0.015
     - 0.019 / 0.020
     - 0.017 / 0.018
   * - settling after a late ibias (us)
     - 22.4 / 22.2
     - 20.0 / 16.7
     - 19.9 / 19.6
     - 22.4 / 20.5
     - 22.8 / 19.9
   * - speed change, to fast / to low power (mV)
     - 0.99 / 0.47
     - 1.82 / 1.04
     - 0.67 / 0.31
     - missed: 2.38 / 1.48
     - missed: 2.31 / 1.42
   * - release after settling (us)
     - 100.4 / 18.6
     - 141.4 / 24.7
     - 117.0 / 19.9
     - 137.0 / 23.3
     - 139.6 / 25.7
   * - release at a rail over mid-supply
     - 1.05 / 1.09
     - 0.98 / 1.06
     - 1.18 / 1.15
     - 1.01 / 1.02
     - 0.98 / 1.06

Two results stand in signoff/pending under crossings. The speed change to the fast range moves
the output by 2.38 and 2.31 mV at the slow-hot crossings, for the reason that makes it miss at
ss_hot (doc/failures.rst). The low-power stability bench at ss_cold_high gave no figure, because
its 600 us transient operating point stopped with a time step too small, so its phase margin and
idle fold margin there are unknown; the boosted bench at the same crossing ran through. Every
other figure holds its row.

Mismatch
--------

`make mismatch` runs the offset bench with 300 samples at tt on the schematic, the five leaf
netlists and the core without wiring, for the offset row and the rest-power row (`signoff sim
signoff/atrestboost.toml offset --samples 300 --schematic`, 33 minutes on 8 cores). Every one
of the 2400 runs gave its figures. The offset row holds at every level, with 2.39 mV at 0.3 V in
the fast range against 3 mV, and no sample rested above 21.13 uW against 30 uW, so none held a
flag.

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
     - 1.88 uW, 21.13 uW (sample 204)
   * - 2.75 V
     - 1.51 mV / not run
     - 4.36 mV
     - 1.72 uW, 19.77 uW
   * - 3.0 V
     - 1.89 / 1.77 mV
     - 5.43 mV
     - 1.64 uW, 18.86 uW

The fast-range rest power (114 to 210 uW) is printed but judged by no row, because the
specification's power limit is the low-power range's. At 0.3 V the offset sigma keeps 0.6 mV of
margin; the larger summing mirrors of the plan (signoff/pending, fold_mirror_area) would widen it.
The sign-off run itself draws 30 samples on the extracted core, where 0.3 V gives 2.56 mV.
