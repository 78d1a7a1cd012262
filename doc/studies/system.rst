The tag's wake-up on one rail
=============================

In the tag, the detector sits on the rectifier's rail and its ``valid`` turns on the core. Each block holds its own rows alone. This study runs both extracted blocks together at transistor level from a cold start, with the core's load switched on by ``valid``, and reads whether ``valid`` rises once and stays high. It runs outside CI, with doc/studies/system/run.sh.

The case
--------

The sine source drives ``rf`` directly, as benches/steady.sp feeds it, at 900 MHz. Every node starts at 0 V (``uic``). The rectifier's ``out`` is the rail and feeds the detector's ``vdd`` through a 0 V source that reads the detector's current. The core is a 1 MOhm load on the rail that the testbench switches with ``valid``. It is a behavioural current ``v(out) / 1 MOhm`` weighted by ``(1 + tanh((v(valid) - v(out)/2) / 5 mV)) / 2``, so it is fully on once ``valid`` stands 10 mV above half the rail and off 10 mV below. A smooth switch keeps the integrator from cutting its step at every edge. It belongs to the testbench and to neither block.

.. list-table:: Elements of the case
   :header-rows: 1

   * - Element
     - Netlist
     - Ports
   * - source
     - ``sin(0 amp 900 MHz)``
     - ``rf``
   * - rectifier
     - extracted (Magic, with wiring capacitance)
     - ``rf``, ``out``, ``vss``
   * - detector
     - extracted, poly segments replaced by the linear stand-in (see below)
     - ``vdd`` (``out`` through the current probe), ``valid``, ``vss``
   * - core load
     - 1 MOhm switched by ``valid`` against half the rail
     - ``out``
   * - reference
     - the rectifier alone with 1 MOhm on ``out`` from the start
     - ``rf``, ``out``

The reference gives the rail of the same rectifier without the detector. Its deck, alone.sp, has the same source, step and amplitude, no detector, and the core load on from the start.

Runs are made at every corner of signoff/rectifier.limits.toml and signoff/detector.limits.toml at 350 mV, and at ss_cold at 320, 325 and 330 mV and at the lowest amplitude at which ``valid`` rises. A crossing of ``valid`` is counted where it passes half the rail while the rail stands above 0.1 V, as on the release bench.

Running the study
-----------------

::

    taskset -c 2,3,4 bash doc/studies/system/run.sh 3

run.sh builds the netlists and layouts, then runs ``signoff sim signoff/rectifier.toml steady --corner tt --at freq=9e8`` and ``signoff sim signoff/detector.toml release --samples 0``, which extract both layouts. It takes the rectifier's extracted netlist from the first run and the detector's, with each corner's header, from the second. The two blocks' headers at one corner differ only in the ``vdd`` and ``freq`` parameters, which no element of the study reads. system.py then runs the cases, at most ``JOBS`` ngspice processes at once with one thread each, in build/studies/system/runs/, one folder per run, and prints each run's figures as it ends. ``python3 doc/studies/system/system.py table`` prints every finished run again. Nothing under build/ is committed.

- system.sp is the deck of the case and alone.sp the reference. system.py writes each run's ``case.spice`` (amplitude, analysis, averaging windows).
- The run is Gear at a 100 ps step limit. The rail and ``valid`` are written on a 10 ns grid, and the settled rail and the detector's current are averaged by ngspice over the last 2 us at the full step.
- ``system.py bisect`` finds the lowest waking amplitude. It takes the lowest amplitude of the runs made so far at which ``valid`` rose and steps down in 10 mV probes, which stop at the first rise, until one stays low for the whole horizon of 150 us. It then splits the bracket with whole 150 us runs until it is 0.5 mV wide, so that the lowest waking amplitude comes with its full run.

One 150 us run of the case takes 15 to 20 minutes on one core. The runs of this study took 4.2 core-hours together, 1 hour 45 minutes on three cores.

The poly stand-in
-----------------

The kit's sky130_fd_pr__res_xhigh_po_0p35 computes its body resistance from its own terminal voltages, and the detector holds 251 segments, so they set the run time. doc/studies/system/poly_linear.spice replaces each segment with one linear resistor equal to the kit's two heads and body at zero bias, and keeps the kit's substrate capacitance at each end. run.sh writes that netlist as detector_linear.spice next to the kit's detector_kit.spice. The stand-in drops the voltage coefficients only. The kit's body has no temperature coefficient in ngspice either (see the user guide, Using the detector in your own design), and the heads' coefficients move a segment by under 40 Ohm of 433 kOhm at 125 C.

Both netlists ran the first 8 us of the ff_hot case at 350 mV, where ``valid`` rises near 5.5 us.

.. list-table:: Stand-in against the kit's model, ff_hot, 350 mV, first 8 us
   :header-rows: 1

   * - Detector netlist
     - ``valid`` rises at
     - Rail at the rise
     - Rail, 6 to 8 us
     - Detector current, 6 to 8 us
     - Wall time
   * - kit's model
     - 5.514 us
     - 1.5888 V
     - 1.6203 V
     - 679.9 nA
     - 702 s
   * - linear stand-in
     - 5.516 us
     - 1.5892 V
     - 1.6203 V
     - 679.7 nA
     - 52 s

The stand-in moved the release by 2 ns and 0.4 mV of rail, within what the 10 ns output grid resolves, and the detector's current by 0.2 nA. It ran 13.5 times faster. Every other run of this study uses it. The check covers one corner and the fast rise of 350 mV; at the slow creep of the ss_cold edge it was not repeated. On the release bench the same substitution, with three resistors per segment, read the kit's vrel within 2.2 mV at every corner (user guide, Using the detector in your own design).

Results
-------

At 350 mV ``valid`` rises once at every corner and stays high, and the rail settles with the core's load on. A rail counts as settled when it moved by less than 0.03 mV/us over the last 4 us. At ss_cold the settled rail, 1.0695 V, stands 58 mV above the release bench's 1.0113 V. Against the rectifier alone, the detector's current costs the loaded rail 37 mV at ss_cold, 64 mV at tt and 124 mV at ff_hot.

The review run of 24 December 2026 kept the load on from the start, at tt, ss_cold, ss_hot, ff_cold and ff_hot. Its rails at 50 us, its detector currents and its rails without the detector agree with the settled figures here to the digits it gave. ``valid`` rises here at a higher rail (1.3336 V at ss_cold against 1.062 V), because the rail carries only the detector until then.

At ss_cold, 330 mV is the lowest amplitude run here at which the tag wakes once. At 325 and 320 mV ``valid`` chatters, and so it does at 257.5 and 256.5 mV, the lowest waking amplitude (see below). The detector's current is its mean over the last 2 us of each run, in whichever state the run ended.

.. list-table:: Crossings of ``valid`` through half the rail, rail and detector current at the end of each run
   :header-rows: 1

   * - Run
     - Length
     - Crossings of ``valid`` (time, rail)
     - Settled rail, load on
     - Detector current
     - Rail without the detector
   * - tt, 350 mV
     - 45 us
     - | rise 10.95 us, 1.5792 V
     - 1.4494 V
     - 333.3 nA
     - 1.5131 V
   * - tt_cold, 350 mV
     - 60 us
     - | rise 16.05 us, 1.4582 V
     - 1.2234 V
     - 225.2 nA
     - 1.2665 V
   * - tt_hot, 350 mV
     - 45 us
     - | rise 7.29 us, 1.6343 V
     - 1.6976 V
     - 442.9 nA
     - 1.7813 V
   * - ss_cold, 350 mV
     - 60 us
     - | rise 18.34 us, 1.3336 V
     - 1.0695 V
     - 179.9 nA
     - 1.1068 V
   * - ss_hot, 350 mV
     - 45 us
     - | rise 9.67 us, 1.6262 V
     - 1.5984 V
     - 329.2 nA
     - 1.6647 V
   * - ff_cold, 350 mV
     - 60 us
     - | rise 14.94 us, 1.5728 V
     - 1.3832 V
     - 262.0 nA
     - 1.4298 V
   * - ff_hot, 350 mV
     - 45 us
     - | rise 5.52 us, 1.5892 V
     - 1.7577 V
     - 706.8 nA
     - 1.8813 V
   * - ss_cold, 330 mV
     - 150 us
     - | rise 20.56 us, 1.2445 V
     - 0.9747 V
     - 158.9 nA
     - 1.0092 V
   * - ss_cold, 325 mV
     - 150 us
     - | rise 21.07 us, 1.2217 V
       | fall 65.00 us, 0.9518 V
       | rise 71.91 us, 1.1291 V
       | fall 110.52 us, 0.9518 V
       | rise 117.42 us, 1.1292 V
     - not settled: 0.9550 V, load on, -0.18 mV/us
     - 142.4 nA
     - 0.9852 V
   * - ss_cold, 320 mV
     - 150 us
     - | rise 21.64 us, 1.1995 V
       | fall 54.24 us, 0.9303 V
       | rise 61.91 us, 1.1156 V
       | fall 88.74 us, 0.9306 V
       | rise 96.41 us, 1.1157 V
       | fall 123.25 us, 0.9306 V
       | rise 130.92 us, 1.1157 V
     - not settled: 0.9370 V, load on, -1.37 mV/us
     - 128.3 nA
     - 0.9613 V
   * - ss_cold, 256.5 mV
     - 150 us
     - | rise 120.67 us, 0.9950 V
       | fall 127.86 us, 0.7762 V
     - not settled: 0.9347 V, load off, +3.50 mV/us
     - 154.2 nA
     - 0.6746 V

Chatter at 320 mV
-----------------

The chatter is reproduced. At 320 mV and ss_cold, ``valid`` rose at 21.64 us with the rail at 1.1995 V and fell 32.6 us later at 0.9303 V, once the core's load had pulled the rail down. It then rose again every 34.50 us, each time at 1.1157 V, and fell each time at 0.9306 V. The review run of 24 December 2026 had reported a rise at 1.200 V, a fall at 0.930 V 33 us later and a period of 34.5 us, so this deck gives the same figures to the digits that run gave.

At 325 mV ``valid`` chatters as well, with a period of 45.5 us, and it falls at 0.9518 V. At the end of the run it was high with the rail at 0.9550 V and falling by 0.18 mV/us. At 330 mV it rose once, at 20.56 us and 1.2445 V, and the rail settled at 0.9747 V with the load on, as the review run had found (one rise, 0.975 V). At ss_cold the upper edge of the chatter therefore lies between 325 and 330 mV.

In both chattering runs the rail falls with the load on towards a level just above the point where ``valid`` falls (0.932 V at 320 mV, about 0.952 V at 325 mV) and creeps onto it. The fall is therefore slow and its rail depends on the amplitude, while each rise after the first comes at the same rail.

Lowest waking amplitude
-----------------------

At ss_cold ``valid`` rises from a cold start down to 256.5 mV, and at 256.0 mV it stays low for 150 us and for 300 us. At every amplitude in the band the detector releases on a rail that creeps up slowly, with the detector as its only load, so the rise comes late: 71.6 us at 260 mV, 95.7 us at 257.5 mV and 120.7 us at 256.5 mV. It also comes at a lower rail than on the release bench, 0.995 to 1.004 V from 256.5 to 260 mV against 1.0113 V at 1 V/ms.

.. list-table:: Runs of the bisection, ss_cold
   :header-rows: 1

   * - Amplitude
     - Run
     - ``valid``
     - Rail at the rise, or at the end
   * - 300 mV
     - probe, 100 us
     - rises at 24.67 us
     - 1.1146 V
   * - 290 mV
     - probe, 100 us
     - rises at 27.00 us
     - 1.0755 V
   * - 280 mV
     - probe, 100 us
     - rises at 30.96 us
     - 1.0418 V
   * - 270 mV
     - probe, 100 us
     - rises at 41.40 us
     - 1.0209 V
   * - 260 mV
     - probe, 100 us
     - rises at 71.57 us
     - 1.0035 V
   * - 250 mV
     - probe, 100 us
     - stays low
     - 0.9703 V, rising 0.12 mV/us
   * - 255 mV
     - whole run, 150 us
     - stays low
     - 0.9935 V, rising 0.01 mV/us
   * - 257.5 mV
     - whole run, 150 us
     - rises at 95.71 us, falls at 104.66 us
     - 0.9980 V
   * - 256.5 mV
     - whole run, 150 us
     - rises at 120.67 us, falls at 127.86 us
     - 0.9950 V
   * - 256 mV
     - whole run, 150 us
     - stays low
     - 0.9971 V, falling 0.13 mV/us
   * - 256 mV
     - whole run, 300 us
     - stays low
     - 0.9972 V, falling 0.01 mV/us

The lowest waking amplitude is the lowest point of the band in which ``valid`` chatters. The rectifier alone gives 0.6746 V into 1 MOhm at 256.5 mV, so the rail collapses as soon as the core's load comes on, and ``valid`` falls 7.2 us after it rose, at 0.7762 V. It rises again only after another slow creep, so a 150 us run shows one period and not three.

The rail at a rise lies a few millivolts under the rail just before it, because the detector draws more while it switches. At 256.5 mV the rail peaked at 0.9994 V and stood at 0.9981 V 1 us before the rise. At 256.0 mV it stood at 0.9971 V after 150 us. A run of 300 us at 256.0 mV kept ``valid`` low throughout, with the rail settled at 0.9972 V, so the edge does not move with a longer run.

In this run the bisection was steered run by run with the same rules as ``system.py bisect``, because the budget did not allow its rounds to wait for each other. The step-down probes started together with the 320 mV run, which showed the first rise within three minutes, and they had a horizon of 100 us. The 250 mV probe was taken as the lower bound, because its rail, 0.9703 V and rising by 0.12 mV/us at 100 us, lay about 30 mV under the rails at which ``valid`` rose. The final bracket rests on whole 150 us runs at both ends. The splitting then ran whole 150 us runs at 255 mV (the middle of 250 to 260 mV), at 257.5 mV before 255 mV had ended, and at 256 and 256.5 mV together. A run at 258.75 mV, started before 257.5 mV had ended, was stopped once 257.5 mV rose, and gives no figure. The 325 and 330 mV runs rose too, so the bracket is the one that the three runs give.

The rail with the core on at the lowest waking amplitude
--------------------------------------------------------

The wake-up row asks where the rail settles with the core on at the lowest waking amplitude. The case ``loaded`` (doc/studies/system/loaded.sp, the case with the core's 1 MOhm on from the start) ran at ss_cold and 256.5 mV for 60 us on 24 December 2026, in 6.1 min on one core. The rail stood at 0.6589 V at 58 to 60 us, still falling by 0.12 mV per 2 us, with the detector drawing 60 nA and ``valid`` low. That is 272 mV under the fall of ``valid`` at 320 mV (0.9306 V), so at this amplitude a core of 1 MOhm can never stay on.

The models against the study
----------------------------

``make model-tracking`` compares both behavioural models with this study in CI, from doc/studies/system/results.csv, which holds the figures above: at 350 mV the time of the first rise of ``valid`` (within 10%) and the settled rail with the core on (within 2%) at every corner, and at ss_cold and 256.5 mV the rail with the core on (within 10 mV). The run of 24 December 2026 gave:

.. list-table:: Models against the study
   :header-rows: 1

   * - Case
     - First rise of ``valid``, models
     - First rise, study
     - Settled rail, models
     - Settled rail, study
   * - tt, 350 mV
     - 8.16 us
     - 10.95 us
     - 1.4481 V
     - 1.4494 V
   * - tt_cold, 350 mV
     - 12.20 us
     - 16.05 us
     - 1.2234 V
     - 1.2234 V
   * - tt_hot, 350 mV
     - 5.15 us
     - 7.29 us
     - 1.6973 V
     - 1.6976 V
   * - ss_cold, 350 mV
     - 13.54 us
     - 18.34 us
     - 1.0678 V
     - 1.0695 V
   * - ss_hot, 350 mV
     - 7.48 us
     - 9.67 us
     - 1.5983 V
     - 1.5984 V
   * - ff_cold, 350 mV
     - 10.16 us
     - 14.94 us
     - 1.3836 V
     - 1.3832 V
   * - ff_hot, 350 mV
     - 3.60 us
     - 5.52 us
     - 1.7577 V
     - 1.7577 V
   * - ss_cold, 256.5 mV, core on
     -
     -
     - 0.6533 V
     - 0.6589 V

The settled rails agree within 0.16% and the loaded rail at the lowest waking amplitude within 5.6 mV. The models' own lowest waking amplitude at ss_cold is 259.0 mV against 256.5 mV here. The first rise comes 23 to 35% early in the models at every corner, which misses the 10%, and those seven misses are listed in signoff/pending. The rail follows the study closely up to the rise (1.4966 V against 1.4896 V at 8 us at tt), so the difference is the detector's delay. Its model is one time constant fitted on the release_fast ramp, on which the overdrive grows to about 1.5 V. On the tag's rail the overdrive stays near 0.5 V, and the comparators take longer: about 8.5 us from the crossing of the release threshold to the rise at tt here, against 6.2 us on the ramp. A delay that follows the overdrive, fitted on a second ramp, is what the model lacks.

The run
-------

The figures are from runs of 24 December 2026 on a work tree of an earlier try whose commits were lost when its machine shut down; its changes landed as commit 4796280. rickl/layout/, rickl/params.py and cells/ of that tree are the ones committed in 4796280 (the earlier try's record), so the extracted netlists are too. The simulator was ngspice-45 with Gear integration at a 100 ps step limit and one thread per run, on cores 2 to 4 of an eight-core machine that ran a CI on two other cores. Every run of the case except the stand-in check used the linear stand-in for the detector's poly segments. The first nine runs (the 100 us probes, the 320 and 325 mV runs and the kit's stand-in check) used ngspice's SPARSE solver and the rest KLU (``.option klu`` in both decks), which is about 18% faster. On the ff_hot stand-in check both solvers printed the same figures to every digit shown.

.. list-table:: Wall time of each run on one core
   :header-rows: 1

   * - Run
     - Length
     - Wall time
   * - tt, 350 mV
     - 45 us
     - 4.5 min
   * - tt_cold, 350 mV
     - 60 us
     - 6.3 min
   * - tt_hot, 350 mV
     - 45 us
     - 4.3 min
   * - ss_cold, 350 mV
     - 60 us
     - 6.3 min
   * - ss_hot, 350 mV
     - 45 us
     - 4.4 min
   * - ff_cold, 350 mV
     - 60 us
     - 6.0 min
   * - ff_hot, 350 mV
     - 45 us
     - 4.6 min
   * - ss_cold, 330 mV
     - 150 us
     - 16.0 min
   * - ss_cold, 325 mV
     - 150 us
     - 18.4 min
   * - ss_cold, 320 mV
     - 150 us
     - 19.4 min
   * - ss_cold, 256.5 mV
     - 150 us
     - 15.4 min
   * - ss_cold, 256 mV (stays low)
     - 300 us
     - 30.8 min
   * - ff_hot, 350 mV, kit's model
     - 8 us
     - 11.7 min
   * - ff_hot, 350 mV, stand-in
     - 8 us
     - 0.9 min
   * - rectifier alone, each run
     - 50 or 100 us
     - 1.0 to 2.2 min

What was run and what was not
-----------------------------

Run: every corner at 350 mV, ss_cold at 320, 325 and 330 mV and at the lowest waking amplitude, each with its reference without the detector, the bisection above and the stand-in check at ff_hot.

Not run:

- run.sh as one piece. Its steps were run one by one as described above, with the bisection steered run by run, so its own path through ``system.py bisect``, the step-down at a horizon of 150 us and the splitting into equal parts, has not run a simulation. A whole study by run.sh at three jobs is estimated at about 2.5 hours, most of it in the bisection.
- The stand-in against the kit at the slow creep of the ss_cold edge, where the release lies 13 to 16 mV under the release bench's. The check covers the first 8 us at ff_hot only.
- A bisection at any other corner, or at a mismatch sample.
- Runs at ss_cold long enough for three periods at the lowest waking amplitude, which would take several hundred microseconds.
