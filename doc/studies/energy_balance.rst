Energy balance of the rectifier
===============================

The rectifier turns the power that ``rf`` takes from the source into power in the 1 MOhm load. Everything else is lost in the 15 diode-connected natives, and in a window that is not fully settled, some goes into the capacitors. The steady bench reads the PCE from the source power and the load power alone. The energy check confirms that figure at one point, tt and 900 MHz with 350 mV into ``rf``. It accounts for the source power device by device, and it repeats the window at a finer step. The step comparison also runs on its own, on the extracted rectifier and at any corner, and its results set the window's step limit to 10 ps.

What the check compares
-----------------------

``python3 -m rickl.checks.energy`` runs as the signoff command bench ``energy`` on the schematic. It first calls the steady bench's own loop, so the window is the one that ``steady`` accepts: 100 lead cycles and then 500 carrier cycles at a 10 ps step limit with Gear integration, started from benches/steady_start.csv. It then runs that window again from the same start with every kit terminal probed. Over those 500 cycles it averages:

- ``p_source``, the power delivered into ``rf``: the average of ``-v(rf) i(vsrc)``;
- ``p_load``, the average of ``v(out)^2 / R``;
- ``p_storage``, the storage term C V dV/dt of the steady bench, with the nominal 20.3 pF;
- ``p_devices``, the sum over the 15 transistors of the average of ``v(terminal) i(into terminal)`` at drain, gate, source and body.

``balance_pct`` is 100 (p_source - p_load - p_storage - p_devices) / p_source. The check passes when it is within 2%.

The terminal currents come from 0 V sources that the check puts in series with each terminal of each kit instance. It writes these into probed.spice in the run folder and leaves the cells untouched. This is needed because the kit's nfet_03v3_nvt is a BSIM4v5 device in ngspice 45: ``@m...[id]`` is the channel current alone, and ``[ig]``, ``[is]`` and ``[ib]`` come back as empty vectors, so no saved vector holds the charging currents of the device capacitances. Under ``uic`` a new node without an ``.ic`` would start at 0 V and drain every capacitor behind a probe in the first step, so the check gives each sense node the start voltage of its net.

Capacitors dissipate nothing on average. Their net energy change over the window is the storage term plus a small remainder on the pump and coupling capacitors, and the check prints that remainder as ``p_capacitors``. The acceptance rule bounds it. At both ends of the window ``rf`` crosses zero, so no pump or coupling capacitor holds more than ``vout``. Together they hold 13.9 pF against the 20.3 pF of storage. If the chain drifts in proportion to its output, their energy change is therefore at most 0.69 times the storage term. The rule keeps that term under 1% of the load power, so the remainder stays under 0.69% of the load power, or 0.16% of the source power at this PCE.

Because every kit terminal is probed, the average powers of all elements, capacitors included, add up to ``p_source`` at every sample. The check prints the leftover as ``closure_pct`` and stops with an error if it exceeds 0.01%. A large leftover would mean that a device was missed. The balance therefore measures how much net power the MiM capacitors take beyond the nominal storage term. It is small only when the window is steady and the integrator neither loses nor creates energy in those capacitors. Numerical damping in the transistors' own charges counts as dissipation in ``p_devices``, and the balance cannot see it. The step comparison covers it.

Step comparison
---------------

The check runs the same window again from the same start at half the step limit, 5 ps, and in that run alone it tightens reltol from the default 1e-3 to 1e-5. It prints ``step_ps``, ``fine_step_ps``, ``pce``, ``pce_fine`` and ``pce_step_pct`` = 100 (pce_fine - pce) / pce_fine, and ``p_source_fine`` for reference. The bound is 0.2%, not the 2% of the balance. The steady bench must repeat its PCE within 0.2% when you start it 10% above and 10% below its final value (design review, finding 1). A step error beyond that would be the largest error in the figure, and a 2% bound would let ten times as much through unnoticed. The comparison that led to Gear integration also suggests 0.2%. There, a 5 ps step limit gave the same source power within 0.1%, and since PCE is a ratio of two powers, an error that size in each moves the PCE by at most about 0.2%.

The tighter reltol keeps the fine run's own error out of the comparison. At the default reltol every time point is solved to 0.1% only. Below 10 ps the output then sags over the window, the more so the smaller the step, while at reltol 1e-5 it does not, so the solver's error evidently builds up with the number of steps. The storage term turns negative and the PCE falls as the step shrinks, which is the opposite sign to the step error and could hide it. At 10 ps reltol makes no difference to the PCE, so the bench itself keeps the default. The table of one-off runs under `Step check on the extracted rectifier`_ gives the figures.

Running it
----------

``make energy-balance`` runs::

    signoff sim signoff/rectifier.toml energy --schematic --corner tt --at freq=900e6

It takes about 90 s on one core. No ``[[spec]]`` row uses the bench, so ``signoff run`` never starts it. The check exits 0 when both bounds hold and 1 when either is missed. It exits 2 when it cannot reach a verdict: a missing input or start table, a missing vector, an ngspice error, a closure beyond 0.01%, or no accepted window. ``signoff sim`` reports any non-zero exit and itself exits 1, so the make target fails too. The run folder, build/signoff/rectifier.energy/spec/energy/tt_freq_900000000.0/, holds ``verdict`` (pass, or the reason for the failure or error), probed.spice and the ngspice logs of the steady window, the probed window and the fine run. The check needs ``rf`` fed straight from the source. With ``cseries`` set it stops, because part of the source power would then go to the return outside the cell.

The step comparison alone is the bench ``step`` (``python3 -m rickl.checks.energy --step-only``). It needs no device names, so it runs on the extracted netlist as well as on the schematic, at any corner::

    signoff sim signoff/rectifier.toml step --corner ss_cold --at freq=900e6 -j 1 --out build/step_ss_cold

It prints ``vout``, ``vout_fine``, the step figures above and ``attempts``, and takes about 40 s on one core on the extracted netlist. No ``[[spec]]`` row uses it either. It exits 0 when ``pce_step_pct`` is within 0.2%, 1 when it is not, and 2 when it cannot decide, for the reasons above or because the window's bench.spice has no readable start. The run folder holds ``verdict`` as above.

Figures at tt and 900 MHz
-------------------------

.. list-table:: Figures of ``make energy-balance`` on the schematic, ngspice-45, 23 December 2026
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Note
   * - ``vout``
     - 1.5444 V
     - accepted at the third attempt, storage term 0.13% of the load power
   * - ``p_source``
     - 10.306 uW
     -
   * - ``p_load``
     - 2.3851 uW
     - 23.14% of the source power
   * - ``p_storage``
     - 3.29 nW
     - 0.03%
   * - ``p_devices``
     - 7.9152 uW
     - 76.80%
   * - ``balance_pct``
     - +0.023%
     - limit 2%
   * - ``p_capacitors``
     - 2.38 nW
     - pump and coupling arrays, 0.02%
   * - ``p_storage_probed``
     - 3.29 nW
     - the storage array's probed power, against 3.29 nW from C V dV/dt
   * - ``closure_pct``
     - 6e-7%
     - limit 0.01%
   * - ``pce``
     - 23.174%
     - at 10 ps
   * - ``pce_fine``
     - 23.176%
     - at 5 ps, reltol 1e-5
   * - ``pce_step_pct``
     - +0.011%
     - limit 0.2%
   * - ``p_source_fine``
     - 10.305 uW
     - 0.007% below ``p_source``

The run took 87 s. The start table holds the extracted layout's state, so the schematic needed three windows. At the former 25 ps step limit the same check on 22 December 2026 read a PCE of 23.133% against 23.171% at 10 ps (+0.164%), with the balance at +0.032%. A one-off run of the probed window at 10 ps and 5 ps from the same start showed where that step error sat. The transistors' share of the source power fell by 16.9 nW, which accounted for almost all of the change, while ``vout`` stayed within 2 uV. Gear damping on the pump and coupling arrays was 0.45 nW at 25 ps and 0.04 nW at 10 ps.

Step check on the extracted rectifier
-------------------------------------

Extraction adds capacitance to every node, and with it the step error. The bench ``step`` was run on the extracted rectifier at ss_cold, tt and ff_hot, 900 MHz and 350 mV, on 23 December 2026 with ngspice-45, with ``signoff sim signoff/rectifier.toml step --corner CORNER --at freq=900e6 -j 1 --out build/step_CORNER``. Every run accepted its first window from the start table. The 25 ps runs and the first 10 ps runs were made before the fine run's reltol was tightened, and the 10 ps runs were then repeated with it.

.. list-table:: Step check on the extracted netlist, 900 MHz, ngspice-45, 23 December 2026
   :header-rows: 1

   * - Corner
     - Window step
     - Fine run
     - ``pce``
     - ``pce_fine``
     - ``pce_step_pct``
     - Verdict
     - ``run_time_s``
   * - ss_cold
     - 25 ps
     - 12.5 ps, reltol 1e-3
     - 21.710%
     - 21.882%
     - +0.788%
     - fail
     - 19
   * - tt
     - 25 ps
     - 12.5 ps, reltol 1e-3
     - 22.874%
     - 22.975%
     - +0.441%
     - fail
     - 16
   * - ff_hot
     - 25 ps
     - 12.5 ps, reltol 1e-3
     - 13.524%
     - 13.544%
     - +0.152%
     - pass
     - 17
   * - ss_cold
     - 10 ps
     - 5 ps, reltol 1e-3
     - 21.894%
     - 21.862%
     - -0.148%
     - pass
     - 44
   * - tt
     - 10 ps
     - 5 ps, reltol 1e-3
     - 22.982%
     - 22.963%
     - -0.085%
     - pass
     - 41
   * - ff_hot
     - 10 ps
     - 5 ps, reltol 1e-3
     - 13.544%
     - 13.537%
     - -0.054%
     - pass
     - 45
   * - ss_cold
     - 10 ps
     - 5 ps, reltol 1e-5
     - 21.894%
     - 21.906%
     - +0.054%
     - pass
     - 38
   * - tt
     - 10 ps
     - 5 ps, reltol 1e-5
     - 22.982%
     - 22.990%
     - +0.035%
     - pass
     - 38
   * - ff_hot
     - 10 ps
     - 5 ps, reltol 1e-5
     - 13.544%
     - 13.552%
     - +0.062%
     - pass
     - 38

At 25 ps the PCE reads low at every corner, and the error grows as the chain gets slower, from 0.15% at ff_hot to 0.79% at ss_cold. The output voltage is hardly affected (1.10688 V at ss_cold at both steps).

To see where the PCE converges, the accepted ss_cold window was run again from the same start with ngspice directly, in a copy of the run folder with the step limit and reltol edited in bench.spice (``/usr/bin/time ngspice -b deck.sp``). The CPU times are for the window alone. Some of these runs shared the machine with one other simulation.

.. list-table:: One ss_cold window from the same start, extracted netlist, ngspice-45, 23 December 2026
   :header-rows: 1

   * - Step limit
     - PCE, reltol 1e-3
     - Storage term, reltol 1e-3
     - CPU time, reltol 1e-3
     - PCE, reltol 1e-5
     - CPU time, reltol 1e-5
   * - 25 ps
     - 21.710%
     - +0.24%
     - 4.5 s
     - 21.745%
     - 6.6 s
   * - 12.5 ps
     - 21.882%
     - +0.24%
     - 9.9 s
     -
     -
   * - 10 ps
     - 21.894%
     - +0.24%
     - 11.9 s
     - 21.894%
     - 11.7 s
   * - 5 ps
     - 21.862%
     - +0.04%
     - 23.4 s
     - 21.906%
     - 24.0 s
   * - 2.5 ps
     - 21.787%
     - -0.41%
     - 42.5 s
     - 21.907%
     - 46.7 s
   * - 1.25 ps
     - 21.659%
     - -0.95%, not accepted
     - 79.0 s
     -
     -

At reltol 1e-5 the PCE converges from below, and 10 ps lies 0.06% under the 2.5 ps figure. At the default reltol the output sags over the window once the step is below 10 ps. A second 2.5 ps window, run on from the end of the first, sagged at the same rate (storage term -0.40%), so the sag does not die out. Note that a step limit below 10 ps therefore needs a tighter reltol as well, because a smaller step alone makes the figure worse.

Step limit and run time
-----------------------

The window's step limit is 10 ps (``WINDOW_STEP`` in rickl/benches/steady.py), and the window stays at 500 carrier cycles. The worst corner is ss_cold. The runs below were timed with ``/usr/bin/time`` on 23 December 2026 on one core, on the extracted netlist at 900 MHz. Each includes the extraction that ``signoff sim`` makes first.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Budget
   * - ``signoff sim signoff/rectifier.toml steady --corner ss_cold --at freq=900e6 --at cseries=0 -j 1``, ``rf`` fed straight, one window
     - 16.3 s
     - 40 s
   * - ``signoff sim signoff/rectifier.toml steady --corner ss_cold --at freq=900e6 --at cseries=1e-11 -j 1``, behind the 10 pF series capacitor, four windows
     - 72.5 s
     - 40 s
   * - ``signoff sim signoff/rectifier.toml steady --corner ss_cold --at freq=900e6 -j 1``, both runs above
     - 87.1 s
     -
   * - the same command at the former 25 ps step limit
     - 50.0 s
     -

The straight-fed run, which accepts its first window from the start table, is well inside the 40 s budget. The series-fed run of the project's row ``vout_900_series`` starts from the straight-fed state, so it needs four windows and three relaxations, and at 10 ps it exceeds the budget by 32.5 s. The window length was not shortened to make up for it.

Conclusion
----------

At tt and 900 MHz the source power is accounted for within 0.03%. The diodes dissipate 76.8% of it, the load takes 23.1%, and the storage and the other capacitors take the rest. The steady bench's PCE at 25 ps was sound on the schematic, but on the extracted rectifier it read up to 0.79% low (ss_cold), against the 0.2% bound. At 10 ps the step check holds at ss_cold, tt and ff_hot with at most 0.062% against 5 ps, and the PCE lies within 0.06% of the converged ss_cold figure. The steady bench therefore runs its window at 10 ps. One straight-fed extracted steady run at ss_cold takes 16.3 s, while the series-fed run takes 72.5 s, which is over the 40 s budget.
