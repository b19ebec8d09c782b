Design review
=============

The plan was reviewed against the specification before design work started (R1 to R5), a second
reading of the plan added one more case (S1), and the first cut was reviewed once it met its
binding rows on the schematic (R6 to R17). The plan's findings were worked from its numbers and
the kit's model cards, without simulation; the first cut's come from `signoff sim` runs of its
netlists on scratch decks. The table keeps the failing case, its severity, the fix, and the test
or run that covers it. Rows are named as in signoff/atrestboost.toml, and the own rows added for
the first cut's findings are listed there with the locked ones.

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
     - Each selector compares each branch, with a bleed of 3/8 of the tail added to both,
       with 0.71 of the other branch (comparator sources 1.4 times the loads, from units of
       2 um), with a hold-off of 1/32 of the sense current on each comparator, so a flag rises
       when the smaller branch falls under about 0.35 of the pair's sum. Sense devices and
       selector mirrors are 80 um2, the bleeds 18 um2 (NMOS) and 36 um2 (PMOS).
     - power_lp over the slow input ramp of the quiescent bench; the project's own row
       rest_power_lp over 30 offset samples at 0.3 V, mid-supply, 3.0 V and the two hand-over
       levels of the input pairs; `make mismatch` at 300 samples, at most 21.12 uW
       (doc/corners.rst).
   * - R4
     - The dead zone is proportional to absolute temperature, so a step at its edge settles
       unboosted in 43 to 48 us at ss_hot, and the zone is 3.2 offset sigmas wide at -40 C.
     - medium
     - Static dead zone of 17.2 mV (NMOS pair) and 19.4 mV (PMOS pair) at tt (scratch ramp of
       the sense inputs), hold node charged by a sink of 1.7 times the sense current, decay
       from a leak on the hold capacitor. Either
       flag empties a stretch node that a copy of the sense current refills, so the attack
       switch stays closed for 1.2 us (low power) or 0.2 us (fast) after even a 50 ns flag,
       and the peak is reached within 0.7 us (FCS scratch bench, tt).
     - wakeup rows at tt and the project's own rows wakeup_lp_corners and
       wakeup_fast_corners at every corner, with steps at the dead-zone edge that `make
       deadzone` finds (see R8).
   * - R5
     - Halving the FCS scale factor leaves fast settling within its row, so that fault would
       not be caught.
     - medium
     - The planted fault that moves the model is the FCS output written once instead of
       repeated eight times (tests/faults/fcs_output_once.patch, schematic and layout). On the
       drawn core it still settles the fast step in 6.70 to 9.54 us (ss_hot; the settle bench
       through `signoff sim` on a patched copy, extracted, every corner), inside the
       locked 10 us, so the fault is aimed at the project's own rows that hold the plan's
       budget of 5 us, which the core meets with at most 3.14 us (ss_cold).
     - Fault entries fcs_output_once (fails settle_fast_budget_rise) and
       fcs_output_once_model (fails model_settle_fast_rise, the model's own settling with the
       parameters that model/compare.tcl extracts from the faulty core).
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

   * - R6
     - With the supply up and ibias absent (a bias generator that wakes after the supply), the
       folded-cascode outputs float to mid-supply, both output devices turn fully on and the
       macro draws 2637 uA at tt.
     - high
     - A bias-present sense in atrestboost_bias, an ibias copy (1:1) against four 0.3/100 um
       PMOS leaks of about 75 nA, drives the line unbiased. It clamps gp to vdd, gn to vss and
       the two class-AB gate lines in atrestboost_output, and the boost line to vss in
       atrestboost_bias. The class-AB gates must be clamped too, or the clamps fight through
       Mabp (doc/failures.rst).
     - The project's own rows bias_absent (at most 1 uA), bias_late and bias_early (at most
       100 us from the late ibias or supply to 2 mV), each range, every corner
       (benches/bias_order.sp).
   * - R7
     - Near a rail one sense pair starves, its comparator node recovers through a few nA, and
       the boost stays on for 35 to 90 us after the output has settled.
     - high
     - A standing bleed of 3/8 of the tail in each sense branch, 2.25/8 um (NMOS) and 4.5/8 um
       (PMOS), large enough in area that the threshold mismatch of the two bleeds cannot hold a
       flag at a rail, with the comparator sources cut from 1.6 to 1.4 times the loads. A
       quarter of the tail at 0.75/4 um failed on the extracted core. The PMOS pair's comparator
       nodes are clamped at two diode drops (M45 to M48), so the starved pair at the high rail
       recovers from about 1.5 V instead of vdd (doc/failures.rst).
     - The project's own row release_rail (release after settling at a rail over that at
       mid-supply, at most 1.2) and release_lp and release_fast (at most 160 and 30 us, which
       hold the slow decay of R16), each range, every corner (benches/release.sp); release_rail
       is at most 1.03 on the extracted core in the sign-off run.
   * - R8
     - The wake-up bench's 18 mV steps at the dead-zone edge stay unboosted with room to spare;
       at ss_hot near 0.3 V steps up to about 34 mV might stay unboosted and reach 40 us.
     - high
     - `make deadzone` sweeps 10 to 62 mV at each corner and level on the extracted core. The
       first drawn core put the edge at 38 to 54 mV, and the step of 42 mV back to 0.3 V at
       ss_hot settled unboosted in 40.7 us. The selector's m3 tracks now run only where their
       units are, which halves the wiring on its comparator nodes; the edge is now 26 to 42 mV
       and the slowest unboosted step settles in 39.36 us (ss_hot, 38 mV back to 0.3 V). The
       wake-up bench steps by 34, 38 and 42 mV up from 0.3 V, 42 mV at mid-supply and 26, 30
       and 34 mV down from vdd - 0.3 V, each after the previous boost has decayed.
     - wakeup_lp, wakeup_fast, wakeup_lp_corners (at most 39.4 us, ss_hot) and
       wakeup_fast_corners; the sweep's table in doc/corners.rst.
   * - R9
     - A settle or wake-up data file whose output stays at 0.2 V gives a settling time of 0, and
       an empty netlist passed the wake-up row.
     - high
     - Every settling post, the toggle post and the dead-zone sweep fail when a window's final
       output lies more than 10 mV from its drive, or after a kick from its level before the
       kick (measure::check_rest).
     - tests settle-1.4, wakeup-1.4, wakeup-1.5, release-1.3, bias_order-1.2, toggle-1.4,
       deadzone-1.5, core_rest-1.2 and check_rest-1.x.
   * - R10
     - With PDK_ROOT unset, or one mistyped symbol, the leaf netlists lose devices and the
       build passes.
     - high
     - The netlist rule fails on any missing symbol and when the netlist has fewer devices than
       the schematic draws; the Makefile gives PDK_ROOT its default.
     - tests netlist-1.1 to netlist-1.3.
   * - R11
     - A speed change at rest moves the output by 2.44 mV (low power to fast, tt), because the
       segments switch at different instants from speed and its inverse.
     - medium
     - Every range switch follows one internal ramp on a 30 x 30 um capacitor, charged at 25 nA
       and discharged at 50 nA, so the segments change over tens of microseconds and the loop
       follows. At 50 nA both ways the change to fast missed at ss_hot (2.15 mV, toggle bench
       on the extracted core); the fast-range benches rest 200 us, until the slower ramp has
       finished.
     - The project's own rows toggle_to_fast and toggle_to_lowpower, at most 2 mV, every corner
       (benches/toggle.sp): at most 1.48 and 1.36 mV (ss_hot) on the extracted core in the
       sign-off run.
   * - R12
     - At ss_cold idle the NMOS fold drains have 81 mV.
     - low
     - Summing cascodes M11 and M12 widened from 16 to 24 um. A longer ncas diode, a lift
       current into it, and wider cascodes each either squeezed the boosted cascodes at ff_hot
       or brought back the impact-ionisation pole there (doc/failures.rst).
     - The project's own row fold_margin_idle (at least 100 mV) at every corner, on the
       extracted core.
   * - R13
     - The fold mirrors dominate the offset (120 and 100 um2 against the plan's 600 and
       260 um2).
     - low
     - Out of reach with the present range switching after three recorded attempts
       (doc/failures.rst): the NMOS mirror at four times the area moved the output by 10 mV on
       a speed change before the ramp, and by 4.03 and 5.38 mV at ss_hot with it (scratch runs
       of the toggle deck on the schematic); the PMOS mirror at four times the area left the AC
       benches without an operating point. Both stay as they were; the offset row holds.
     - offset at 30 samples in the sign-off run and at 300 samples in `make mismatch`; listed
       in signoff/pending as fold_mirror_area with its best figure.
   * - R14
     - The class-AB reference device Mrefn1 (0.85 um2) spreads the rest power by 1.1 to
       1.7 uW sigma.
     - low
     - Mrefn1 5.2/1.5 um and Mrefp1 11.2/0.7 um, 8 um2 each, with their W/L kept, so the
       output idle current stays near its old value.
     - rest_power_lp over the 30 samples of the sign-off run; `make mismatch` gives a sigma
       of 1.64 to 1.91 uW over 300 samples on the schematic.
   * - R15
     - The Miller capacitors have their bottom plates on gp and gn.
     - low
     - Each capacitor is four 26.5 um units with the top plate on gp or gn and the bottom plate
       on the nulling-resistor node.
     - LVS of the drawn core (the top plate comes first); pm_idle and pm_boost.
   * - R16
     - With 100 kOhm to mid-supply beside the 100 pF, the low-power fall settles in 64 us at tt,
       because the output drifts about 3 mV while the boost decays and the idle loop follows
       slowly.
     - high
     - The decay leak is four devices in series, so the boost decays four times more slowly
       and the drift stays under 1 mV (0.69 mV at tt, scratch run of the settle deck with the
       load on the schematic). The benches rest 400 us (low power) before a step.
     - The project's own rows settle_load_lp_rise and fall and settle_load_fast_rise and fall,
       against the settle rows' limits, every corner (the rload case of benches/settle.sp).
   * - R17
     - At ss, 3.6 V, 85 C (bcs passives) the gain and stability benches print figures from an
       operating point that does not regulate (phase margin 90.5 deg, gain 40 dB).
     - high
     - Every AC and noise bench writes its operating point and its post fails unless out is
       within 5 mV of inp, the flags are in the state the bench expects and the supply current
       is in its range. The loop is closed through the AC injection source, the operating
       point comes from a 600 us transient of a decoupled supply (gmin and source stepping fail
       on the extracted core), the core-level lines carry nodesets, and the analysis keeps the
       point that it used (keepopinfo), so the check reads exactly that point.
     - tests operating_point-1.x and 2.x; `make crossings` at ss_hot_high_bcs and ss_cold_high,
       where the operating-point transient needs 0.5 us steps (doc/corners.rst).

The plan's noise formula was low by a factor of 2 in power. The output noise power of the
follower is n kT NF/Cc, which the noise row checks with .noise. The FCS takes its attack and its
decay from two paths, a switched diode for the attack and a leak for the decay, because one
diode-loaded hold node cannot give both.

The FCS decay was planned at 5 to 20 us (low power) and 1 to 3 us (fast). R16 makes it four
times slower, so it is the project's own target now, and the rows that depend on it (the settle,
load, wake-up and release rows) judge it.

The plan's change for loads to 1 nF, supply rejection and integration views was reviewed in turn
(R18 to R23), with a small-signal model of the drawn topology and a short Icarus test; the failing
cases below are the review's figures, not the project's runs. The change itself is not built: there is
no load pin and no supply-rejection analysis, and the model has one power-pin variant. Where a
finding's rows wait for that change, the last column says so, and names what runs today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With each Miller capacitor returned from out to the source of its summing cascode, out
       follows the mean of pcas and ncas, and pcas is a diode from vdd: supply ripple reaches
       out at -13.9 dB at 10 kHz and -6.1 dB at 70 kHz, with a resonance of +7 dB at 365 kHz
       (tt, low power, 100 pF).
     - high
     - Cascoded Miller compensation is not adopted; the core keeps Miller capacitors from gp
       and gn to out through the rhigh nulling resistors. Supply rejection is to start from an
       analysis of the extracted core, each attempt kept in doc/failures.rst.
     - Not yet covered: the supply-rejection rows (at least 20 dB from 10 Hz to 1 MHz, both
       ranges, every corner) and their AC analysis are not built, and the project records no
       supply-rejection figure of this core.
   * - R19
     - With cascoded Miller compensation each cascode's noise reaches out flat above
       gm_c / Cc: 190 uVrms, or 152 uVrms at the current that the pole rule needs, against the
       locked 100 uVrms (tt, low power, 100 pF).
     - high
     - The compensation is unchanged, so no cascode term enters the noise budget. A change of
       the compensation keeps the noise row, and raises gm_c without the fold current if
       cascoded Miller is tried.
     - The noise row, both ranges, every corner, extracted: at most 55.7 uVrms (low power) and
       54.9 uVrms (fast), both at ff_hot, in the sign-off run.
   * - R20
     - With cascoded Miller compensation at 1 nF (low power), gm_c / Cc is a lone pole: the
       phase margin reads 87 deg while the gain margin is 3.7 dB, and a small step overshoots
       5 percent and settles to 0.2 percent in 122 us instead of 42 us.
     - high
     - The stability benches are to print the gain margin, with own rows of at least 10 dB at
       10 and 200 pF and at 1 nF, and the 1 nF case is to be judged on steps as well as
       margins. Neither is built, nor the load pin that the 1 nF rows need.
     - Not yet covered: no gain-margin or 1 nF row exists. 1 nF stands only in the datasheet's
       application note, phase margin and one 1 V step at tt (`make plots`, extracted), with
       no limit.
   * - R21
     - With capacitors on the cascode sources, which move 70 to 414 mV at 8 to 64 times the
       current, out is pulled 9 to 30 mV at the boost's attack and moves 1.8 to 2.7 mV on a
       speed change at rest (tt).
     - medium
     - No capacitor sits on a cascode source and none is switched: the Miller capacitors join
       gp and gn to out, and their matched swings cancel the charge. The load pin's extra
       units, with free plates held at the voltage that they meet when switched in, are not
       built.
     - toggle_to_fast and toggle_to_lowpower (at most 1.48 and 1.36 mV, ss_hot), the release
       and wake-up rows, every corner, extracted, in the sign-off run. The toggle rows for the
       load pin are not built.
   * - R22
     - In Icarus a supply1 net on an input real port reads 1.0 V, so the model's bias-present
       test never passes and out stays at 0 V; a one-bit port reads a real 3.6 V as 0; a stop
       for a supply below range would end every chip run whose supply ramps from 0 V.
     - medium
     - Not built. model/atrestboost.sv has one power-pin variant, real vdd and vss under
       USE_POWER_PINS, and its bias-present test asks for more than 1 V between them, so a
       supply1 net would leave out at its value (read from the source, not run). The two port
       variants and the warning below range are to follow.
     - Not yet covered: the model's testbench (`make model`, bench model_testbench) runs only
       without power pins.
   * - R23
     - The change's new rows add about 30 AC and 10 settling runs, 2.7 minutes on 8 cores,
       when 2 minutes remain of the 30; removing the nulling resistors would remove the part
       that the Miller-resistor fault patches.
     - low
     - The nulling resistors stay with plain Miller compensation, and
       tests/faults/miller_resistor_to_ground.patch keeps its part. No new row is added yet, and
       the long benches are not shortened.
     - Not met: the clean-clone .ci/run took 28 min 10 s on 8 cores when these rows were
       written, within the 30 minutes that CI aims at but over the 25 minutes that the change
       asks for.
