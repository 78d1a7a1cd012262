Dickson model of the rectifier chain
====================================

The rectifier is a chain of N diode-connected sky130_fd_pr__nfet_03v3_nvt (w = 6 um in two fingers, l = 0.9 um) with 1 pF pump and coupling capacitors, driven at 900 MHz. ``rickl/model/dickson.py`` predicts its output voltage and power conversion efficiency with the charge-pump model of "Analysis and design of power efficient semi-passive RFID tag" (Journal of Semiconductors, 2010), section 3, equations 10 to 15. You use it to check reported figures with ``python -m rickl.model.compare FILE``. The model has no reverse conduction and no body effect, so it runs on effective values of Vth, Rs and Cj rather than on the device's own.

The model
---------

The module gives the turn-on angle of equation 15 (``turn_on_angle``), the three loss ratios of equations 12 to 14 (``loss_ratios``) and the efficiency of equation 11, 1 / (1 + eta1 + eta2 + eta3) (``efficiency``). Every argument is in SI units, and a non-physical input (N below 1, a load, Rs, Cj, omega or amplitude that is not positive, Vth at or above the amplitude) raises ``ValueError``.

Equation 15 needs the output voltage, so ``output_voltage`` adds the stage relation

   Vin cos(theta_on) = Vout / N + Vth

in which Vin is the carrier amplitude. The relation is not in the paper's text. It comes from the conduction-angle analysis that equations 12 to 15 assume, where each diode sees the full carrier against a DC step of Vout / N and conducts while the difference exceeds Vth. Substituting Vout = N (Vin cos(theta_on) - Vth) into equation 15 leaves one equation in theta_on, which is solved by bisection. ``predict`` returns the output voltage and the efficiency at one amplitude and frequency.

Transistor-level figures
------------------------

``python -m rickl.model.sweep`` writes and runs its own decks, one folder per run under ``build/dickson_runs/`` (or ``$DICKSON_RUNS``), with at most three ngspice processes at once and one thread each. Each chain deck holds N natives from ``rf`` to ``out`` (body at ground), a 1 pF capacitor from every odd node to ground and from every even node to ``rf``, 2 pF of storage and the load on ``out``, the kit's combined library from ``$PDK_ROOT`` at the process and temperature of the point, ``.option method=gear`` and a 900 MHz sine into ``rf``. The storage is 2 pF rather than 20 pF so that the runs settle quickly. The DC output does not depend on the storage value, only the ripple and the settling time do.

Each point is first run from rest for 7200 carrier cycles at a 100 ps step limit. The run counts as settled when the output, averaged over 10 cycles, moves less than 0.1% over the last tenth of the run and the storage term C V dV/dt is under 1% of the load power. If it is not, the run is continued from its final node voltages for 3600 more cycles, at most six times. The efficiency is then taken from a second run that starts from the settled node voltages (``.ic``) and lasts exactly 500 carrier cycles at a 25 ps step limit. The input power is the average of -v(rf) i(vsrc) over the window. The change of stored energy in every capacitor of the chain over the window, storage included, is added to the load power, because the window run still relaxes by up to 0.08% when it leaves the coarse step. Every point settled within one extension. Over the window the storage term stayed under 0.3% of the load power and the term of all the capacitors under 1.5%.

The same command sweeps one native diode at tt, ss and ff and at -40, 27 and 125 C. It forces 1 uA and 10 uA into the diode (source and body at ground), and the chord through the two points gives a device threshold and series resistance. A second diode, held at 0.1 V reverse bias, gives the anode-to-cathode capacitance at 900 MHz. The sweep writes ``doc/studies/dickson/chain_figures.csv`` and ``doc/studies/dickson/diode_figures.csv``. The run of 22 December 2026 took 134 s on this machine.

Fitted values
-------------

``python -m rickl.model.fit`` fits Vth and Rs so that the model gives exactly the chain's vout and pce at tt, 27 C, 1 MOhm, 15 stages, 900 MHz and 350 mV. Cj is taken from the kit rather than from the chain.

.. list-table:: Fit of 22 December 2026 (``python -m rickl.model.fit``, from the sweep of the same date)
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Value
     - Source
   * - Vth
     - 0.2180 V
     - fitted to vout = 1.54704 V and pce = 23.271% at the fit point
   * - Rs
     - 1613 Ohm
     - fitted with Vth
   * - Cj
     - 2.341 fF
     - one native at tt, 27 C, 0.1 V reverse bias, 900 MHz

The values are kept in ``rickl/model/dickson_fit.json``, together with the lines that name the sweep. They are far from the diode's own chord at tt and 27 C (Vth of 0.0144 V and Rs of 10.0 kOhm), because the effective values take up the reverse conduction and body effect that the model lacks.

Cj was first to be pinned by the chain at 300 and 400 mV, with Vth and Rs still exact at 350 mV. That does not work. The best Cj lies at the lower end of the search grid (0.01 fF), and even there the model misses vout by -26.4% at 300 mV and +18.4% at 400 mV. Between 300 and 400 mV the fitted model's output rises about 12 V per volt of amplitude where the chain's rises 5.3 V per volt. Cj does not enter the output voltage, so no value of it can close that gap. The kit's capacitance is therefore used, and the 300 and 400 mV points stay in the comparison as predictions.

The model reaches other processes and temperatures through the diode table, without a second fit. At each process and temperature the effective Vth moves by the change of the chord threshold against tt and 27 C, and Rs and Cj scale by the ratio of the chord resistance and of the capacitance. Between the swept temperatures the shifts are interpolated linearly, and ``compare`` refuses a process or temperature outside the table.

Error band
----------

A point passes when the model is within 15% of the reported vout and within 25% of the reported pce, both as relative errors of the model against the reported figure. The constants are ``VOUT_BAND`` and ``PCE_BAND`` in ``rickl/model/compare.py``. The band was set after the fit and before any predicted point was compared, and it has not been changed since.

The vout band follows from the fit point. The model is exact there, but a 14% change of drive already moves its vout 19 to 28% away from the chain, so a tighter band would fail on any change that alters the per-stage drive. The band still sits well inside the errors that it must catch. A factor of 2 gives -50% or +100%, and the 250 kOhm and 2 MOhm figures with their loads exchanged give -36.8% and +54.8% on vout. The pce band is wider because the efficiency of the chain varies little. It still catches a factor of 2, but from 250 kOhm to 2 MOhm the chain's pce stays between 19.96% and 23.27%, so no useful pce band can detect a swapped load. The swapped loads are caught by vout.

Comparison
----------

``python -m rickl.model.compare doc/studies/dickson/chain_figures.csv --csv doc/studies/dickson/comparison.csv`` gives the table below. All figures are at 900 MHz, and the conditions that differ from tt, 27 C, 1 MOhm, 15 stages and 350 mV are listed in the first column.

.. list-table:: Comparison of 22 December 2026 (chain figures from ``python -m rickl.model.sweep``, model from ``python -m rickl.model.fit``)
   :header-rows: 1
   :widths: 22 11 11 10 11 11 10 14

   * - Point
     - vout, chain
     - vout, model
     - Error
     - pce, chain
     - pce, model
     - Error
     - Verdict
   * - 300 mV
     - 1.2896 V
     - 0.9356 V
     - -27.5%
     - 22.02%
     - 18.02%
     - -18.2%
     - MISS
   * - fit point
     - 1.5470 V
     - 1.5470 V
     - 0.0%
     - 23.27%
     - 23.27%
     - 0.0%
     - PASS (fit)
   * - 400 mV
     - 1.8172 V
     - 2.1641 V
     - +19.1%
     - 24.16%
     - 26.11%
     - +8.1%
     - MISS
   * - 250 kOhm
     - 1.0921 V
     - 1.1090 V
     - +1.5%
     - 19.96%
     - 15.68%
     - -21.5%
     - PASS
   * - 500 kOhm
     - 1.3265 V
     - 1.3526 V
     - +2.0%
     - 22.44%
     - 19.56%
     - -12.8%
     - PASS
   * - 2 MOhm
     - 1.7536 V
     - 1.6903 V
     - -3.6%
     - 21.99%
     - 26.22%
     - +19.2%
     - PASS
   * - 9 stages
     - 1.2454 V
     - 0.9943 V
     - -20.2%
     - 24.20%
     - 27.78%
     - +14.8%
     - MISS
   * - 13 stages
     - 1.4708 V
     - 1.3699 V
     - -6.9%
     - 24.08%
     - 24.74%
     - +2.7%
     - PASS
   * - 17 stages
     - 1.6095 V
     - 1.7179 V
     - +6.7%
     - 22.23%
     - 21.87%
     - -1.6%
     - PASS
   * - 250 mV
     - 1.0419 V
     - 0.3389 V
     - -67.5%
     - 20.32%
     - 8.15%
     - -59.9%
     - MISS
   * - 500 mV
     - 2.3876 V
     - 3.4059 V
     - +42.6%
     - 25.29%
     - 28.71%
     - +13.5%
     - MISS
   * - tt_cold (tt, -40 C)
     - 1.3010 V
     - 1.0626 V
     - -18.3%
     - 24.13%
     - 17.88%
     - -25.9%
     - MISS
   * - tt_hot (tt, 125 C)
     - 1.8154 V
     - 1.7636 V
     - -2.9%
     - 16.46%
     - 25.90%
     - +57.4%
     - MISS
   * - ss_cold (ss, -40 C)
     - 1.1545 V
     - 0.7507 V
     - -35.0%
     - 22.35%
     - 13.30%
     - -40.5%
     - MISS
   * - ff_hot (ff, 125 C)
     - 1.9210 V
     - 1.8199 V
     - -5.3%
     - 13.94%
     - 27.09%
     - +94.3%
     - MISS
   * - ss_hot (ss, 125 C)
     - 1.6985 V
     - 1.6926 V
     - -0.3%
     - 18.65%
     - 24.64%
     - +32.1%
     - MISS
   * - ff_cold (ff, -40 C)
     - 1.4530 V
     - 1.3426 V
     - -7.6%
     - 25.00%
     - 21.36%
     - -14.6%
     - PASS

The summary is 17 points, 10 misses. The model holds the load sweep and the 13 and 17 stage chains at tt and 27 C, and it holds ff_cold. It does not hold a change of amplitude, a short chain, or any other corner.

Misses
------

- At 300 and 400 mV the model's output moves 12.3 V per volt of amplitude and the chain's 5.3 V per volt, so both points fall outside the vout band.
- At 250 mV the effective Vth of 0.218 V leaves the model only 32 mV of drive per stage, and it predicts 0.339 V, a third of the chain's output.
- At 500 mV the same excess gain puts the model 42.6% above the chain.
- The 9-stage chain gives 138 mV per stage against 103 mV at 15 stages, while the model with one Vth gives 110 mV. The chain's loss per stage falls as it gets shorter, which is what the body effect of the upper stages would do.
- At tt_cold and ss_cold the diode chord moves by +37.8 mV and +63.1 mV from tt and 27 C, but the chain loses only 16.4 mV and 26.2 mV per stage, so the model predicts too low a vout and too low a pce.
- At tt_hot, ss_hot and ff_hot the vout holds within 5.3%, but the model has no reverse conduction. The chain's input power rises from 10.4 uW at tt and 27 C to 20.2, 15.5 and 26.7 uW, while its load power rises only from 2.39 uW to 3.30, 2.88 and 3.69 uW, so the model overstates pce by 32 to 94%.

Running it yourself
-------------------

Run ``python -m rickl.model.sweep`` for both tables (``--only chain`` or ``--only diode`` for one), then ``python -m rickl.model.fit`` and the compare command above. The compare command reads any CSV with the columns corner, process, temp (C), freq (Hz), load (Ohm), stages, amplitude (V), vout (V) and pce (%), skips lines that start with ``#``, prints one line per point and ends with ``<N> points, <M> misses``. It exits 0 whenever it ran, misses included, and non-zero for a missing file, a missing column, a number it cannot read, an empty table or a corner outside the diode data. ``pytest tests/test_dickson.py`` checks the model against one point worked through from the equations step by step in the test, and the pass and miss rules, in under a second.
