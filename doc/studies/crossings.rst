Crossings of the specification's ranges
=======================================

The locked corners move the passives with the transistor extremes in one way only: low at ss_cold and ff_hot, high at ss_hot and ff_cold. The specification's ranges also allow the other way, and ss or ff transistors with either passive extreme at 27 C. This study runs each block's shortest bench once at those eight crossings, outside CI.

Running the study
-----------------

::

    make all
    bash doc/studies/crossings/run.sh 4

doc/studies/crossings/rectifier.toml and detector.toml include the sign-off configurations and add eight corners: ss_cold_high, ff_hot_high, ss_hot_low and ff_cold_low (each extreme with the passives opposite to the locked corner), and ss_27_low, ss_27_high, ff_27_low and ff_27_high. run.sh runs ``signoff sim`` once per block and corner, one core each, into build/crossings/.

- The rectifier runs its startup bench on the extracted layout at 350 mV and 900 MHz into its default load. The bench's warm run starts from the start table, which holds only the locked corners, so the study's bench ``startup_crossing`` passes ``--nearest-start``: the warm run starts from the table's corner of the same process and temperature, or from tt at that temperature (tests/test_benches.py). The study configuration reads the locked rows startup_t90 (t90 at most 50 us) and vout_900 (at least 1.0 V) from that bench as crossing_t90 and crossing_vout. vfinal is the warm run's settled output at 900 MHz into the default load, the steady bench's vout there.
- The detector runs its release bench on the extracted layout, with every row that reads that bench.

Figures
-------

The rectifier's figures are from a run of 23 December 2026 on the working tree of the commit that added this note (1 min 56 s at four jobs). The detector's are from a second run of the same day, on the working tree of the commit that added its layout, where the rectifier's figures came out the same to the last digit shown.

.. list-table:: Rectifier, extracted, startup bench
   :header-rows: 1

   * - Crossing
     - t90 (at most 50 us)
     - vfinal (at least 1.0 V)
   * - ss_cold_high
     - 9.17 us
     - 1.119 V
   * - ff_hot_high
     - 8.58 us
     - 1.898 V
   * - ss_hot_low
     - 7.62 us
     - 1.651 V
   * - ff_cold_low
     - 6.05 us
     - 1.416 V
   * - ss_27_low
     - 7.44 us
     - 1.356 V
   * - ss_27_high
     - 9.35 us
     - 1.369 V
   * - ff_27_low
     - 6.31 us
     - 1.652 V
   * - ff_27_high
     - 7.99 us
     - 1.668 V

.. list-table:: Detector, extracted, release bench
   :header-rows: 1

   * - Crossing
     - vrel (0.8 to 1.1 V)
     - hyst (stretch, at least 50 mV)
     - iq (stretch, at most 100 nA)
     - vmax_1v8 (at most 1.95 V)
   * - ss_cold_high
     - 1.015 V
     - 81.8 mV
     - 178 nA
     - 1.739 V
   * - ff_hot_high
     - 0.890 V
     - 116.8 mV
     - 473 nA
     - 1.350 V
   * - ss_hot_low
     - 0.862 V
     - 168.8 mV
     - 336 nA
     - 1.450 V
   * - ff_cold_low
     - 1.016 V
     - 105.7 mV
     - 270 nA
     - 1.705 V
   * - ss_27_low
     - 0.958 V
     - 138.9 mV
     - 285 nA
     - 1.630 V
   * - ss_27_high
     - 0.965 V
     - 152.3 mV
     - 216 nA
     - 1.608 V
   * - ff_27_low
     - 0.961 V
     - 131.8 mV
     - 322 nA
     - 1.578 V
   * - ff_27_high
     - 0.969 V
     - 143.7 mV
     - 244 nA
     - 1.556 V

vmax_3v3 and vmax_5v0 read 3.0 V at every crossing, the top of the ramp.

Reading
-------

Both blocks hold every row at every crossing, except the detector's stretch row quiescent, which is missed at every corner anyway (user guide, Detector). The rectifier's weakest crossing is ss_cold_high at 1.119 V, which agrees with the review run of the extracted rectifier quoted in the issue (1.119 V); the locked ss_cold, with the passives low, reads lower (vout_900 1.107 V in the run that the user guide's second-size table gives). The review's second figure, 13.66% of efficiency at ff, 125 C with the passives high, comes from the steady bench, which this study does not run, because its start table holds no crossing corner. The extracted detector's release lies between 0.862 V (ss_hot_low) and 1.016 V (ff_cold_low), at least 62 mV inside 0.8 to 1.1 V, as at the locked corners (0.854 to 1.023 V after extraction). Its hysteresis is at least 81.8 mV (ss_cold_high). On the schematic the same crossings gave 0.862 to 1.014 V.

What was not run: the steady bench and its efficiency at the crossings, the mismatch samples at the crossings and the detector's fast ramp, whose row is missed at the locked corners already. The study covers each block's shortest bench, so rickl:study:crossings has left signoff/pending.
