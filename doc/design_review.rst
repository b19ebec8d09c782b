Design review
=============

The plan was reviewed against the specification before design work started, and a second
reading of the plan added one more case. Each finding was worked by hand from the plan's numbers
and the kit's model cards. The table keeps the failing case, its severity, the fix, and the
test or run that covers it. Rows of the locked limits are named as in signoff/atrestboost.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fold sources, summing mirrors and cascodes sized for the low-power idle current leave
       saturation at 8, 16 and 64 times that current (fast range, boost, both), so the boosted
       fold current, class-AB bias and output pole stop following the boost.
     - high
     - Fold, mirror and cascode devices are sized for the largest current that they carry
       (3.2 uA in the mirrors, 1.6 uA in the cascodes) at an inversion coefficient of 2 or less,
       and ncas and pcas come from narrow diodes on the boosted reference, so they follow the
       boost. The NMOS summing cascodes are 0.5 um long rather than 2 um, for the reason given
       in the design failures.
     - settle and stability_boost rows in both ranges; the fold-node margins printed by
       stability_boost under the project's own row fold_margin.
   * - R2
     - At ff_cold, fast range, 200 pF, the pole ratio of 1.6 and the summing-mirror doublet
       leave 50 to 53 degrees idle and 34 to 44 degrees boosted.
     - high
     - Output current 2.1 uA in low power and 14 times that in the fast range from the
       class-AB reference lines (scratch operating-point run at tt), Miller capacitors of
       4.2 pF on each output gate. At tt with
       200 pF the pole ratio is 3.06 idle and 2.55 boosted in low power, 3.96 and 2.91 in the
       fast range, and the summing-mirror poles are 5.8 to 19 times the unity-gain frequency
       (scratch operating-point run of the bias, gm and output cells, not kept in CI).
     - pm_idle and pm_boost at every corner and load; the project's own rows pm_idle_target
       and pm_boost_target hold the schematic to 62 and 52 degrees at 200 pF.
   * - R3
     - A translinear minimum against a fixed threshold keeps a flag on in 20 to 40 percent of
       parts, or where a sense tail starves near a rail, and the boost rests at its peak.
     - high
     - Each selector compares each branch with about 0.68 (NMOS pair) or 0.70 (PMOS pair) of
       the other branch, which is about 0.40 of the pair's own sum, with a hold-off of 1/32 of
       the sense current on each comparator. Sense devices and selector mirrors are 80 um2.
     - power_lp over the slow input ramp of the quiescent bench; the project's own row
       rest_power over 30 offset samples at three input levels.
   * - R4
     - The dead zone is proportional to absolute temperature, so a step at its edge settles
       unboosted in 43 to 48 us at ss_hot, and the zone is 3.2 offset sigmas wide at -40 C.
     - medium
     - Dead zone of 16 mV at 27 C (12.5 mV at -40 C, 19 mV at 85 C, MCS scratch bench), hold node charged by a
       sink of 1.7 times the sense current, decay from a leak on the hold capacitor. Either
       flag empties a stretch node that a copy of the sense current refills, so the attack
       switch stays closed for 1.2 us (low power) or 0.2 us (fast) after even a 50 ns flag,
       and the peak is reached within 0.7 us (FCS scratch bench, tt).
     - wakeup rows at tt and the project's own rows wakeup_lp_corners and
       wakeup_fast_corners at every corner, including the 18 mV steps at the dead-zone edge
       near each rail.
   * - R5
     - Halving the FCS scale factor leaves fast settling within its row, so that fault would
       not be caught.
     - medium
     - The planted fault that moves the model is the FCS output written once instead of
       repeated eight times.
     - Not built yet: the model and its fault come with the model, and stand in
       signoff/pending.
   * - S1
     - The output cell shares nb and pb with the gm cell, which scale 8 times, while the
       output current must scale 12 to 16 times in the fast range. With lines that scale 8
       times the fast idle output current was 17.7 uA against 29.9 uA, and the fast phase
       margin at 200 pF fell from 66 to 59.5 degrees at tt (scratch operating-point and AC
       runs of the schematic, not kept in CI).
     - high
     - atrestboost_output takes its own class-AB reference lines nab and pab from
       atrestboost_bias, 11 times the low-power level in the fast range and multiplied by the
       boost, in place of nb and pb.
     - pm_idle and pm_boost at 200 pF in the fast range, and the project's own rows
       pm_idle_target and pm_boost_target.

The plan's noise formula was low by a factor of 2 in power. The output noise power of the
follower is n kT NF/Cc, which the noise row checks with .noise. The FCS takes its attack and its
decay from two paths, a switched diode for the attack and a leak for the decay, because one
diode-loaded hold node cannot give both.
