Corners, crossings and mismatch
===============================

The sign-off run judges every row at the five corners of the locked limits (tt, ss_cold, ss_hot,
ff_cold, ff_hot). The sweeps below run outside it, through `signoff sim` on the schematic (the
five leaf netlists with estimated wire loads), and their results are kept here, misses too.

Dead-zone edge
--------------

`make deadzone` steps the low-power follower away from one input level and back by 10 to 36 mV
in 2 mV steps, 250 us apart after a 400 us rest (sweeps/deadzone.sp), and calls a step boosted
when the supply passes twice its rest. The table gives the largest step that stayed unboosted
and the slowest settling to 2 mV among the unboosted steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 V, up
     - mid-supply, up
     - vdd - 0.3 V, down
   * - tt
     - 22 mV, 27.9 us
     - 22 mV, 12.6 us
     - 20 mV, 21.0 us
   * - ss_cold
     - 18 mV, 24.1 us
     - no figure: time step too small at ibias (before abstol=1e-13)
     - 16 mV, 17.4 us
   * - ss_hot
     - 26 mV, 35.7 us
     - 26 mV, 17.2 us
     - 24 mV, 29.5 us
   * - ff_cold
     - 18 mV, 18.5 us
     - 18 mV, 8.2 us
     - 16 mV, 12.9 us
   * - ff_hot
     - 26 mV, 19.9 us
     - 24 mV, 12.9 us
     - 22 mV, 20.3 us

The dynamic edge is wider than the static dead zone (17 to 19 mV at tt) because the selector
acts only after the error has lasted, and it is widest at ss_hot. Every unboosted step settles
within the low-power limit of 40 us, the slowest at ss_hot near 0.3 V with 4.3 us to spare, so
the selector was not changed. The wake-up bench steps by 18, 22 and 26 mV up from 0.3 V, 16, 20
and 24 mV down from vdd - 0.3 V and 22 mV at mid-supply, which covers the edge at every corner.

Hand-over of the input pairs
----------------------------

`make handover` ramps the low-power follower's input from 0.3 V to vdd - 0.3 V over 4 ms and
records the drain current of each tail (sweeps/handover.sp). Each pair hands over where its tail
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
