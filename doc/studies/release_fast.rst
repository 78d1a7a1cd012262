Release on the rectifier's own ramp
====================================

The project row release_fast holds the detector's release inside 0.8 to 1.1 V on a rising ramp at the slope that the extracted rectifier's cold start has near the threshold (benches/release_slopes.csv: 0.122 V/us at ss_cold to 0.441 V/us at ff_hot). The detector as built misses it at every corner. This note gives three attempts beyond the built design, their figures and why the row stays open in signoff/pending.

Running the study
-----------------

::

    signoff sim signoff/detector.toml release_fast --schematic --out build/release_fast_base
    python3 doc/studies/release_fast/variants.py build/release_fast_base --out build/release_fast_study -j 6

variants.py copies each corner's run folder, changes the detector's netlist for each variant, ramps the rail from 0 to 3 V at the corner's slope with a 5 ns step, and prints four rails: where ``v(nn)`` last rises above ``v(p)`` (the divider's crossing), where ``o3`` and ``e3`` last fall through half of ``vloc`` (the main and the conduction comparator), and where ``valid`` first rises through half the rail above 0.1 V. Before the variants it runs the divider alone (both R1, R2 and the PNP array) at ff_hot, with the kit's segments and with ideal 330 kOhm segments that have no capacitance, on the ramp and in a DC sweep. Capacitors that a variant adds are ideal, so a variant shows feasibility only. It is a study, not a check, and has no tests. The table below is from the run of 23 December 2026 on the working tree of the commit that added this note (the built design includes the hold capacitor ``MV``), 3 min 2 s at -j 6.

Attempts
--------

- A, a smaller input pair: 2 um x 1 um against 8 um x 4 um, and the conduction pair at half that width. The pair's gates load ``p`` and ``nn``, which hang from 20 MOhm of R1.
- B, A with a divider of half the resistance: every segment of R1 and R2 half as long, so the ratio stays 60/11. A string's RC grows with the square of its length, so this quarters it.
- C, B with 1 pF from the rail into the bias node ``nb``: on a ramp the capacitor's current adds to the bias of both comparators and vanishes on a slow ramp (1 nA at 1 V/ms). D is the same with 3 pF.
- E, A with 2 pF into ``nb`` and the divider compensated by capacitors across it: 1 pF across each R1 and 60/11 pF across R2, so that the capacitive division equals the resistive one.

.. list-table:: Rail in V at each event, fast ramp, schematic (run above)
   :header-rows: 1

   * - Variant
     - Event
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - as built
     - inputs cross
     - 1.699
     - 1.532
     - 1.604
     - 1.331
     - 1.542
     - 2.026
     - 1.614
   * - as built
     - valid rises
     - 2.341
     - 2.082
     - 2.096
     - 1.869
     - 2.153
     - 2.683
     - 2.009
   * - A
     - inputs cross
     - 1.245
     - 1.180
     - 1.195
     - 1.080
     - 1.185
     - 1.503
     - 1.167
   * - A
     - valid rises
     - 2.544
     - 2.430
     - 2.052
     - 2.243
     - 2.176
     - 2.792
     - 1.938
   * - B
     - inputs cross
     - 1.015
     - 1.048
     - 0.936
     - 1.030
     - 0.934
     - 1.093
     - 0.933
   * - B
     - valid rises
     - 2.577
     - 2.489
     - 2.079
     - 2.279
     - 2.177
     - 2.792
     - 1.952
   * - C
     - inputs cross
     - 0.998
     - 1.030
     - 0.936
     - 1.018
     - 0.936
     - 1.121
     - 0.929
   * - C
     - valid rises
     - 1.176
     - 1.306
     - 1.250
     - 1.279
     - 1.196
     - 1.547
     - 1.293
   * - D
     - valid rises
     - 1.304
     - 1.458
     - 1.173
     - 1.391
     - 1.129
     - 2.699
     - 1.219
   * - E
     - valid rises
     - 1.288
     - 1.372
     - 1.173
     - 1.331
     - 1.140
     - 1.676
     - 1.217

On the slow ramp the release lies at 0.858 to 1.018 V. The divider alone, with the kit's segments, crossed at 1.125 V at ff_hot on the fast ramp against 0.819 V in a DC sweep, and at 0.824 V with the strings' capacitance left out (ideal 330 kOhm segments), so the lag of the divider is the strings' own distributed RC, not the PNPs. The smaller pair and the shorter segments bring the crossing to 0.02 to 0.08 V above the slow release, but the comparators, at 10 to 30 nA of bias, then take another 1.0 to 1.7 V of rail. The bias boost of C brings them to 0.18 to 0.43 V behind the crossing, and its best release, 1.176 to 1.547 V, is still above 1.1 V at every corner. A larger boost (D) and the compensated divider (E) are no better: D's conduction comparator falls only near the top of the ramp at tt_cold and ss_cold and not at all at ff_cold.

Why the row stays open
----------------------

At ff_cold the slow release is 1.018 V and the slope 0.244 V/us, so the divider and both comparators together have about 0.33 us; at ff_hot, 0.89 V and 0.441 V/us, about 0.48 us. A comparator stage that swings about 1 V on 50 fF in 0.1 us needs 0.5 uA, ten to twenty times its bias now, and the divider at that speed needs about a quarter of its resistance again. Both cost quiescent current that the stretch row quiescent (at most 100 nA, missed at 205 to 557 nA) cannot give. Variants B and C change the divider and the pair, so they also need new mismatch samples before they could replace the built design, and none of them reaches the row. release_fast therefore stays in signoff/pending with the built design's figure, 1.869 to 2.683 V.
