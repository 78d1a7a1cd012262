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

Schematics and netlists
-----------------------

The schematics and symbols are in xschem/. ``make netlists`` netlists them with xschem into build/netlist, and ``make cells`` copies the result to cells/, which LVS reads and which you commit. The sign-off's rebuilt check fails when the committed netlist differs from the one just built.

Sign-off
--------

``make test`` runs the unit tests and then ``signoff run`` on signoff/rectifier.toml and signoff/detector.toml. A configuration is signed off only when its last line is ``SIGNOFF PASS``. Items that are not met yet stand in signoff/pending with their reason, and CI prints that list after every run.
