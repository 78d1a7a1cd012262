Detector after extraction
=========================

The detector's rows are signed off on the netlist that Magic extracts from its layout. This study sets that netlist's release bench against the schematic's at every corner and takes both netlists apart at tt and ff_hot, to show where each shift comes from.

Running the study
-----------------

::

    make all
    bash doc/studies/detector_extraction/run.sh 4

run.sh runs ``signoff sim signoff/detector.toml release --samples 0`` once on the extracted netlist and once with ``--schematic`` into build/detector_extraction. variants.py then copies the tt and ff_hot run folders, edits their netlists and runs each deck again with ngspice. It reads vrel and the falling threshold with the release bench's own functions. The variants remove every extracted capacitor, set every junction area and perimeter to zero, and set ``nf=1`` in the schematic, which is how the schematic was generated before the layout existed.

Figures
-------

Run of 23 December 2026 on the working tree of the commit that added this study.

.. list-table:: Release bench at every corner
   :header-rows: 1

   * - Corner
     - vrel, schematic
     - vrel, extracted
     - Shift
     - hyst, schematic
     - hyst, extracted
   * - tt
     - 0.9580 V
     - 0.9620 V
     - +4.0 mV
     - 132.9 mV
     - 140.8 mV
   * - tt_cold
     - 1.0100 V
     - 1.0172 V
     - +7.2 mV
     - 88.8 mV
     - 103.3 mV
   * - tt_hot
     - 0.8500 V
     - 0.8540 V
     - +4.0 mV
     - 136.9 mV
     - 144.8 mV
   * - ss_cold
     - 1.0060 V
     - 1.0113 V
     - +5.3 mV
     - 52.8 mV
     - 62.1 mV
   * - ss_hot
     - 0.8660 V
     - 0.8734 V
     - +7.4 mV
     - 168.9 mV
     - 183.0 mV
   * - ff_cold
     - 1.0182 V
     - 1.0232 V
     - +5.0 mV
     - 108.0 mV
     - 118.0 mV
   * - ff_hot
     - 0.8677 V
     - 0.8737 V
     - +6.0 mV
     - 102.6 mV
     - 116.5 mV

iq moves by at most 1.4 nA and vmax_1v8 by at most 2.1 mV.

.. list-table:: Netlist variants
   :header-rows: 1

   * - Netlist
     - vrel at tt
     - hyst at tt
     - vrel at ff_hot
     - hyst at ff_hot
   * - extracted
     - 0.9620 V
     - 140.8 mV
     - 0.8737 V
     - 116.5 mV
   * - extracted, no capacitors
     - 0.9580 V
     - 132.9 mV
     - 0.8688 V
     - 103.7 mV
   * - extracted, no capacitors or junctions
     - 0.9580 V
     - 128.9 mV
     - 0.8660 V
     - 100.9 mV
   * - schematic
     - 0.9580 V
     - 132.9 mV
     - 0.8677 V
     - 102.6 mV
   * - schematic, ``nf=1``
     - 0.9586 V
     - 134.9 mV
     - 0.8900 V
     - 104.9 mV
   * - schematic, ``nf=1``, no junctions
     - 0.9609 V
     - 135.8 mV
     - 0.8915 V
     - 102.4 mV

Reading
-------

Every corner's shift lies under 10 mV. Extraction raises vrel by 4.0 to 7.4 mV and lowers the falling threshold by about as much, so the hysteresis grows by 8 to 15 mV. The wiring capacitance causes both. Without the extracted capacitors the extracted netlist reads the schematic's vrel at tt to the last digit and 1.1 mV from it at ff_hot. The comparators run at 10 to 30 nA, and their outputs carry tens of femtofarads of track, so they answer a few microseconds late, which is a few millivolts of rail at 1 V/ms in either direction of the ramp.

The schematic with one finger per transistor, at the full width, read 0.8900 V at ff_hot, 16.3 mV above the extracted netlist. That shift does not come from parasitics or junctions. It stays with the capacitors removed and with every junction zeroed in both netlists, and it goes once the schematic carries the layout's finger counts. Each finger of the layout is narrower than a one-finger device of the same total width, so the models take other width bins, and at ff and 125 C that moves the balance between each comparator's 1.5-times driver and its mirror. The generated schematics therefore write ``nf`` from ``Mos.fingers``.

Not run: the mismatch samples on the variants, and the fast ramp, whose row is missed on both netlists.
