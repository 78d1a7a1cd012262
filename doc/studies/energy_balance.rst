Energy balance of the rectifier
===============================

The rectifier turns the power that ``rf`` takes from the source into power in the 1 MOhm load. Everything else is lost in the 15 diode-connected natives, and in a window that is not fully settled, some goes into the capacitors. The steady bench reads the PCE from the source power and the load power alone. The energy check confirms that figure at one point, tt and 900 MHz with 350 mV into ``rf``. It accounts for the source power device by device, and it repeats the window at a finer step.

What the check compares
-----------------------

``python3 -m rickl.checks.energy`` runs as the signoff command bench ``energy`` on the schematic. It first calls the steady bench's own loop, so the window is the one that ``steady`` accepts: 100 lead cycles and then 500 carrier cycles at a 25 ps step limit with Gear integration, started from benches/steady_start.csv. It then runs that window again from the same start with every kit terminal probed. Over those 500 cycles it averages:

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

The check runs the same window again from the same start at a 10 ps step limit. It prints ``pce_25ps``, ``pce_10ps`` and ``pce_step_pct`` = 100 (pce_10ps - pce_25ps) / pce_10ps, and ``p_source_10ps`` for reference. The bound is 0.2%, not the 2% of the balance. The steady bench must repeat its PCE within 0.2% when you start it 10% above and 10% below its final value (design review, finding 1). A step error beyond that would be the largest error in the figure, and a 2% bound would let ten times as much through unnoticed. The comparison that led to Gear integration also suggests 0.2%. There, a 5 ps step limit gave the same source power within 0.1%, and since PCE is a ratio of two powers, an error that size in each moves the PCE by at most about 0.2%.

Running it
----------

``make energy-balance`` runs::

    signoff sim signoff/rectifier.toml energy --schematic --corner tt --at freq=900e6

It takes about 30 s on one core. No ``[[spec]]`` row uses the bench, so ``signoff run`` never starts it. The check exits 0 when both bounds hold and 1 when either is missed. It exits 2 when it cannot reach a verdict: a missing input or start table, a missing vector, an ngspice error, a closure beyond 0.01%, or no accepted window. ``signoff sim`` reports any non-zero exit and itself exits 1, so the make target fails too. The run folder, build/signoff/rectifier.sim.energy/spec/energy/tt_freq_900000000.0/, holds ``verdict`` (pass, or the reason for the failure or error), probed.spice and the ngspice logs of the steady window, the probed window and the fine run. The check needs ``rf`` fed straight from the source. With ``cseries`` set it stops, because part of the source power would then go to the return outside the cell.

Figures at tt and 900 MHz
-------------------------

.. list-table:: Figures of ``make energy-balance`` on the schematic, ngspice-45, 22 December 2026
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Note
   * - ``vout``
     - 1.5441 V
     - accepted at the first attempt, storage term 0.21% of the load power
   * - ``p_source``
     - 10.328 uW
     -
   * - ``p_load``
     - 2.3842 uW
     - 23.08% of the source power
   * - ``p_storage``
     - 4.98 nW
     - 0.05%
   * - ``p_devices``
     - 7.9356 uW
     - 76.84%
   * - ``balance_pct``
     - +0.032%
     - limit 2%
   * - ``p_capacitors``
     - 3.25 nW
     - pump and coupling arrays, 0.03%
   * - ``p_storage_probed``
     - 5.00 nW
     - the storage array's probed power, against 4.98 nW from C V dV/dt
   * - ``closure_pct``
     - 7e-7%
     - limit 0.01%
   * - ``pce_25ps``
     - 23.133%
     -
   * - ``pce_10ps``
     - 23.171%
     -
   * - ``pce_step_pct``
     - +0.164%
     - limit 0.2%
   * - ``p_source_10ps``
     - 10.312 uW
     - 0.156% below ``p_source``

The run took 30 s. A one-off run of the probed window at 10 ps and 5 ps, from the same start, shows where the step error sits. The source power falls from 10.328 uW to 10.312 uW and 10.311 uW. The transistors' share falls by 16.9 nW over the same steps, which accounts for almost all of the change, while ``vout`` stays within 2 uV. Of the 3.25 nW on the pump and coupling arrays at 25 ps, 2.80 nW is their energy change worked out from the node voltages at the window's ends (0.995 pF each). The other 0.45 nW is Gear damping, and it falls to 0.04 nW at 10 ps.

Conclusion
----------

At tt and 900 MHz the source power is accounted for within 0.03%. The diodes dissipate 76.8% of it, the load takes 23.1%, and the storage and the other capacitors take the rest. The PCE of the steady bench at 25 ps is therefore sound. It reads 0.16% low against 10 ps, because Gear damps the transistors' charges at the coarser step, so the figure errs on the safe side. This is inside the 0.2% bound, but the margin is small. The 5 ps run puts the source-power error at 0.17%, more than the 0.1% of the earlier comparison. Capacitance added by extraction will raise it, so run ``make energy-balance`` again on the extracted rectifier. If it fails on the step, lower the window's step limit. The damping falls roughly with the cube of the step (0.45 nW at 25 ps, 0.04 nW at 10 ps on the arrays), so 20 ps about halves it.
