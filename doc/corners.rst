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
leaf netlists with the estimated wire loads that the core had before it was drawn. Each pair hands over where its tail
falls to half of its mid-supply current.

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
in sweeps/crossings.toml and the jobs in sweeps/crossings.jobs. The first pass ran 27 of the
50 jobs, with the AC operating point then powered up over 10 us, and was stopped to leave the
machine to the sign-off run; the gain and stability benches at ss_hot_high_bcs ran afterwards
with the present 30 us power-up. Misses are marked.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - ss_cold_high
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - settle, low power / fast (us)
     - 8.70 / 2.77
     - 7.90 / 2.41
     - 8.05 / 2.62
     - 8.64 / 2.56
   * - gain, low power / fast (dB)
     - 116.4 / 121.1
     - 116.6 / 123.0
     - 125.3 / 124.3
     - 108.7 / 119.9
   * - phase margin at 200 pF, idle, low power / fast (deg)
     - 74.5 / 79.1
     - 68.6 / 73.6
     - 79.1 / no figure: operating point not found
     - 63.1 / 71.1
   * - phase margin at 200 pF, boost held, low power / fast (deg)
     - 76.5 / 89.9
     - 67.5 / 72.9
     - 79.8 / no figure: operating point not found
     - 64.5 / 70.9
   * - fold margin at idle, low power (mV)
     - 103.0
     - 151.3
     - 106.4
     - 130.7
   * - noise, low power / fast (uVrms)
     - 40.7 / 39.6
     - 56.0 / 55.2
     - 40.3 / 38.7
     - 56.9 / 56.2
   * - start-up, low power / fast (us)
     - 21.6 / 21.4
     - 14.6 / 14.2
     - 19.2 / 18.9
     - 15.7 / 15.7
   * - swing into 100 kOhm, low / high (mV)
     - 1.9 / 1.7
     - 2.4 / 1.7
     - 1.7 / 1.3
     - 2.6 / 2.0
   * - supply without ibias, low power (uA)
     - 0.006
     - 0.017
     - 0.015
     - 0.019
   * - settling after a late ibias, low power (us)
     - 20.5
     - 18.8
     - 18.5
     - 20.9
   * - toggle, to fast / to low power (mV)
     - 0.99 / 0.47
     - 1.82 / 1.04
     - 0.67 / 0.31
     - missed: 2.38 / 1.48
   * - release, low power / fast (us)
     - 132.7 / 25.5
     - 141.4 / missed: 30.9
     - 134.7 / 26.9
     - not run
   * - release at a rail over mid-supply, low power / fast
     - missed: 1.29 / 1.40
     - 0.98 / missed: 1.26
     - missed: 1.26 / 1.46
     - not run

The misses stand in signoff/pending under crossings. Near a rail at the high-supply and
fast-cold crossings the starved sense pair still releases 26 to 46 percent later than the loop
at mid-supply, and the speed change at ss_hot with bcs passives moves the output by 2.38 mV.

At ss_hot_high_bcs, the case of the false operating point, every AC run passed its
operating-point check: gain 109.2 dB (low power) and 120.3 dB (fast), phase margin at 200 pF
64.1 and 71.5 deg idle, 65.1 and 72.5 deg with the boost held, and an idle fold margin of
130.6 mV in low power (`tclsh sweeps/run.tcl` on those three jobs of sweeps/crossings.jobs).

Mismatch
--------

`make mismatch` runs the offset bench with 300 samples on the schematic, for the offset row and
the rest-power row. It has not been run yet; the sign-off run holds both rows at 30 samples.
