Design review
=============

The plan of the rectifier and the detector was read before any design work by reviewers who looked for failures in normal operation, at the limits and in the budgets. Their findings are listed below with the fix that the project took and the test or run that shows it. A finding is marked open until that test exists and runs in CI. No limit of the specification was eased for any of them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 24 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - A settling rule on voltage alone does not bound the error of the steady bench.
     - Stopping when the output moves less than 0.1% in 100 cycles leaves it 4.7% short of its final value while the storage capacitor still carries 18% of the load power. Started at 1.40 V at tt the bench read 1.40 V and 12.8% where the settled figures are 1.545 V and 22.4%. At ff_hot it read 9.1% against 13.6%.
     - high
     - The bench settles on power. The window is accepted only when the storage term is under 1% of the load power and the output drifts less than 0.02% over its 500 cycles, and the storage term is subtracted from the output power. The run starts from node voltages of a coarse transistor-level run.
     - Covered. tests/test_bench_runs.py starts the steady bench on the extracted rectifier at 1.1 and 0.9 times the settled node voltages at tt and requires vout and pce within 0.2% of the run from the settled table. The two shifted starts are not within 0.2% of each other, as the finding asked: their windows read 1.5145 and 1.5109 V, 0.24% apart, because each is accepted a little before the output reaches the settled 1.5133 V from its own side. tests/test_bench_runs.py keeps that comparison as a listed miss (a strict xfail), which does not fail CI. tests/test_benches.py holds the window arithmetic, the credit of the storage term and a case just past each acceptance limit.
   * - 2
     - Measured against the block's own final value, the startup row cannot fail.
     - The output obeys C dV/dt = I(V) - V/RL with a chain current that falls as V rises, so t90 stays under 2.3 RL C (46 us typical, 41 us with low capacitance) however weak the pump. A pump cut to 5% started in about 9 us while its vout fell to 0.833 V at ss_cold.
     - high
     - t90 is taken at 90% of the larger of the block's own final value and 1.0 V, which is never easier. A pump that cannot reach 1.0 V never reaches 0.9 V. Load and storage stay as specified.
     - Covered. The 5% cut of the first patch left the extracted rectifier at 0.947 V at ss_cold, so its startup passed. A sweep of the extracted rectifier at ss_cold (user guide, Faults) set the cut at one 3.5 um unit (2.7%), which settles at 0.861 V. In ``signoff run signoff/rectifier.toml --only faults`` on 23 December 2026, pump_cap_cut_startup was caught by spec:startup_t90 (50.5 us at ss_cold, the output never reaching 0.9 V) and pump_cap_cut_vout by spec:vout_900 (0.861 V at ss_cold). Both entries run in every CI.
   * - 3
     - The cold start of the startup bench begins at the warm values.
     - In ngspice 45 ``uic`` applies the ``.ic`` values, so a cold start run after a warm run in the same deck begins near the final value and t90 reads close to zero.
     - medium
     - Every ``.ic`` value is scaled by a parameter that is 0 for the cold start, and the deck prints vstart.
     - Covered. The startup bench exits non-zero unless vstart is 0 V, and tests/test_bench_runs.py runs it on the extracted rectifier with the scale at 1 and requires the row to go unmet.
   * - 4
     - The CI budget was counted wrong.
     - The per-run times first planned add up to 115 core-minutes, not 50. AM at every corner adds about 29, and faults on one core each run 7 cold starts in series, 29 to 74 minutes at 25 to 10 ps steps.
     - high
     - The PCE window runs at 25 ps or less and everything else at 100 ps. AM runs at tt only. Per-run budgets are 40, 75, 120 and 10 s.
     - Partly covered. The steady window runs at 10 ps, since the extracted rectifier missed the 0.2% step bound at 25 ps (doc/studies/energy_balance.rst), and settling and startup at 100 ps. One extracted steady and one extracted startup run at ss_cold and a whole ``signoff run -j 2`` are timed in the user guide. Open until the am bench exists and its run is timed against 120 s.
   * - 5
     - The Dickson model cannot hold a factor-2 band with raw device values.
     - At tt equation 9 of the front-end paper predicts 4.7 V where the chain gives 1.545 V, and equations 10 to 15 of the semi-passive tag paper give 4 to 11% where the chain gives 22%, because the model has no reverse conduction and no body effect.
     - high
     - Effective Vth, Rs and Cj are fitted once at tt and 1 MOhm. The model then predicts other loads, stage counts and corners within a stated band.
     - Covered on the schematic. tests/test_dickson.py works one point through equations 11 to 15 and holds a load just inside and just past the band, both orders of two loads, a swapped load sense, a factor of 2 and a garbled input. ``make dickson`` compares every output and efficiency that the schematic rows report and lists the misses, which doc/studies/dickson.rst explains.
   * - 6
     - A 1.0 um spacing rule on the RF net fails on the first diode.
     - At l = 0.9 um the first diode's RF drain strap and its n1 source strap lie 0.96 um apart on met1.
     - high
     - The spacing rule applies to RF routing only. Device terminals and MiM plates are left out, and the check says so.
     - Covered. ``make check-layout`` leaves device terminals and MiM plates out of the spacing rule. tests/test_rectifier_layout.py runs it on the rectifier: the clean cell passes, a strap 0.9 um and 0.995 um from the RF riser fails and one at 1.0 um passes, a ring with a gap fails and a bottom plate on the RF net fails. The fault guard_ring_removed is caught by the check in CI.
   * - 7
     - The release margin of the detector at 125 C is 31 to 40 mV, not 60 mV.
     - With R1/R2 = 5.4, Vrel is 0.831 to 0.84 V at 125 C. Comparator offset reaches Vrel multiplied by about 7.4, so 4 to 6 mV of offset fails the release row at the hot corners, which a 27 C Monte Carlo run cannot show.
     - medium
     - R1/R2 of about 5.95 (1.026, 0.970 and 0.874 V), a comparator offset under 10 mV at every corner, and a stretch mismatch row at tt_hot.
     - Met after extraction. R1/R2 is 60/11 = 5.45, centred with the comparator's own offset: the release row reads 0.854 to 1.023 V over the seven corners, release_mc 0.934 to 1.002 V and release_mc_hot 0.826 to 0.898 V over 40 samples on the extracted layout (``signoff run signoff/detector.toml``, 23 December 2026, user guide, Detector). The rows run in every CI on the extracted netlist.
   * - 8
     - The divider draws too much current when hot.
     - Two R1 and one R2 come to 16,400 squares, not 9,000, and res_xhigh_po falls 0.25% per kelvin, so the divider alone draws 107 to 139 nA at 1.2 V when hot.
     - low
     - Size for ff_hot (about 28,500 squares, 0.012 mm2), or trade the stretch row against area and say which. The output is held low below 0.4 V by a long-channel pull-down.
     - Traded and missed. The stretch row quiescent reads 205 to 563 nA after extraction. The two R1 draw 45 nA at tt, and the rest runs through the comparators, whose current was kept for starvation margin (user guide, Detector). The output is held low by a long-channel native pull-down gated by the logic.
   * - 9
     - The kit's pnp_05v5 ignores mult.
     - With mult = 8 on one instance the two branches never cross below 1.3 V.
     - low
     - Branch 2 uses eight separate instances.
     - Covered on the schematic. The generated schematic places the reference pnp_array with eight separate e8 units, and the release row crosses at every corner. tests/test_netlists.py checks the divider and the array's connections.

Cases of the second review
--------------------------

A second reading of the plan raised two cases, each checked by the short runs in doc/studies/second_review.rst. Both held for the plan. The detector's case is covered by its release bench on the extracted layout. The rectifier's case is settled by its port table and a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 26 16

   * - #
     - Case
     - What the runs showed
     - Rule for the block
     - Status
   * - 1
     - The detector can release at a rail of 0.4 to 0.65 V, where its comparator inputs are nearly equal.
     - At -40 C the two inputs stay within 10 mV of each other from 0 V to 0.663 V, so a 10 mV offset toward ``n`` can release the output there, drop it and release it again at 0.934 V. The same offset moves the 125 C release to 0.777 V.
     - ``valid`` stays low until a branch-current detector shows that the PNPs conduct. The release bench fails on any high ``valid`` below 0.8 V, and runs cold mismatch samples and a ramp at the rectifier's own rate.
     - Met after extraction. The conduction comparator holds ``valid`` low until ``p`` lies n Vt ln 3 above ``e8``, and a starved comparator defaults to below-threshold. With a ratio of 1 to 2 and an equal driver, 6 of 40 cold samples released at 0.668 V; the project row release_mc_cold now reads 0.990 to 1.054 V over 40 samples at tt_cold on the extracted layout, and the bench fails any high ``valid`` between 0.1 and 0.8 V. On the fast ramp ``valid`` rose above half a 0.1 V rail through ``MO``'s drain junction until the gate capacitor ``MV`` was added; it now stays low there at every corner.
   * - 2
     - The rectifier needs a DC path through ``rf``, which only an ideal bench source provides.
     - Fed through a 10 pF series capacitor, ``rf`` settles 0.66 V below ground and the output loses 118 mV at ss -40 C (1.029 V left, 2 pF storage, ideal capacitors). A native diode from ground to ``rf`` restores it.
     - ``rf`` needs a DC path to ``vss``, either from the matching network or from a native return outside the cell, and the steady bench also runs behind a series capacitor.
     - Fixed by the port table and a row. The cell keeps ``rf`` free of a return, because with the ideal source of the specification's benches a return inside the cell halves the efficiency (doc/studies/second_review.rst). The port table states that ``rf`` needs a DC path to ``vss`` outside the cell, and the project's own row vout_900_series runs the steady bench behind a 10 pF series capacitor with a native return from ``vss``, at every corner.

Findings of the second round
----------------------------

The plan was read again after the rectifier landed. The findings on the rectifier's fault, on the CI budget and on the committed views are settled here. The detector's findings are met on its extracted layout, except the fast ramp of finding 12.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 24 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 10
     - No device family works at both ends of the detector's rail.
     - Before release the detector is the rectifier's only load, and the rail reached 2.56 V at ff_hot, over the 1.95 V rating of the 1.8 V devices. At ss and -40 C the 5 V devices need 0.69 to 0.92 V of gate drive for 10 nA, so a PMOS-mirror comparator has no headroom at a 1.0 V rail.
     - high
     - Only 5 V-rated and native devices on the rail, or a 1.8 V core behind a clamped supply. The release bench ramps to the highest rail of the extracted rectifier with the detector as its only load.
     - Met after extraction. Only 5 V, 3.3 V native and passive devices sit on the rail, and a 1.8 V low-threshold core runs from a clamped local supply. The highest rail with the detector as the only load lies under 2.53 V (ff_hot, 10 MOhm), and the release bench ramps to 3.0 V: vmax_1v8 reads 1.756 V at most, vmax_3v3 and vmax_5v0 3.0 V. The release row passes at ss_cold (1.011 V).
   * - 11
     - The deeper pump cut would run every startup run to its stop time.
     - A chain that never reaches 0.9 V ran each startup run to 60 us, after its warm run. The faults check runs the seven corners of pump_cap_cut_startup in series on one core, 17 minutes or more.
     - high
     - The startup bench runs the cold start first and stops it at 50.5 us, just past the row's limit. Only when the output reaches 0.9 V does it make the warm run for the final value.
     - Covered. tests/test_benches.py runs the bench's driver on a stand-in chain that never reaches 0.9 V and requires 11 pieces, no warm run and a failing t90, and on one that does and requires the target of its own final value. The fault pump_cap_cut_startup is caught in CI (see finding 2).
   * - 12
     - The fast ramp cannot pass at the steepest slope of the cold start.
     - Near a 0.1 V rail the cold start rises at 0.96 V/us at ff_cold, and the detector did not release by 1.5 V. At the slopes where the rail crosses 1.0 V it released at 1.038 V and 1.079 V with an ideal comparator.
     - high
     - The fast ramp uses the slope of the extracted cold start where it crosses the threshold, at each corner, and divider and comparator delay are budgeted against the margin.
     - Open and missed. benches/release_slopes.csv holds the cold-start slopes (0.12 to 0.44 V/us at 0.80 V). The extracted detector releases at 1.805 to 2.764 V on them (1.869 to 2.683 V on the one-finger schematic), because the divider's 20 MOhm strings and the comparators at 10 to 30 nA lag the ramp; three attempts beyond the built design (smaller pair, half the divider's resistance, a bias boost from the rail, a compensated divider) reached 1.176 to 1.547 V at best (doc/studies/release_fast.rst). Row ``detector:spec:release_fast`` in signoff/pending.
   * - 13
     - The offset gain is 8.0, not 7.4, and mismatch outside the comparator was not budgeted.
     - The PNP's resistance at the crossing is R2 / ln 8, so the rail's gain into v(n) - v(p) is 0.1245. PNP mismatch adds 3 to 5 mV of sigma.
     - medium
     - Comparator, PNP and resistor error together within about 7 mV input-referred over the worst of 40 samples, with the PNP unit fixed first.
     - Met after extraction. The PNP unit is the reference 0.68 um array and R1/R2 is centred for it. Comparator, PNP and resistor mismatch spread vrel with a sigma of 12.7 to 14.8 mV on the extracted layout, about 2 mV at the comparator's input, and all 120 samples lie inside 0.8 to 1.1 V.
   * - 14
     - The rebuilt check compared a view with its own copy.
     - ``make lef`` copied build/lef into lef/ before ``signoff run``, so a stale committed LEF still passed.
     - low
     - Every target that CI runs writes under build/ only. ``make views`` copies netlists and LEF abstracts into cells/ and lef/, and you run it before a commit.
     - Covered. .ci/run runs scripts/committed_tree.sh after ``make`` and ``make test`` and fails when ``git status --porcelain`` shows any change. tests/test_committed_tree.py holds a clean tree, a refreshed view, a new file and a folder outside a work tree.

Findings of the third round
---------------------------

The plan was read a third time after the detector landed, with a two-core CI run of the whole project and a probe of both blocks on one rail. Findings 15 to 18 are settled here, 15 with one held-out point that stays a listed miss. Finding 19 concerns the datasheets, which are not built yet, and stays open until its check runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 24 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 15
     - The detector's model cannot pass its own check, and its delay is never checked.
     - At 125 C the extracted corners read vrel 0.8540, 0.8734 and 0.8737 V and iq 337, 254 and 563 nA, so a temperature law of one set misses by about 10 mV and 38%.
     - high
     - A temperature law for each process and passive corner, fitted at -40 and 125 C with tt at 27 C left out of the fit, the delay fitted on the release_fast ramp, and iq at a second rail.
     - Covered by ``make model-tracking`` in CI (user guide, Behavioural models): vrel and hyst within 5 mV, iq at 1.2 and 1.5 V and the current before release at 0.6 and 0.8 V within 10%, and the rail at release on each corner's fast ramp within 10%, at every corner. tt at 27 C, held out, misses vrel by 12.9 mV and hyst by 21.8 mV, because the extracted thresholds bow in temperature; both misses are listed on ``rickl:check:model_tracking``.
   * - 16
     - Nothing in CI holds the tag's wake-up, and it can chatter.
     - With the core's load switched on by ``valid`` at ss_cold, the rail at 320 mV passes the release unloaded and settles under the falling threshold loaded, so ``valid`` rose and fell every 34.5 us in a transistor-level review run.
     - high
     - A wake-up case with the load switched by ``valid``, judged with the models in CI and at transistor level in a study.
     - Covered by ``make wakeup`` in CI with both models at every corner and the worst cold and hot samples. The detector as built misses it, and the row ``rickl:check:wakeup`` stays listed with its figures until the detector is revised. The transistor-level study doc/studies/system.rst reproduces the chatter at 320 mV and ss_cold (a period of 34.5 us) and finds the lowest waking amplitude at ss_cold at 256.5 mV, so the band runs from 256.5 to between 325 and 330 mV; ``make model-tracking`` compares the models with it.
   * - 17
     - The rectifier model's check passes a model 3 dB off, or wrong between its points.
     - In envelope mode a conductance G draws G A^2 where the carrier draws G A^2 / 2, and one load per corner set cannot separate the open-circuit voltage from the output resistance.
     - high
     - The envelope draws the carrier's mean power, one carrier-mode point in CI, held-out points beside the fitted ones, corner sets at two loads or more, 5 MOhm in the grid.
     - Covered by ``make model-tracking`` in CI: every point of the 53-point table, the nine held-out points, one point on the carrier and one cold start. Tests in tests/test_model_tracking.py give it a model that draws twice its input power, one whose envelope draws G A^2, and the tt grid at mirrored loads, and each fails.
   * - 18
     - The CI budget does not close.
     - Restoring the detector's schematic rows gave about 60 minutes on two cores, and with no fault time at all CI would still take 46.8.
     - high
     - A budget of 50 minutes on two cores with every corner, row, sample and fault kept. The rectifier's schematic rows start from a settled table of the schematic, the pump-cut patch carries the weakened chain's own start rows, and the unit tests run the two shifted steady starts side by side without a third reference run and start the energy check from the schematic's table. The detector's schematic rows run at every corner with the 40 tt samples.
     - Covered. Every issue that adds runs times CI on a clean clone pinned to two cores, and the user guide (Run times) gives that time and where it goes.
   * - 19
     - A datasheet can show plots of another commit, and its time plots need waveforms.
     - With vout_900 at ss_cold moved from 1.107 to 1.060 V, the rebuilt table changes but a committed sweep CSV still shows 1.107 V.
     - medium
     - Each sweep CSV carries the sign-off points that it shares with the table and is compared with the fresh sign-off within 0.5% in CI. Plots against time are drawn at build time from the models.
     - Open. No datasheet is built yet (row ``rickl:view:datasheets``).

Findings from issues
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 24 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 28
     - ``valid`` stays high as the rail collapses.
     - 20 pF discharging into 1 MOhm: no fall at tt, tt_cold, ss_cold, ff_cold.
     - high
     - Bias copies pull ``valid`` and ``o5`` low once their drivers starve.
     - Row power_cycle, every corner, met.
   * - 32
     - Loaded ``valid`` stays high as the rail collapses.
     - 100 fF or 1 pF on ``valid``: no fall at tt, tt_cold, ss_cold, ff_cold.
     - high
     - A capacitor holds the keepers' gate bias.
     - Row power_cycle, 0 to 1 pF, every corner, met.
