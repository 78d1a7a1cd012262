Wake-up: a preload and less quiescent current (issue 21, in progress)
=====================================================================

This study records the first revision of the detector toward issue 21: a preload that loads the rail
like the core until ``valid`` rises, and a smaller quiescent current. The revision has not landed in
the product. It stands as a patch, ``doc/studies/wakeup/revision.patch``, against commit 4796280,
because its extracted detector makes ``valid`` cross three times on the ``release_fast`` ramp at tt,
so the model table (``python -m rickl.model.detector_table``) refuses it and the models cannot be
refitted. The detector in ``rickl/params.py`` is the one of 4796280, and every figure of the user
guide is still that detector's.

Why a preload and a current budget
----------------------------------

The project's plan (its section "A detector that wakes the tag once") and findings 20 to 24 of the
fourth design review ask for two things. A preload equal to the core's rated load (1 uA at 1 V) makes the release happen on a
rail that already carries the load, so the rail does not drop when the core takes over. A quiescent
current of at most 160 nA at ss_cold after release raises the loaded rail at 350 mV, since each
100 nA costs about 20 mV of it there (finding 24).

The comparators' local supply carries about nine bias currents: the bias string's own current, and in
each comparator two units in the tail, one in the copy branch and one in the output branch. Three
levers were tried on the schematic.

The candidate
-------------

- Bias: the bias string feeds three diode-connected units (MBA, MBB, MBC, repeated instances), so
  each mirrored unit carries a third of the string's current. The local supply then carries about
  3.7 bias currents instead of 9.
- Loads: the comparators' PMOS loads shrink from W/L 16/4 with four fingers to 8/4 with two, so that
  the slower first stage charges half the gate capacitance and the release on the slow ramp does not
  move up by the comparators' delay.
- Divider: R2 becomes 12 segments of 55.1 um (R1/R2 = 5.33 instead of 5.45), which lowers the cold
  releases and so the worst release that the 350 mV clause compares against.
- Preload: a string of three 39.15 um segments (about 670 kOhm at tt) from the rail to a new net
  vpre, and a thick-oxide switch MPL (nfet_g5v0d10v5, W 20 um, L 0.5 um, four fingers) from vpre to
  vss, gated by o4, which is high at the local supply's level until release and low after it. The
  switch goes off on the same logic edge that raises ``valid``. Three segments put the string's
  ports at opposite ends; two segments of 58.75 um put both ends side by side, and their stacks broke
  met3.2 (spacing 0.19 um).

The runs
--------

All runs were made on 24 December 2026 with ngspice-45, one thread per run, on a work tree of commit
4796280 with the candidate's changes. The schematic runs used
``signoff sim signoff/detector.toml release --schematic --samples 0`` (seven corners, about 20 s on
six cores) and ``--corner tt_cold`` or ``--corner tt_hot`` for the 40 mismatch samples.

.. list-table:: Schematic, release bench, seven corners (vrel in V, hyst in mV, iq in nA at 1.2 V)
   :header-rows: 1

   * - Variant
     - vrel range
     - hyst at ss_cold
     - hyst at ff_hot
     - iq at ss_cold
     - iq at ff_hot
   * - 4796280 as built
     - 0.850 to 1.018
     - 52.8
     - 102.6
     - 234.1
     - 561.8
   * - bias in 3 units, preload, loads 16/4
     - 0.850 to 1.039
     - 101.1
     - 46.8
     - 131.9
     - 441.9
   * - bias in 2 units, preload, loads 16/4
     - 0.849 to 1.028
     - 79.8
     - 100.8
     - 158.6
     - 461.7
   * - bias in 3 units, preload, loads 8/4
     - 0.850 to 1.022
     - 64.8
     - 107.8
     - 131.7
     - 392.4
   * - as above, R2 12 segments of 58.75 um (R1/R2 = 5.0)
     - 0.814 to 1.001
     - 56.2
     - 100.2
     - 132.0
     - 392.3
   * - as above, R2 12 segments of 56.5 um (R1/R2 = 5.2)
     - 0.830 to 1.010
     - 61.4
     - 100.8
     - 131.9
     - 392.4

With the bias in three units and the 16/4 loads, the enable comparator's output e3 stayed between 0.3
and 0.5 V at ff_hot after release, because its output branch carries a third of the current against
the same leakage; the falling threshold then rose to 0.907 V and the hysteresis fell to 46.8 mV. The
8/4 loads restore it. Two bias units leave 158.6 nA at ss_cold, too close to the 160 nA budget.

.. list-table:: Schematic, 40 mismatch samples (worst vrel in V)
   :header-rows: 1

   * - Variant
     - tt_cold, greatest
     - tt_hot, least
   * - 4796280 as built
     - 1.046
     - not run
   * - bias in 3 units, preload, loads 16/4
     - 1.0655
     - not run
   * - bias in 3 units, preload, loads 8/4
     - 1.0584
     - not run
   * - as above, R1/R2 = 5.0
     - 1.026
     - 6 of 40 samples release under 0.8 V
   * - as above, R1/R2 = 5.2
     - 1.038 (39 of 40; sample 29 stopped on an ngspice error in the preload string's body source)
     - 0.806

The ngspice error of that one sample ("0, -inf out of range for -" in the body resistor of XRP's third
segment) came once in about 300 schematic runs of the candidates. The logs of the second extracted run
below hold no such line; those of the first were overwritten by the second and were not searched. It
is not explained yet.

Preload current
~~~~~~~~~~~~~~~

The rail current on the slow ramp 5 mV below the release, preload and the detector's own current
together, against the core's 1 MOhm at the release rail plus the detector's current after release, on
the schematic with two preload segments of 58.75 um (the same resistance as three of 39.15 um): tt
1191 nA against 1047, tt_cold 1234 against 1089, tt_hot 1123 against 980, ss_cold 1394 against 1086,
ss_hot 957 against 955, ff_cold 1092 against 1093, ff_hot 2637 against 1173. The preload therefore
matches the core at the high-resistance corners and exceeds it elsewhere, which turns the hand-over
into a rise of the rail; it costs some of the lowest waking amplitude. The figures include the ramp's
capacitive current (about 1 V/ms into the rail's capacitance), which was not separated.

Extracted
~~~~~~~~~

``signoff run signoff/detector.toml`` on the candidate (R2 of 55.1 um) passed lock, lef, rebuilt,
lvs, pex and drc. Its rows after extraction:

- release 0.851 (tt_hot) to 1.025 V (ff_cold), met at every corner;
- release_mc at tt 0.927 to 1.002 V, release_mc_hot 0.805 to 0.890 V, release_mc_cold 0.984 to
  1.053 V, all met; the worst cold sample (1.0528 V) is 0.9 mV under that of 4796280 (1.0537 V);
- hysteresis 81.5 (ss_cold) to 196.1 mV;
- quiescent 111.0 (ff_cold) to 393.8 nA (ff_hot), 131.5 nA at ss_cold, within the 160 nA budget;
  the stretch row's 100 nA is missed at every corner;
- vmax_1v8 at most 1.774 V; vmax_3v3 and vmax_5v0 3.0 V;
- release_fast: at tt ``valid`` crosses half the rail three times on the way up, at 1.099, 1.474 and
  2.471 V, so the bench gives no value there. 4796280 released once on that ramp at every corner.

The run was stopped in its faults check, after the spec check; the divider fault's patch of the
candidate (R2 from 12 to 7 segments) is in the revision patch but was not run. The same candidate with
R2 of 56.5 um gave release_mc_hot a sample at 0.795 V, under 0.8 V, which is why R2 was shortened.

What is not done
----------------

- The triple crossing on the ``release_fast`` ramp at tt. The ramp is the rectifier's own cold start,
  so a toggling ``valid`` there is a fault of the tag, not only of the out-of-reach row. The slower
  comparators (a third of the bias) are the likely cause; it was not analysed.
- The model table, the refit (the pre-release current needs a point near the release, because at
  ss_cold the candidate draws 172 nA at 0.8 V and about 1.39 uA just under the release at 0.996 V,
  which a line through 0.6 and 0.8 V cannot carry), the tracking check and the wake-up row.
- The statement of the core that the detector serves (current step and switched capacitance) and its
  wake-up cases, and the transistor-level system study.
- The 350 mV clause: from finding 24's 20 mV per 100 nA, the candidate's 102 nA less at ss_cold would
  raise the loaded rail by about 20 mV, to about 34 mV over the worst cold sample; this is an estimate,
  not a run.
