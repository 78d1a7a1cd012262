User guide
==========

Rickl draws SKY130 analog layout from Python parameter sets. You describe a primitive or a block once, as a frozen dataclass in ``rickl/params.py``, and the layout functions in ``rickl/layout/`` turn it into a klayout.db cell. The schematic of each reference cell is drawn separately in xschem, so that LVS compares two independent descriptions. No kit PCell or kit cell is used in any drawing.

Native diode
------------

``native_diode(layout, NativeDiode(w, l, fingers))`` draws a diode-connected sky130_fd_pr__nfet_03v3_nvt. The gates are vertical poly fingers across one horizontal diffusion, so neighbouring fingers share a source or drain strip. Strips alternate between source and drain, starting with a source at the left edge. A poly bar above the diffusion ties every gate, and li1 joins the bar's contacts to the drain strips, which makes the diode connection. The anode bus ``a`` runs on met1 above the bar, the cathode bus ``k`` on met1 below the diffusion, and a substrate tap with its met1 strap ``b`` lies below the cathode bus.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``a``
     - drain and gate (anode)
   * - ``k``
     - source (cathode)
   * - ``b``
     - substrate, through the cell's own p tap

The device is recognised by the kit's Magic extraction from diffusion under poly with NSDM, LVTN, the thick-oxide marker HVI and the native marker LVID (81/60). The cell also draws HVNTM around the n diffusion, as the kit's own output does.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Allowed values
   * - ``w``
     - width of one finger
     - at least 0.42 um
   * - ``l``
     - gate length
     - 0.5 to 0.908 um, the model bins of the device
   * - ``fingers``
     - number of gates
     - a whole number, at least 1

Every length must lie on the 5 nm grid. A value outside its range raises ``ValueError`` that names the field and the range.

Guard ring
----------

``guard_ring(cell, GuardRing(spacing, width))`` returns a new cell that holds ``cell`` inside a closed p-tap ring. The ring lies ``spacing`` outside the wrapped cell's bounding box and carries tap, PSDM, licon, li1, mcon and met1 along its whole length, with contacts on every side. Its met1 is labelled ``vss``. The wrapped cell's port labels are repeated in the new top cell, except its substrate ports (``b`` by default), whose net the ring's ``vss`` becomes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Allowed values
   * - ``spacing``
     - gap between the bounding box and the ring
     - at least 0.27 um (difftap.3)
   * - ``width``
     - ring width
     - at least 0.29 um, one row of licon with 0.06 um of tap on each side

MiM capacitor array
-------------------

``mim_array(layout, MimArray(unit_w, unit_l, rows, columns))`` draws sky130_fd_pr__cap_mim_m3_1 units in parallel. Each unit is a capm rectangle of ``unit_w`` by ``unit_l`` over a met3 bottom plate, with a field of via3 at the minimum pitch that ties the capm to the met4 top plate above it.

The units of one row share one met3 strip, and the columns are 0.84 um apart (capm.2a). Rows keep separate bottom plates 1.2 um apart (capm.2b), so their capm lies 1.6 um apart, which also holds Magic's 1.34 um from capm to another plate. A met3 spine on the right-hand side joins the rows and carries the port ``bot``. The met4 of each column runs up to a 3.5 um met4 feed above the array, which carries the port ``top``. The feed lies at least 1.2 um clear of any met3 in plan, and no met3 runs under any met4 outside the units' own plates, so the top plate, which is the RF side in the rectifier, couples to the bottom-plate wiring only through the capacitor itself. The feed is wider than 3 um because Magic's wide-metal rule (met4.5a) flags the slivers that a narrower feed leaves between two wide columns.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``top``
     - met4
     - capm, the top plate
   * - ``bot``
     - met3
     - the bottom plates

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Allowed values
   * - ``unit_w``, ``unit_l``
     - capm sides of one unit
     - 2 to 30 um, the range of the kit's MiM generator
   * - ``rows``, ``columns``
     - array size
     - whole numbers, at least 1

The reference cell ``mim_array`` has four units of 11 um by 11 um in two rows and two columns, about 1 pF, the baseline pump and coupling capacitor of the rectifier.

Characterisation of the MiM array
---------------------------------

``make characterise`` extracts the reference array with ``signoff extract`` and runs benches/mim_array_ac.sp on it at tt and 27 C. Three 1 MHz AC drives (top plate alone, bottom plate alone, both plates together) separate the plate-to-plate capacitance from each plate's capacitance to the substrate. The plate-to-plate value must lie within 5% of the hand value, which is the unit count times 2.00 fF/um2 of area and 0.19 fF/um of perimeter (the kit's MiM figures). The bottom plate's capacitance to the substrate is reported and must lie within 25% of the met3 area and perimeter of the drawn cell times the met3 coefficients of the kit's extraction rules (12.37 aF/um2 and 40.99 aF/um).

.. list-table:: Reference array, from ``make characterise`` on 22 December 2026 (ngspice-45, tt, 27 C)
   :header-rows: 1

   * - Figure
     - Value
   * - hand value, 4 x (2.00 x 121 + 0.19 x 44)
     - 1001.44 fF
   * - plate to plate, extracted
     - 1042.00 fF (+4.05%)
   * - top plate to substrate
     - 4.69 fF
   * - bottom plate to substrate
     - 11.16 fF
   * - bottom plate to substrate, met3 estimate
     - 12.71 fF

Note that 47.4 fF of the extracted plate-to-plate value is wiring capacitance, not device capacitance. Almost all of it is met4 over met3 inside the capm outline, which the kit's Magic rules count at 84 aF/um2 although the capm, tied to the met4, lies between the two. The devices alone give 994.6 fF. Circuits that are simulated on the extracted netlist therefore see about 4.8% more MiM capacitance than the units provide, and you should keep that much margin on any row that depends on the pump or coupling capacitance.

Reference cells
---------------

``make gds`` writes the reference cells to build/gds. Each is signed off as a cell of its own by ``signoff run signoff/rectifier.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
   * - ``native_diode``
     - w = 3 um, l = 0.9 um, 2 fingers (the rectifier's baseline device, 6 um in all)
   * - ``native_diode_ring``
     - the reference diode inside ``GuardRing(spacing=0.5, width=0.41)``
   * - ``mim_array``
     - ``MimArray(unit_w=11, unit_l=11, rows=2, columns=2)``

Schematics and netlists
-----------------------

The schematics and symbols are in xschem/. ``make netlists`` netlists them with xschem into build/netlist, and ``make cells`` copies the result to cells/, which LVS reads and which you commit. The sign-off's rebuilt check fails when the committed netlist differs from the one just built.

Sign-off
--------

``make test`` runs the unit tests, ``make characterise`` and then ``signoff run`` on signoff/rectifier.toml and signoff/detector.toml. Each configuration also plants its faults in a copy of the project and must see them caught. The MiM array's fault, tests/faults/mim_spacing.patch, cuts the capm spacing rule in rickl/layout/rules.py to 0.60 um, and DRC must fail on the reference array. A configuration is signed off only when its last line is ``SIGNOFF PASS``. Items that are not met yet stand in signoff/pending with their reason, and CI prints that list after every run.
