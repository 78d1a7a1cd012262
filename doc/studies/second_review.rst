Second review of the detector and the rectifier
================================================

The detector compares two PNP branches fed from the rail, and the rectifier is a chain of diode-connected natives driven from ``rf``. Neither block is built yet. A second reviewer read the plan and raised two cases without simulating them. The two decks in doc/studies/second_review/ are the shortest runs that settle each case, and this note gives their figures.

Both decks use ideal resistors and capacitors, so they show feasibility and are not sign-off benches. The transistors come from the kit's combined library, which you load as ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``. ngspice expands ``$PDK_ROOT`` from the environment, so the decks hold no local paths.

Running the studies
-------------------

You reproduce every figure below with ``doc/studies/second_review/run.sh``. It takes ``PDK_ROOT`` from the environment (``/opt/pdk`` if unset) and writes one folder per run under ``$RUNS_DIR``, or ``build/second_review_runs`` below the folder you run it from. Each folder holds the deck as run, a ``.spiceinit`` that sets one thread, a fixed seed and the ``hsa`` compatibility mode, the ngspice log and ``figures.txt``. No element in either deck draws a random number.

The rectifier deck is committed at ss and -40 C. For the tt run at 27 C, run.sh copies it and replaces the section name on the ``.lib`` line and the ``.temp`` line, and it stops if either replacement is missing. The whole script takes under a minute, with at most two ngspice processes at a time.

Detector release at low rails
-----------------------------

Branch 1 runs from the rail through R1 to node ``p`` and one diode-connected sky130_fd_pr__pnp_05v5_W0p68L0p68 to ground. Branch 2 runs from the rail through R1 to node ``n`` and then through R2 to eight such units in parallel. The kit's PNP subcircuit ignores ``mult``, so the eight units are eight instances. R2 is 4.4 MOhm and R1 is 5.95 times R2. The output is released when ``v(n)`` rises above ``v(p)``. Below that point ``v(p) - v(n)`` is positive at every rail of the sweep, so a comparator offset that favours ``n`` is the wrong direction and releases early.

case1_detector.sp sweeps the rail from 0 to 1.5 V in 1 mV steps at tt and at -40, 27 and 125 C. Below the release the differential is under 10 mV in two bands. The low band runs from 0 V up to the window top, and the near band runs from the offset release up to the ideal release. A comparator with 10 mV of offset toward ``n`` releases in the low band, falls again above it and releases a second time at the offset release.

.. list-table:: Figures of case1_detector.sp, made by ngspice-45 on 22 December 2026
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - Release, ideal comparator (``vrel``)
     - 1.017 V
     - 0.958 V
     - 0.859 V
   * - ``v(p) - v(n)`` at a rail of 0.40 V
     - 0.07 mV
     - 0.74 mV
     - 38.92 mV
   * - at 0.50 V
     - 0.12 mV
     - 11.65 mV
     - 37.28 mV
   * - at 0.60 V
     - 1.34 mV
     - 29.34 mV
     - 29.37 mV
   * - at 0.65 V
     - 7.19 mV
     - 30.00 mV
     - 24.34 mV
   * - at 0.70 V
     - 18.37 mV
     - 27.55 mV
     - 18.90 mV
   * - at 0.80 V
     - 22.58 mV
     - 18.53 mV
     - 7.20 mV
   * - Peak of ``v(p) - v(n)``
     - 23.72 mV at 0.762 V
     - 30.23 mV at 0.632 V
     - 39.52 mV at 0.430 V
   * - Top of the low band under 10 mV (``window_top``)
     - 0.663 V
     - 0.493 V
     - 0.233 V
   * - Release with 10 mV toward ``n`` (``offset_release``)
     - 0.934 V
     - 0.876 V
     - 0.777 V
   * - Emitter of one unit at 20 nA (``emitter_20n``)
     - 0.772 V
     - 0.637 V
     - 0.427 V

The case holds. At -40 C one unit needs 0.772 V for 20 nA, and both branches carry so little current up to about 0.65 V that ``p`` and ``n`` stay within 10 mV of each other from 0 V to 0.663 V. With the output held low below 0.4 V by its pull-down, a 10 mV offset toward ``n`` can release the output anywhere from 0.4 to 0.663 V, drop it again and release it at 0.934 V. The largest differential below the release is only 23.7 mV at -40 C, so an offset above that never lets the output fall again. The same offset also moves the 125 C release to 0.777 V, below the 0.8 V limit of the release row. The ideal-comparator releases sit 9 to 15 mV below the values in the plan. The design must not let the comparator alone decide below about 0.7 V. Either the output is gated by a second condition that stays low up to that rail at -40 C, or the comparator gets a built-in offset toward holding that is larger than its worst random offset, with R1/R2 retuned so the release stays between 0.8 and 1.1 V. Either way, simulate the real comparator on a slow ramp from 0 V at -40 C, because its output at rails of 0.4 to 0.7 V is set by how it behaves without headroom as much as by its offset.

DC path through the rectifier input
-----------------------------------

The chain has 15 diode-connected sky130_fd_pr__nfet_03v3_nvt, each w = 6 um in two fingers at l = 0.9 um, body at ground. Diode 1 has its drain and gate at ``rf`` and its source at ``n1``, each later diode continues from the node before, and ``n15`` is ``out``. Nodes ``n1``, ``n3`` and the other odd nodes carry a 1 pF pump capacitor to ground, the even nodes a 1 pF coupling capacitor to ``rf``, and ``out`` carries 2 pF of storage and the 1 MOhm load. Every diode carries the load current, and it all enters through ``rf``.

The deck gives each native the drain and source junctions of the drawn 0.29 um contact strips, with the anode strip in the middle (ad = 0.87 um2, pd = 6.58 um). Set them whenever you study the input, because the kit's defaults of zero area and perimeter understate the drain junction that this case turns on.

case2_rectifier.sp drives four copies of the chain from one 900 MHz source of 350 mV amplitude, with ``.option method=gear``, a 100 ps step limit and 8 us of run. Variant a takes the source straight into ``rf``. Variant b feeds ``rf`` through a 10 pF series capacitor, so ``rf`` has no DC path. Variant c adds a native diode of the same size from ground to ``rf``, and variant d adds 100 kOhm from ``rf`` to ground. The 2 pF storage lets the output settle within the run. Averages are taken over the last 100 carrier cycles.

.. list-table:: Figures of case2_rectifier.sp, made by ngspice-45 on 22 December 2026
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Variant
     - ``vout``, ss -40 C
     - ``v(rf)``, ss -40 C
     - ``v(n1)``, ss -40 C
     - ``vout``, tt 27 C
     - ``v(rf)``, tt 27 C
     - ``v(n1)``, tt 27 C
   * - a, source into ``rf``
     - 1.147 V
     - 0.000 V
     - 0.136 V
     - 1.542 V
     - 0.000 V
     - 0.142 V
   * - b, 10 pF series, no DC path
     - 1.029 V
     - -0.658 V
     - -0.541 V
     - 1.342 V
     - -0.610 V
     - -0.526 V
   * - c, as b with a native from ground
     - 1.158 V
     - 0.192 V
     - 0.308 V
     - 1.566 V
     - 0.210 V
     - 0.350 V
   * - d, as b with 100 kOhm to ground
     - 1.120 V
     - -0.117 V
     - 0.025 V
     - 1.494 V
     - -0.157 V
     - -0.025 V

In variant b the lowest ``v(rf)`` over the last 100 cycles is -1.005 V at ss -40 C and -0.957 V at tt 27 C. The output lost against variant a is 118 mV at ss -40 C and 200 mV at tt 27 C, and 27 mV and 48 mV with the 100 kOhm return.

The table below gives ``vout`` averaged over the 100 cycles before 6, 7 and 8 us. Between 7 and 8 us no output moves more than 3.2 mV, the loss of variant b moves less than 1.1 mV, and ``v(rf)`` of variant b moves less than 1 mV.

.. list-table:: Settling of ``vout`` in case2_rectifier.sp, ngspice-45, 22 December 2026
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Variant
     - ss, 6 us
     - ss, 7 us
     - ss, 8 us
     - tt, 6 us
     - tt, 7 us
     - tt, 8 us
   * - a
     - 1.1415 V
     - 1.1453 V
     - 1.1474 V
     - 1.5363 V
     - 1.5403 V
     - 1.5423 V
   * - b
     - 1.0238 V
     - 1.0273 V
     - 1.0290 V
     - 1.3395 V
     - 1.3416 V
     - 1.3425 V
   * - c
     - 1.1516 V
     - 1.1555 V
     - 1.1575 V
     - 1.5596 V
     - 1.5639 V
     - 1.5662 V
   * - d
     - 1.1149 V
     - 1.1186 V
     - 1.1204 V
     - 1.4853 V
     - 1.4912 V
     - 1.4943 V

The case holds in kind but the loss is smaller than the review expected. Without a DC path ``rf`` settles about 0.66 V below ground at ss -40 C and swings down to -1.0 V, where the drain junction of diode 1 to the substrate, the only DC path into ``rf``, conducts on every cycle. ``n1`` falls by 0.67 to 0.68 V, but the output loses only 118 mV at ss -40 C and 200 mV at tt 27 C. The chain recovers most of the shift on its way to ``out``, and these runs do not separate how. At ss -40 C that leaves 1.029 V, 29 mV above the 1.0 V limit of the vout_900 row before extraction, and a substrate junction that is forward biased at the carrier rate. If the matching network puts a capacitor in series with ``rf``, the design must give ``rf`` a DC return. A native diode from ``vss`` to ``rf`` of the same size as the chain's does this and gains 10 mV at ss -40 C and 24 mV at tt 27 C over direct drive. A 100 kOhm resistor is the weaker choice, since it still costs 27 and 48 mV and dissipates RF power.

Return inside the cell
----------------------

case2_return_in_cell.sp asks whether the return belongs inside the cell. It runs the same chain at tt and 27 C three ways: (a) driven straight from the ideal source, (c) behind a 10 pF series capacitor with a native return from ground to ``rf``, and (e) driven straight with the same return across the source. Input power is the average of ``-v(src) i(vsource)`` over the last 100 cycles of 8 us.

.. list-table:: Figures of case2_return_in_cell.sp, made by ngspice-45 on 22 December 2026
   :header-rows: 1

   * - Variant
     - ``vout``
     - Input power
     - Efficiency
   * - a, source into ``rf``
     - 1.542 V
     - 11.42 uW
     - 20.8%
   * - c, 10 pF series, return from ground
     - 1.566 V
     - 11.17 uW
     - 22.0%
   * - e, source into ``rf``, return from ground
     - 1.542 V
     - 20.86 uW
     - 11.4%

With an ideal source at ``rf`` the return conducts on every negative half cycle and nearly halves the efficiency, while behind a series capacitor it helps. The rectifier therefore keeps ``rf`` free of a return, and its port table states that ``rf`` needs a DC path to ``vss`` outside the cell.
