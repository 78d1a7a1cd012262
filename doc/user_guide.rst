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
     - 0.5 to 0.905 um, the model bins of the device on the 5 nm grid
   * - ``fingers``
     - number of gates
     - a whole number, at least 1

Every length must lie on the 5 nm grid. A value outside its range raises ``ValueError`` that names the field and the range.

MOS transistor
--------------

``mos(layout, Mos(model, w, l, fingers))`` in rickl/layout/mos.py draws one kit transistor with ``fingers`` gates across a shared diffusion. It uses the native diode's finger drawing (``fingers()`` and ``tap_row()`` in the same module), so both cells place their gates, contact strips, poly bar and body tap the same way. Even strips are sources and odd strips drains. The poly bar's contacts carry the gate on li1 to a met1 pad left of the diffusion, the drain straps rise on met1 to a drain bus above the bar, and the source straps fall to a source bus below the diffusion. A body tap with its own met1 strap lies below the source bus: a p tap for an n device, and an n tap inside the device's own n-well for a p device. ``w`` is the total width and each finger is ``w / fingers`` wide. The generated schematics write the same ``nf``, so that LVS and the schematic rows see the same device bins as the layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``d``
     - drain bus, met1 above the gate bar
   * - ``g``
     - gate pad, met1 left of the diffusion
   * - ``s``
     - source bus, met1 below the diffusion
   * - ``b``
     - body tap strap, met1 below the source bus

.. list-table:: Layers that each model adds to diffusion, poly and its implants
   :header-rows: 1

   * - Model
     - Markers
     - Shortest l
   * - ``nfet_01v8_lvt``
     - LVTN
     - 0.15 um
   * - ``pfet_01v8_lvt``
     - LVTN, n-well 0.18 um around diffusion and tap
     - 0.35 um
   * - ``nfet_03v3_nvt``
     - HVI, HVNTM, LVTN, LVID
     - 0.5 um
   * - ``nfet_05v0_nvt``
     - HVI, HVNTM, LVTN
     - 0.9 um
   * - ``nfet_g5v0d10v5``
     - HVI, HVNTM
     - 0.5 um
   * - ``pfet_g5v0d10v5``
     - HVI over the whole n-well, which lies 0.33 um around diffusion and tap
     - 0.5 um

A p device's poly bar stands 0.235 um off the diffusion, because a poly contact keeps that distance from p diffusion (licon.9 with psdm.5a). ``Mos`` refuses a model outside this table, a length below the model's shortest, a width under 0.42 um, a finger count that is not a whole number of at least 1, and a finger width under 0.42 um or off the 5 nm grid, each with a ``ValueError`` that names the field. ``MOS_REFERENCES`` in rickl/params.py holds one reference cell of each model at one of the detector's sizes (table under Reference cells). Each is signed off by signoff/detector.toml, and its schematic and symbol are written by ``python -m rickl.schematic --detector``.

Guard ring
----------

``guard_ring(cell, GuardRing(spacing, width))`` returns a new cell that holds ``cell`` inside a closed p-tap ring. The ring lies ``spacing`` outside the wrapped cell's bounding box and carries tap, PSDM, licon, li1, mcon and met1 along its whole length, with contacts on every side. Its met1 is labelled ``vss``, or with the name given as ``port``. The wrapped cell's port labels on li1 and met1 are repeated in the new top cell, except its substrate ports (``b`` by default), whose net the ring's label becomes.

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

``make characterise`` extracts the reference array with ``signoff extract`` and runs benches/mim_array_ac.sp on it at tt and 27 C. Three 1 MHz AC drives (top plate alone, bottom plate alone, both plates together) separate the plate-to-plate capacitance from each plate's capacitance to the substrate. The plate-to-plate value must lie within 5% of the hand value, which is the unit count times 2.0 fF/um2 over each unit's sides grown by 0.15 um, the nominal sky130_fd_pr__cap_mim_m3_1 model of the kit's combined library that the benches simulate. ``capacitance()`` in rickl/layout/mim_array.py computes it, and the steady bench's storage term uses the same function. The bottom plate's capacitance to the substrate is reported and must lie within 25% of the met3 area and perimeter of the drawn cell times the met3 coefficients of the kit's extraction rules (12.37 aF/um2 and 40.99 aF/um).

.. list-table:: Reference array, from ``make characterise`` on 23 December 2026 (ngspice-45, tt, 27 C, the sources of the commit that moved the capacitance into one function)
   :header-rows: 1

   * - Figure
     - Value
   * - hand value, 4 x 2.0 x 11.15 x 11.15
     - 994.58 fF
   * - plate to plate, extracted
     - 1042.00 fF (+4.77%)
   * - top plate to substrate
     - 4.69 fF
   * - bottom plate to substrate
     - 11.16 fF
   * - bottom plate to substrate, met3 estimate
     - 12.71 fF

Note that 47.4 fF of the extracted plate-to-plate value is wiring capacitance, not device capacitance. Almost all of it is met4 over met3 inside the capm outline, which the kit's Magic rules count at 84 aF/um2 although the capm, tied to the met4, lies between the two. The devices alone give the hand value, so the wiring leaves the check 0.23% under its 5% limit. Circuits that are simulated on the extracted netlist therefore see about 4.8% more MiM capacitance than the units provide, and you should keep that much margin on any row that depends on the pump or coupling capacitance.

Poly resistor string
--------------------

``poly_string(layout, PolyString(width, length, segments, taps))`` draws sky130_fd_pr__res_xhigh_po segments of one size in series. Each segment is a straight vertical poly bar with a contact head at each end, and the segments stand side by side, 0.48 um apart (poly.9). Met1 jumpers join the heads of neighbouring segments at alternate ends, so the current runs up one segment and down the next. Every segment has the same body and the same two heads, so the resistance between two nodes of the string is the segment resistance times the number of segments between them, and a ratio follows from segment counts alone. No segment is bent, because a bent resistor that no kit PCell drew may be extracted up to 2 w longer at each bend.

Each head is 2.08 um of poly past the body marker and holds a 0.19 um by 2.0 um contact slot (licon.1b and licon.1c), with li1 over it, a column of mcon and a met1 pad. Wider segments get more slots, 0.52 um apart. The body marker (66/13) runs from slot edge to slot edge, so its length is the kit's ``l``. URPM (79/20), PSDM and NPC cover the whole string, 0.2, 0.11 and 0.095 um past its poly, and URPM is at least 1.27 um wide. Magic recognises each body as the 2 kOhm/sq resistor from the poly under the marker, URPM and NPC, and each head from the poly under URPM outside the marker.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``p``
     - met1
     - first end, the bottom head of the first segment
   * - ``n``
     - met1
     - last end, the free head of the last segment (at the top for an odd segment count)
   * - ``t<k>``
     - met1
     - the jumper after ``k`` segments from ``p``, one for each entry of ``taps``

The device's third terminal is the substrate under the string. The cell draws no tap of its own, so place it inside a guard ring, whose ``vss`` becomes that terminal.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Allowed values
   * - ``width``
     - segment width
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um, the kit's fixed-width devices
   * - ``length``
     - body length between the contact slots, the kit's ``l``
     - at least 0.5 um, on the 5 nm grid
   * - ``segments``
     - number of segments
     - a whole number, at least 1
   * - ``taps``
     - boundaries brought out as ports, counted in segments from ``p``
     - a tuple of whole numbers from 1 to ``segments`` - 1, each at most once (default none)

A value outside its range raises ``ValueError`` that names the field and the range.

The reference cell ``poly_string`` is one R1 of the detector's divider, ``PolyString(width=0.35, length=58.75, segments=60, taps=(10,))`` inside ``GuardRing()``, with the ports ``p``, ``n``, ``t10`` and ``vss``. It measures 51.8 um by 65.4 um (3,386 um2, ring included) and is signed off by ``signoff run signoff/detector.toml``.

The divider is two R1 and one R2 with R1/R2 about 5.95, and finding 8 of the design review puts R1 near 26 MOhm and R2 near 4.4 MOhm for the 100 nA quiescent target at ff_hot and 1.2 V. The review counted 2 kOhm for every drawn square. In the kit's model a 0.35 um segment conducts as if it were 0.271 um wide, so a drawn square of 0.35 um is about 2.58 kOhm. R1 of 26 MOhm therefore takes about 10,070 drawn squares (3.5 mm of body), and 13,000 squares would give 33.6 MOhm. Sixty segments of 58.75 um give a hand value of 25.86 MOhm at 27 C, from the formula below. An R2 of the same segments is 10 of them (4.31 MOhm), which makes R1/R2 exactly 6.0, and one segment more or less in R1 moves the ratio by 0.1. Sixty segments of this length also give a nearly square cell, and Magic extracts its 60 devices in about a second. The tap ``t10`` sits 10 segments from ``p``, where such an R2 would end, so the bench below also measures an unequal split of the string.

Characterisation of the poly resistor string
--------------------------------------------

``make characterise-poly-string``, which ``make characterise`` runs, extracts the reference cell with ``signoff extract signoff/detector.toml poly_string`` and runs benches/poly_string_dc.sp on it at tt with ``python -m rickl.checks.poly_string``. Three copies of the cell, each with its substrate at ground, take 1 V from ``p`` to ``n``, from ``p`` to ``t10`` and from ``t10`` to ``n``, and each resistance is read from the source current at -40, 27 and 125 C. At 27 C each of the three must lie within 5% of its hand value. The temperature coefficient of the whole string is the slope from -40 to 125 C over the 27 C value, and it is reported, not judged. LVS merges the segments of a string in series and compares the merged length with the schematic's within its 1% size tolerance. Shorting one segment of the 60, 1.7% of the length, failed LVS in three fault draws out of three (L 3525 vs 3466.2), but a change under 1% passes, and a string of the right total length passes whatever its segment count. Rule 5 of the layout check holds every segment to its exact width and length and every string to its segment count (doc/studies/layout_check.rst). This bench is the only check of the resistance itself. The check also reads the extracted netlist and fails unless it holds exactly 60 res_xhigh_po devices of 0.35 um by 58.75 um. Magic writes every segment as sky130_fd_pr__res_xhigh_po_0p35 with l = 58.75, the drawn size.

The hand value of one segment follows the subcircuit sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous/models_resistors.spice, with the tt sheet resistance of 2000 Ohm from continuous/parameters_res_nom.spice::

   R = 2000 Ohm x (l - 0.0592 um) / w_eff + 2 x 188.2 Ohm um / (w_eff + 1.41 um)
   w_eff = w - 0.056 um - 0.0672 x (0.69 um - w), the last term only below 0.69 um

The body carries tc1 = -2.47e-3/K and tc2 = 2.7e-6/K2 about 25 C, and each head tc1 = -4.3e-4/K and tc2 = -1.3e-5/K2. ``resistance()`` in rickl/layout/poly_string.py computes the value, 430.99 kOhm for one reference segment at 27 C, of which 224 Ohm are the two heads. tests/test_poly_string.py compares it with one kit resistor simulated at 25 C, for 0.35 um and for 1.41 um, within 0.01%.

.. list-table:: Reference string, from ``make characterise-poly-string`` on 23 December 2026 (ngspice-45, tt, the sources of commit deb2b66)
   :header-rows: 1

   * - Figure
     - Hand value
     - Extracted
   * - ``p`` to ``n``, 60 segments, 27 C
     - 25.859 MOhm
     - 25.981 MOhm (+0.47%)
   * - ``p`` to ``t10``, 10 segments, 27 C
     - 4.310 MOhm
     - 4.330 MOhm (+0.47%)
   * - ``t10`` to ``n``, 50 segments, 27 C
     - 21.550 MOhm
     - 21.651 MOhm (+0.47%)
   * - ``p`` to ``n``, -40 C
     - 30.453 MOhm
     - 25.980 MOhm
   * - ``p`` to ``n``, 125 C
     - 20.271 MOhm
     - 25.978 MOhm
   * - temperature coefficient, -40 to 125 C
     - -2387 ppm/K
     - -0.5 ppm/K

Note that the simulated string has almost no temperature coefficient. The kit's model makes the body resistance depend on the voltage across it and on the substrate voltage, and ngspice-45 then treats the body as a behavioural resistor and does not apply the tc1 and tc2 of its model. A scratch deck of two resistors at 125 C showed the same: 1 kOhm with tc1 = 1e-2 stayed 1 kOhm with a voltage term in its expression and became 2 kOhm without one. Only the heads keep their coefficient, which gives the -0.5 ppm/K. The +0.47% at 27 C is the same effect, the 0.49% that the body should lose between 25 and 27 C. Every ngspice bench that uses this resistor at -40 or 125 C therefore sees its 25 C value, while the model card puts it 17.8% higher at -40 C and 21.6% lower at 125 C than at 27 C. The divider then draws about 28% more current at 125 C than ngspice reports, so you should size the detector's quiescent current against the hand value.

PNP array
---------

``pnp_array(layout, PnpArray(unit, rows, columns, pattern))`` draws sky130_fd_pr__pnp_05v5 units with a shared base and assigns each unit to the emitter port ``e1`` or ``e8``. Each unit is a square p+ emitter of side ``unit`` in its own n-well, which is the base. A closed n-tap ring 0.27 um outside the emitter contacts the base, and the well encloses the ring by 0.18 um. The PNP marker (82/44) covers each well with 0.4 um to spare, as Magic writes it, so the kit's Magic extraction recognises every unit as sky130_fd_pr__pnp_05v5_W0p68L0p68 or _W3p40L3p40 by its emitter area. The wells are 1.27 um apart (nwell.2a). The collector is the substrate, and the guard ring around the array is its contact.

The base rings are joined on met1 across every gap between units. Each emitter carries a via stack up to its port's metal and a stub to a channel above its row. The ``e8`` units join on met2 in that channel and run to a met2 spine west of the array, and the ``e1`` units join on met3 and run to a met3 spine east of it. The two emitter ports therefore never share a metal, and any pattern can be routed.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``e1``
     - met3
     - emitters of the units marked ``e1``
   * - ``e8``
     - met2
     - emitters of the units marked ``e8``
   * - ``b``
     - met1
     - base, every n-well
   * - ``c``
     - met1
     - collector, the substrate through the guard ring

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Allowed values
   * - ``unit``
     - emitter side
     - 0.68 or 3.40 um, the two sizes that the kit models
   * - ``rows``, ``columns``
     - array size
     - whole numbers, at least 1
   * - ``pattern``
     - emitter port of each unit, a tuple of rows from the bottom up, each a tuple of ``"e1"`` or ``"e8"``
     - exactly ``rows`` rows of ``columns`` entries, with at least one unit on each port

A value outside its range raises ``ValueError`` that names the field. The schematic xschem/pnp_array.sch keeps every unit as an instance of its own, with ``m=1``, because the kit's pnp_05v5 subcircuits take ``mult`` only to scale their mismatch and would otherwise simulate one unit in place of eight.

The reference cell ``pnp_array`` is the detector's delta-VBE pair: 3 x 3 units of 0.68 um, with the centre unit on ``e1`` and the eight around it on ``e8``, so that a linear gradient across the array moves both ports alike. The detector takes the 0.68 um unit, because the 3.40 um unit releases it too low at 125 C. The cell is 175.85 um2 inside its ``GuardRing()``.

Characterisation of the PNP array
---------------------------------

``make characterise-pnp-array``, which ``make characterise`` also runs, extracts the reference array with ``signoff extract`` and runs benches/pnp_array_vbe.sp at tt on the extracted netlist and then on the schematic netlist. Base and collector are grounded, 20 nA flows into ``e1`` and 20 nA into ``e8``, so that the current density differs by 8. The bench reports the emitter-base voltage of ``e1`` and the delta-VBE between ``e1`` and ``e8`` at -40, 27 and 125 C. Delta-VBE must lie within 3% of its hand value nf Vt ln 8 on both netlists, where nf = 1.028 is the forward emission coefficient of the W0p68L0p68 model in continuous/models_bjt.spice of the kit's combined library. Every extracted figure must lie within 1% of the schematic's.

.. list-table:: Reference array, from ``make characterise-pnp-array`` on 23 December 2026 (ngspice-45, tt, the sources of the commit that takes nf into the hand value)
   :header-rows: 1

   * - Temperature
     - VEB of ``e1``, schematic and extracted
     - Vt ln 8
     - nf Vt ln 8, the hand value
     - delta-VBE, schematic and extracted
   * - -40 C
     - 771.6 mV
     - 41.78 mV
     - 42.95 mV
     - 43.54 mV (+1.38%)
   * - 27 C
     - 636.5 mV
     - 53.78 mV
     - 55.29 mV
     - 56.05 mV (+1.38%)
   * - 125 C
     - 426.6 mV
     - 71.35 mV
     - 73.34 mV
     - 73.64 mV (+0.41%)

The extracted figures equal the schematic's to the printed digit, because the wiring adds only capacitance, which a DC bench does not see. Against Vt ln 8 alone, delta-VBE reads 4.21%, 4.21% and 3.22% high, which would fail the 3% band at -40 and 27 C. The emission coefficient accounts for 2.8% of that at every temperature. The rest comes from the current gain, which is lower at the e8 units' lower current density, so that at equal emitter current ``e1`` passes 2.6%, 1.3% and 0.5% more collector current than ``e8`` at -40, 27 and 125 C (a one-off run). You should take the simulated delta-VBE, not Vt ln 8, when you size a reference on this array.

Rectifier
---------

The zero-threshold multiplier ``rectifier`` is the odd-stage chain of the front-end paper (A Fully Integrated 900-MHz Passive RFID Transponder Front End With Novel Zero-Threshold RF–DC Rectifier, section II-A, Fig. 2). Fifteen diode-connected natives run in series from ``rf`` to ``out``. Each odd node carries a pump capacitor to ``vss`` and each even node a coupling capacitor from ``rf``, with the top plate on the node nearer the RF feed: the pump capacitor's top plate is on the chain node and the coupling capacitor's on ``rf``. The output carries the 20 pF storage array. The body of every native is the substrate, so the upper stages see body effect.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``rf``
     - in
     - RF input from the antenna side. It needs a DC path to ``vss`` outside the cell, see below.
   * - ``out``
     - out
     - harvested rail, with the storage capacitor inside the cell
   * - ``vss``
     - supply
     - ground and substrate

``Rectifier(stages, diode, pump, coupling, storage, ring)`` holds the block's parameter set. Its default is the baseline: 15 stages of ``NativeDiode(w=3, l=0.9, fingers=2)``, pump and coupling capacitors of ``MimArray(11, 11, 2, 2)`` (about 1 pF), storage of ``MimArray(20, 20, 5, 5)`` (about 20.3 pF) and ``GuardRing(spacing=1, width=1)``. An even stage count, fewer than three stages or a part of the wrong kind raises ``ValueError``.

Parameter files
~~~~~~~~~~~~~~~

Every view of the rectifier comes from one parameter file under cells/sizes/. cells/sizes/rectifier.toml is the baseline and equals ``Rectifier()``. A file gives ``block = "rectifier"``, the stage count, the design load in ohms (``load``, which the benches use when a row sets none) and the tables ``[diode]``, ``[pump]``, ``[coupling]``, ``[storage]`` and ``[ring]`` with every field of ``NativeDiode``, ``MimArray`` and ``GuardRing``. An optional ``name`` sets the cell name, which defaults to ``rectifier``. A missing file, a key that the block does not take, a missing field, a value out of its range, an even stage count or a file that is not TOML is refused with a message that names the file and the field, for example ``cells/sizes/x.toml: stages: must be an odd whole number of at least 3 (2k + 1), got 14``.

.. list-table:: Keys of a rectifier parameter file
   :header-rows: 1

   * - Key
     - Unit
     - Allowed values
     - Meaning
   * - ``block``
     -
     - ``"rectifier"``
     - block that the file describes
   * - ``name``
     -
     - lower-case identifier, default ``rectifier``
     - cell name of every view
   * - ``stages``
     -
     - odd whole number, at least 3
     - diodes in the chain
   * - ``load``
     - ohm
     - 1e3 to 1e9
     - design load, used where a row sets none
   * - ``diode.w``
     - um
     - at least 0.42
     - width of one finger
   * - ``diode.l``
     - um
     - 0.5 to 0.905
     - channel length
   * - ``diode.fingers``
     -
     - whole number, at least 1
     - gate fingers
   * - ``unit_w``, ``unit_l`` of ``[pump]``, ``[coupling]`` and ``[storage]``
     - um
     - 2 to 30
     - capm sides of one MiM unit
   * - ``rows``, ``columns`` of ``[pump]``, ``[coupling]`` and ``[storage]``
     -
     - whole number, at least 1
     - units of the array, all in parallel
   * - ``ring.spacing``
     - um
     - at least 0.27
     - gap from the wrapped cell's bounding box to the p-tap ring
   * - ``ring.width``
     - um
     - at least 0.29
     - width of the ring

Every length must lie on the 0.005 um grid. An array holds rows x columns units, and one unit gives 248.6 fF at 11 um by 11 um and 812.0 fF at 20 um by 20 um, the hand value of ``capacitance()`` in rickl/layout/mim_array.py (see the MiM array's characterisation).

A ``name`` that a library cell or one of its subcells already has is refused, for example ``mim_array``, ``rectifier_capacitor`` or ``detector_r2``. So is a name that would give the size's own core, diode or array cell such a name (``native`` would draw ``native_diode``), because xschem and a merged GDS would then hold two cells of one name. The refused names are read from the reference cells that rickl/build.py draws and from the detector's generated schematics, so they grow with the library. ``rectifier`` itself is allowed, for a size that is built in its own folder.

.. list-table::
   :header-rows: 1

   * - Command
     - Writes
   * - ``python -m rickl.schematic --size FILE --out DIR``
     - DIR/NAME.sch and DIR/NAME.sym
   * - ``python -m rickl.build --size FILE --out DIR``
     - DIR/NAME.gds
   * - ``make size SIZE=STEM``
     - build/sizes/STEM/xschem, netlist, gds and lef, for cells/sizes/STEM.toml
   * - ``make sizes``
     - the views of every file in cells/sizes/ except the baseline (part of ``make``)
   * - ``python -m rickl.size_signoff FILE [--out CONFIG]``
     - the size's sign-off configuration, signoff/size_STEM.toml by default
   * - ``make size-signoff SIZE=STEM``
     - the views, signoff/size_STEM.toml and then benches/steady_start_STEM.csv (see Signing off a new size)

The generated schematic places the primitives' own symbols at the file's sizes. ``native_diode.sym`` takes ``W`` (the total width of all fingers, as on the kit's transistor symbol), ``L`` and ``nf``, and ``mim_array.sym`` takes the unit sides ``W`` and ``L`` and the unit count ``MF``. Their subcircuits carry the reference cells' sizes as defaults. The first lines of every generated file name the generator and the parameter file. The baseline's schematic and symbol are committed as xschem/rectifier.sch and xschem/rectifier.sym and its netlist as cells/rectifier.spice, and the rebuilt check compares them with a fresh build. The other sizes are built under build/sizes/ and not committed.

The generated schematic replaced the 15-stage schematic that was drawn by hand. Before the drawn one was retired, its netlist (cells/rectifier.spice at commit a90f891) and the generated one were compared with ``netgen -batch lvs`` and the kit's netgen setup on 23 December 2026. Both hold 30 devices and 17 nets and match uniquely. netgen had no kit models there, so it did not compare sizes, but both netlists pass signoff's LVS against the same layout.

LVS merges parallel devices before it compares sizes, so it does not compare finger counts or unit counts at equal total size. In a review run a 3-finger layout passed LVS against the 2-finger netlist, because the total width was equal, and MiM units in parallel are merged the same way. The schematic and the layout now come from one parameter file, so they can differ only through a fault in one of the generators. The layout check's rule 4 holds every MiM array to the file's exact unit size and count, and tests/test_netlists.py holds every generated netlist to the file's W, L, nf and unit counts.

Layout
~~~~~~

``rectifier(layout, Rectifier())`` builds the cell from ``native_diode``, ``mim_array`` and ``guard_ring`` alone. The diodes form one row, and a met1 strap in each gap joins the cathode bus of one diode to the anode bus of the next. The pump arrays sit below the row with their met4 feed towards it, and a via stack takes each odd node down to its feed. The coupling arrays sit above the row, mirrored so that their met3 bottom-plate spine lies over the node strap, which a via stack takes up to met3. Their met4 feeds join into the RF feed, which runs on met4 along the top of the coupling arrays and down a riser west of the first diode to its anode. The storage array is turned by 90 degrees east of the row, so that its feed faces the last strap, and ``out`` runs to it on met4. One guard ring wraps everything, and met3 straps with via stacks tie the bottom plates of the pump and storage arrays to it. The diodes are spaced so that every two of them carry one array on each side, with 2 um between arrays, over the 1.34 um that Magic keeps between capm and unrelated met3.

The baseline cell measures 325 um by 109 um (35,429 um2, ring included). Any odd stage count of three or more builds, and tests/test_rectifier_layout.py builds 5, 15 and 21 stages and runs the layout check on each. All three go through the kit's DRC and LVS in CI: the 15-stage baseline in signoff/rectifier.toml, and the 21-stage and 5-stage files (cells/sizes/rectifier_s21.toml and rectifier_s5.toml) in signoff/rectifier_sizes.toml. ``make lef`` writes the LEF abstract of every cell with ``python -m rickl.lef``. Pins are the metal under each port label, and all other metal is obstruction. The rectifier's ``out`` is an output of USE POWER, because it is the rail that the detector's ``vdd`` pin (also USE POWER) takes, and every size's LEF gives it the same way.

The project's own layout check, ``make check-layout`` (``python -m rickl.checks.layout``), holds five rules that the kit's DRC does not know. Every device must lie inside one closed p-tap ring. No RF routing may come within 1.0 um of another net on the same metal. No MiM bottom plate may be on the RF net. Every MiM array must hold exactly rows x columns units of exactly the unit size that the parameter file gives it (``--size``, ``Rectifier()`` without it), to the database unit, which catches a unit that LVS's size tolerance lets through. Every poly string must hold exactly its segment count of bodies of exactly its segment size, and the rectifier, which has no string, must hold no resistor body at all. Device terminals and MiM plates are left out of the spacing rule, because the first diode's own anode and cathode straps lie less than 1 um apart, and doc/studies/layout_check.rst says exactly what is left out.

DC path through ``rf``
~~~~~~~~~~~~~~~~~~~~~~

The anode of the first diode is ``rf`` itself, and every other connection to ``rf`` is a capacitor, so the whole load current enters through ``rf``. The benches drive ``rf`` from an ideal source, which provides that path. If your matching network puts a capacitor in series with ``rf``, add a DC return from ``vss`` to ``rf``, for example a native diode of the chain's size with its anode on ``vss``. Without it, ``rf`` settles about 0.66 V below ground and the output loses 118 mV at ss and -40 C (doc/studies/second_review.rst). The return is not placed inside the cell, because with an ideal source at ``rf`` it conducts on every negative half cycle: in a scratch run at tt (ideal capacitors, 2 pF storage) it cut the efficiency from 20.8% to 11.4%, while behind a 10 pF series capacitor it raised it to 22.0%.

Using the rectifier in your own design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rectifier is placed in your schematic as xschem/rectifier.sym, with the ports in the table above, and xschem netlists it with the native diodes and MiM arrays below it. Install the package from a checkout of the project, as README.md describes::

   python3 -m pip install -e ".[test]"

Keep working in that checkout, because the Makefile, the benches and the schematics are read from it and not from the installed package.

xschem finds the project's symbols through ``XSCHEM_LIBRARY_PATH``. Append the project's xschem/ folder to it in your own xschemrc after the kit's xschemrc has been sourced, as xschem/xschemrc does::

   source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
   append XSCHEM_LIBRARY_PATH :/path/to/rickl/xschem

The kit's xschemrc sets the path afresh, so an entry made before it is sourced is lost.

Note that xschem exits 0 when it cannot find a symbol. It leaves the instance out and only writes a comment with ``IS MISSING`` into the netlist, so search every netlist for that marker before you simulate it. scripts/netlist.sh refuses such a netlist and removes it, and it does the same when xschem itself fails, for example on an undriven node.

The models come from the kit's combined library, the one that the project's own decks include, with the corner as the section::

   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

The project runs ngspice with ``set ngbehavior=hsa``, the setting of the kit's libs.tech/ngspice/spinit, and ``set num_threads=1`` in a .spiceinit file in the run folder. Use the same two lines for your own runs.

The example testbench xschem/rectifier_tb.sch is meant to be copied. It feeds the baseline rectifier as the row vout_900_series does.

.. list-table::
   :header-rows: 1

   * - Instance
     - Symbol
     - Connection
     - Value
   * - ``vsrc``
     - devices/vsource.sym
     - ``src`` to ground
     - ``SIN(0 0.35 900e6)``, ideal
   * - ``cseries``
     - devices/capa.sym
     - ``src`` to ``rf``
     - 10 pF, ideal
   * - ``xreturn``
     - native_diode.sym
     - ``a`` and ``b`` on ground (``vss``), ``k`` on ``rf``
     - ``W=6 L=0.9 nf=2``, the chain's diode
   * - ``xdut``
     - rectifier.sym
     - ``rf``, ``out``, ``vss`` on ground
     - baseline
   * - ``rload``
     - devices/res.sym
     - ``out`` to ground
     - 1 MOhm

The chain starts from the extracted layout's settled state in benches/steady_start.csv (row tt, 9e+08, 1e-11), set with ``.ic``. The transient runs for 30 us (27,000 carrier cycles) at a 25 ps step limit with Gear integration, at 27 C. The deck then prints ``vout``, the mean output over the last 450 cycles, and ``drift_pct``, the change of that mean against the 450 cycles before. Netlist it with the option ``--testbench``, which keeps the top level as a deck in place of a subcircuit and still refuses missing symbols, and run it in a folder of its own::

   bash scripts/netlist.sh --testbench rectifier_tb build/netlist
   mkdir -p build/rectifier_tb && cd build/rectifier_tb
   cp ../netlist/rectifier_tb.spice .
   printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit
   ngspice -b rectifier_tb.spice

.. list-table:: Example testbench at tt, 27 C, from the commands above, ngspice-45, 23 December 2026, working tree on commit 3c222b9
   :header-rows: 1

   * - Figure
     - Value
   * - ``vout``
     - 1.5693 V
   * - ``drift_pct``
     - 0.00096%
   * - Run time, one core of a shared 8-core machine
     - 102 s

The steady bench gave 1.5688 V for the same feed on the schematic on the same day (``signoff sim signoff/rectifier.toml steady --schematic --corner tt --at freq=900e6 --at cseries=10e-12 -j 1``), and a 40 us run of the testbench gave 1.5695 V. A 10 ps step limit read the same mean as 25 ps within 0.01 mV in an 18 us run. tests/test_testbench.py netlists the testbench and checks the connections of ``xdut`` and ``xreturn``, without running the transient.

Views of another size are written from its parameter file. ``make size SIZE=rectifier_s21`` writes the schematic, symbol, netlist, GDS and LEF of cells/sizes/rectifier_s21.toml into build/sizes/rectifier_s21/xschem, netlist, gds and lef. ``python -m rickl.schematic --size FILE --out DIR`` writes only the schematic and symbol of any parameter file. The cell takes the file's ``name``, or ``rectifier`` when the file gives none, as rectifier_s21.toml does. xschem then uses whichever rectifier.sym comes first in ``XSCHEM_LIBRARY_PATH``, so give a copy of such a file a ``name`` of its own before two sizes meet in one design. The ``.ic`` lines of the example hold the baseline's 15-stage state, so remove them for another size and lengthen the run until ``drift_pct`` is small.

Benches
~~~~~~~

The benches are commands that signoff runs for each corner: ``python3 -m rickl.benches.steady`` and ``python3 -m rickl.benches.startup``. Each writes the run's parameters, initial conditions and analysis to bench.spice in its run folder and runs benches/steady.sp or benches/startup.sp, plain ngspice decks with Gear integration on one thread.

The steady bench starts every chain node from benches/steady_start.csv, the settled node voltages of a coarse run of the extracted layout at a 100 ps step limit for each corner, frequency and series capacitance (``cseries``, 0 for the straight feed) that a steady row asks for (``make start-table`` regenerates it after a change to the layout). The 21-stage size reads benches/steady_start_rectifier_s21.csv, written by ``python -m rickl.benches.start_table -j 4 --config signoff/rectifier_sizes.toml --size cells/sizes/rectifier_s21.toml`` in 36.8 minutes on 23 December 2026. For the longer chain the coarse fixed point at 900 and 960 MHz lies 0.3 to 0.7% below the window's own, so those windows needed two or three attempts (in the two-core CI run of 24 December 2026 at d7dbbc3). Their rows were then replaced by the node voltages at the end of the bench's accepted window, with ``--refine --freq 9e8 --freq 9.6e8 --cseries 0 --update``, which runs the bench ``refine`` (the steady bench with ``--refine``) from the table's own rows. The startup bench's warm run, at 100 ps, starts from the same rows. Every bench takes the parameter file with ``--size`` and reads the chain's nodes, the storage capacitance, the default load and its start table from it. A series-fed row also holds the settled ``rf`` and ``return``, and the bench starts them there, while a straight feed starts them at 0 V. A run whose corner and ``cseries`` have no row fails. It then runs 100 lead cycles and a window of exactly 500 carrier cycles at a 10 ps step limit, and averages the output voltage, the load power, the source power and the storage term C V dV/dt over the window. The power that the storage capacitor takes is credited to the output. A window is accepted only when the storage term is under 1% of the load power and the output drifts less than 0.02% between the first and the last 50 cycles. Otherwise the output is moved towards the point where it stops drifting (a secant on the drift, with a first step of one eighth of the load's RC), the inner nodes relax for 3000 cycles at 100 ps, the chain is scaled so that its output sits at the secant's target again, and a new window runs, six times at most. The coarse relaxation drifts back towards its own fixed point, which lies slightly below the 10 ps one, and before the rescaling was added the 21-stage chain stalled at one level for four windows at ss_cold and ff_hot, 960 MHz. The bench prints ``vout`` (V), ``pce`` (%), ``storage_pct``, ``drift_pct`` and ``attempts``, and exits non-zero when no window is accepted.

The startup bench starts cold, with every initial value of the settled table scaled by 0, and runs at a 100 ps step limit in 5 us pieces. It first runs until the output reaches 0.9 V, the lowest target that the row allows, or until 50.5 us, just past the row's limit. Only when 0.9 V is reached does it make the warm run from the settled table, settled by the steady bench's rule at a 100 ps step limit, which gives the final value. The cold start then goes on until the output first reaches 90% of the larger of that final value and 1.0 V, again no later than 50.5 us. The bench prints ``vstart``, which must be 0 V or the bench fails, ``vfinal`` where the warm run was made, ``t90`` (us) and ``t90_reached``. Where the output never reaches its target, ``t90`` is the 50.5 us stop time and ``t90_reached`` is 0, so the row fails. A pump too weak to give 0.9 V therefore costs one cold run of 50.5 us and no warm run, which keeps the pump-cut fault within the CI budget (design review, finding 11). With ``--nearest-start`` the warm run starts from the table's corner of the same process and temperature, or tt at that temperature, for a corner that the table does not hold; only the crossing study uses it (doc/studies/crossings.rst).

``make schematic-rows`` runs both benches on the schematic at every corner with ``signoff sim`` and fails on any missed row. The schematic settles a little higher than the extracted layout (1.146 against 1.107 V at ss_cold), so from the extracted table a schematic run needed three windows. ``RICKL_START=schematic`` makes the benches start from benches/steady_start_schematic.csv, the same coarse settling run on the schematic (``python -m rickl.benches.start_table --schematic``, part of ``make start-table``), and ``make schematic-rows`` and ``make energy-balance`` set it. Any other value of ``RICKL_START`` than ``extracted`` (the default) and ``schematic`` stops the bench. The table only sets where a run starts. A window is accepted by the same rule whichever table it starts from, and tests/test_bench_runs.py holds two runs started 10% above and 10% below the settled state to 0.2% of each other.

The same command runs the detector's binding rows on its schematic: ``release`` at every corner, and the 40 samples of ``release_mc`` at tt. The second run replaces every row's corners by tt, so signoff prints the cold and hot sample rows there too, from the same 40 tt samples. Those rows are judged at tt_cold and tt_hot only on the extracted netlist, by ``signoff run``.

.. list-table:: Rectifier rows, worst corner, from the ``signoff run signoff/rectifier.toml`` and ``make schematic-rows`` of ``.ci/run`` at commit 334b725, 23 December 2026
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted
     - Where
     - Worst, schematic
   * - vout_900
     - at least 1.0 V
     - 1.107 V
     - ss_cold
     - 1.146 V
   * - pce_900
     - at least 10%
     - 13.54%
     - ff_hot
     - 13.82%
   * - vout_band
     - at least 0.9 V
     - 1.107 V
     - ss_cold, 960 MHz
     - 1.146 V
   * - startup_t90
     - at most 50 us
     - 9.60 us
     - ss_hot
     - 9.14 us
   * - vout_900_series (project row)
     - at least 1.0 V
     - 1.094 V
     - ss_cold
     - 1.157 V
   * - area (stretch)
     - none
     - 35,429 um2
     -
     -

A second size
~~~~~~~~~~~~~

The baseline's output at ss_cold is only 11% above the 1.0 V row, which leaves little for a regulator's headroom or a weaker field. cells/sizes/rectifier_s21.toml keeps every device and capacitor of the baseline and adds six stages. It gives 8% more output at ss_cold and 9% more at tt, costs 24% more area and starts 16% slower at ss_hot, and its efficiency at ff_hot is one point higher. signoff/rectifier_sizes.toml signs it off against the same locked rows and the project's series-fed row. Its cell keeps the name ``rectifier``, which the locked rows name, and it is built under build/sizes/rectifier_s21/.

.. list-table:: Worst corner of each row on the extracted layouts, from ``signoff run signoff/rectifier.toml -j 3`` and ``signoff run signoff/rectifier_sizes.toml -j 5`` on the working tree after commit 3c222b9, 23 December 2026
   :header-rows: 1

   * - Row
     - Limit
     - 15 stages (baseline)
     - 21 stages
   * - vout_900
     - at least 1.0 V
     - 1.107 V at ss_cold
     - 1.193 V at ss_cold
   * - pce_900
     - at least 10%
     - 13.54% at ff_hot
     - 14.57% at ff_hot
   * - vout_band
     - at least 0.9 V
     - 1.106 V at ss_cold, 960 MHz
     - 1.194 V at ss_cold, 860 MHz
   * - startup_t90
     - at most 50 us
     - 9.60 us at ss_hot
     - 11.18 us at ss_hot
   * - vout_900_series (project row)
     - at least 1.0 V
     - 1.094 V at ss_cold
     - 1.150 V at ss_cold
   * - output at tt, 900 MHz
     - none
     - 1.513 V
     - 1.655 V
   * - area (stretch)
     - none
     - 35,429 um2
     - 44,014 um2

The same configuration runs drc, lvs, pex and lef on the 5-stage file, cells/sizes/rectifier_s5.toml (cell ``rectifier_s5``, 21,122 um2), so that the shortest chain of tests/test_rectifier_layout.py is signed off as a layout too. It is meant for a stronger field, and no row of the specification is run on it.

The extracted netlist carries 1811 fF of wiring capacitance (figure rectifier.wiring_fF of ``signoff run signoff/rectifier.toml -j 8`` at commit 90576cb, 23 December 2026), most of it the met4 over met3 that Magic counts inside every MiM array (see the MiM array's characterisation). The real parasitics cost about 40 mV of output at ss_cold, the difference between the extracted and the schematic columns above.

Signing off a new size
~~~~~~~~~~~~~~~~~~~~~~

A new size is signed off against the same locked rows as the 21-stage size, in a configuration of its own. The locked rows of signoff/rectifier.limits.toml name the cell ``rectifier`` and read the steady and startup benches, and the steady bench starts from a start table of the size, so a configuration that only includes the limits file, or only lists the cell, cannot run. ``python -m rickl.size_signoff`` writes a configuration that holds all of it: the limits file, a ``[[cell]]`` named ``rectifier`` with the views under build/sizes/STEM/, the steady, startup and settle benches of signoff/rectifier.toml with ``--size`` added, and the project rows of signoff/rectifier.toml (the series-fed row ``vout_900_series``). Its first lines say that it is generated and from what.

1. Write cells/sizes/STEM.toml with no ``name``, or with ``name = "rectifier"``, because the locked rows name that cell. A size of another name is refused with a message that names the file and the field. Such a size can be signed off only through drc, lvs, pex and lef, as signoff/rectifier_sizes.toml does for the 5-stage file. The baseline is refused too, because signoff/rectifier.toml signs it off.
2. Run ``make size SIZE=STEM``, which writes the views under build/sizes/STEM/. A missing parameter file is named (``make size: no parameter file cells/sizes/STEM.toml``) and make exits non-zero.
3. Run ``make size-signoff SIZE=STEM``. It writes signoff/size_STEM.toml and then the start table benches/steady_start_STEM.csv with ``python -m rickl.benches.start_table --config signoff/size_STEM.toml --size cells/sizes/STEM.toml``, at ``-j`` of ``JOBS``. The table settles every corner and feed of the steady rows. For the 21-stage size it took 36.8 minutes at ``-j 4`` on 23 December 2026, so start it in the background. If the steady windows then need more than one attempt, as the 21-stage size's did at 900 and 960 MHz, replace those rows by the ends of accepted windows with ``python -m rickl.benches.start_table --config signoff/size_STEM.toml --size cells/sizes/STEM.toml --refine --freq F --cseries 0 --update`` (see Benches).
4. Run ``signoff run signoff/size_STEM.toml -j 4``. The size is signed off when the last line is ``SIGNOFF PASS``.
5. Commit the parameter file, signoff/size_STEM.toml and the start table together.

The configuration is written into signoff/ and not build/, because the start table's first line names it as the configuration that the table was settled from. make writes it again when the parameter file, signoff/rectifier.toml or the generator changes. CI signs off only the configurations in the Makefile's ``CONFIGS``, so add signoff/size_STEM.toml there to have every run sign it off. Each one adds a spec check about as long as that of signoff/rectifier_sizes.toml, so check CI's time against its limit first (see Run times).

Faults
~~~~~~

signoff/rectifier.toml plants these faults in a copy of the project on every run. Each patch under tests/faults/ begins by saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - mim_spacing
     - capm spacing rule cut to 0.60 um in rickl/layout/rules.py
     - drc
   * - pump_cap_cut_vout
     - pump capacitors cut to 2.7% (one 3.5 um unit) in cells/sizes/rectifier.toml, from which make writes the schematic and the layout
     - spec:vout_900
   * - pump_cap_cut_startup
     - the same patch
     - spec:startup_t90
   * - stage_open
     - the cathode strap of the eighth diode left out
     - lvs
   * - stage_short
     - a met1 strap across the eighth diode
     - lvs
   * - guard_ring_removed
     - the ring's tap and implant removed
     - ``make check-layout``

The depth of the pump cut was chosen from a sweep of the extracted rectifier at ss_cold, where the output is lowest. A weakened pump fails startup_t90 only when its output never reaches 0.9 V, because its target is then 90% of 1.0 V, so the cut must pull the settled output clearly under 0.9 V. Each size was run in its own copy of commit 90576cb with ``signoff sim signoff/rectifier.toml steady --corner ss_cold --at freq=900e6`` and ``signoff sim signoff/rectifier.toml startup --corner ss_cold`` on 23 December 2026 (ngspice-45, steady window at 25 ps, startup bench with its 60 us stop). The capacitance is the nominal value of one unit, and the full pump array is 994.6 fF.

.. list-table:: Pump-cut sweep, extracted rectifier, ss_cold, 900 MHz, 350 mV
   :header-rows: 1

   * - Pump unit
     - Pump capacitance
     - vout
     - Final value of the startup bench
     - t90
   * - 4.85 um (the first patch)
     - 50.0 fF (5.0%)
     - 0.949 V
     - 0.947 V
     - 11.5 us
   * - 4.0 um
     - 34.4 fF (3.5%)
     - 0.899 V
     - 0.896 V
     - not reached
   * - 3.5 um (the patch)
     - 26.6 fF (2.7%)
     - 0.861 V
     - 0.859 V
     - not reached
   * - 3.0 um
     - 19.8 fF (2.0%)
     - 0.816 V
     - 0.812 V
     - not reached

The patch also carries the weakened chain's own rows of the start table at 900 MHz with the straight feed, the only condition that its two entries run, so that each steady run and each warm run of the startup bench starts near its settled state. ``bash scripts/fault_start_rows.sh tests/faults/pump_cap_cut.patch 2`` plants the patch in a copy of the work tree, rebuilds it, settles the seven corners there with ``python -m rickl.benches.start_table --freq 9e8 --cseries 0 --update`` and rewrites the patch with those rows, in 15 min 19 s on two cores (24 December 2026). Run it again whenever the start table is regenerated, because the patch no longer applies to a changed table, and a fault whose build fails is reported as an error, not as a catch.

The 4.0 um cut stays only 4 mV under the target, which extraction noise can close. At 3.0 um the steady bench did not settle at ff_hot within its six windows, and a bench that ends in an error is no catch. The patch therefore cuts each pump to one 3.5 um unit. Its cold start stays under 0.858 V through 60 us, 42 mV under the target, and the steady bench settles at every corner in four or five windows. Both rows fail at ss_cold alone, and the cut also fails pce_900 at ff_hot (9.15%), which no fault entry asks for.

Run times
~~~~~~~~~

The project's budgets are 40 s for one extracted steady run at the worst corner and 75 s for one extracted startup run, each on one core. The single runs below were taken on 23 December 2026 on an 8-core machine shared with other runs, with the working tree that became the commit of the startup bench's early stop. Each includes the extraction that ``signoff sim`` makes first.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - Budget
   * - steady, extracted, ss_cold, 900 MHz, one core, one window at 10 ps from the start table
     - 15.0 s
     - 40 s
   * - steady, extracted, ss_cold, 900 MHz behind 10 pF (row vout_900_series), one core, one window
     - 14.8 s
     - 40 s
   * - startup, extracted, ss_cold, one core, with its warm run
     - 23.3 s
     - 75 s

Each steady run starts from a settled table of its own netlist: benches/steady_start.csv for the extracted layout and benches/steady_start_schematic.csv for the schematic. Every steady run of the CI run below, schematic and extracted, was accepted at its first window. The pump-cut faults start from the weakened chain's own rows, which the patch carries, and need one or two.

The table gives the two-core CI run by source. Every run was made on a clean clone with an empty HOME, pinned with ``taskset -c 0,1`` while other simulations loaded the remaining six cores of the machine, all on 24 December 2026: commit d7dbbc3 before the changes of this section; "issue 19", a work tree with them; and "issue 20", a work tree that added the behavioural models, their tracking check and the wake-up row. The two work trees were an earlier try's, whose commits were lost when its machine shut down; their changes landed together as commit 4796280. At d7dbbc3 the detector's rows did not run on its schematic. "issue 28" is commit 7acbdc9, timed the same way on 25 December 2026 (01:47:00 to 02:26:55) while probes of the detector loaded cores 2 to 7 for part of the run. Its log times the unit tests and the sign-off checks, and the other sources were not recorded. "issue 32" is commit 2b27d75, timed the same way on 25 December 2026 (07:23:48 to 08:06:08), with nothing else running on the machine but a minute of one-core runs on core 7 at its start, and its log likewise times only the unit tests and the sign-off checks. The detector's spec check runs 42 power cycles there, three times as many as at issue 28 with the return in coarser steps, and took 851 s against 577 s.

.. list-table:: Two-core CI by source
   :header-rows: 1

   * - Source
     - Runs
     - d7dbbc3
     - issue 19
     - issue 20
     - issue 28
     - issue 32
   * - packages and views (``make all``)
     -
     - not recorded
     - 19 s
     - 22 s
     - not recorded
     - not recorded
   * - unit tests
     - 751 cases in the issue 19 tree, 790 in the issue 20 tree, 853 at issue 28, 865 at issue 32
     - 379 s
     - 196 s
     - 215 s
     - 310 s
     - 249 s
   * - ``make check-layout`` and ``make characterise``
     -
     - 29 s
     - 22 s
     - 21 s
     - not recorded
     - not recorded
   * - rectifier's schematic rows
     - 35 (21 steady, 7 series, 7 startup)
     - 517 s
     - 149 s
     - 124 s
     - not recorded
     - not recorded
   * - detector's schematic rows
     - 7 corners and 40 tt samples
     - not run
     - 84 s
     - 101 s
     - not recorded
     - not recorded
   * - ``make model-tracking``
     - both models at every table point, 2 extracted points
     - not run
     - not run
     - 33 s
     - not recorded
     - not recorded
   * - ``make wakeup``
     - both models, 9 cases
     - not run
     - not run
     - 12 s
     - not recorded
     - not recorded
   * - signoff/rectifier.toml, drc, lvs, pex, lef, rebuilt
     - 4 cells
     - not recorded
     - 13 s
     - 11 s
     - 16 s
     - 19 s
   * - signoff/rectifier.toml, spec
     - 35 (21 steady, 7 series, 7 startup)
     - 311 s
     - 236 s
     - 244 s
     - 280 s
     - 243 s
   * - signoff/rectifier.toml, faults
     - 7 steady and 7 startup for the pump cut, drc, 2 lvs, the layout check
     - 671 s
     - 242 s
     - 252 s
     - 319 s
     - 296 s
   * - signoff/rectifier_sizes.toml, spec (21 stages)
     - 35
     - 712 s
     - 349 s
     - 326 s
     - 450 s
     - 418 s
   * - signoff/detector.toml, spec
     - 7 release, 7 release_fast, 120 samples, 14 power_cycle at issue 28 and 42 at issue 32
     - 325 s
     - 362 s
     - 320 s
     - 577 s
     - 851 s
   * - signoff/detector.toml, faults
     - 7 release, and one power_cycle at issue 32
     - 45 s
     - 32 s
     - 35 s
     - 39 s
     - 88 s
   * - signoff/detector.toml, drc, lvs, pex, lef, rebuilt
     - 9 cells
     - not recorded
     - 7 s
     - 8 s
     - 19 s
     - 18 s
   * - whole ``.ci/run``
     -
     - 50 min 12 s
     - 28 min 16 s
     - 28 min 30 s
     - 39 min 55 s
     - 42 min 20 s

The rectifier's schematic rows fell from three windows a run to one. The pump-cut runs fell from four or five windows to one or two. The 21-stage size's runs at 900 and 960 MHz fell from two or three windows to one, since their rows in benches/steady_start_rectifier_s21.csv are now the ends of accepted windows. The unit tests run the two shifted steady starts side by side and start the energy check from the schematic's table. The runs shared the machine with other work, so their figures can differ by a fifth from run to run. Earlier runs, on 23 December 2026, took 53 min 36 s at f3c6870 and 62 min 8 s at 7ee1ed3, whose mismatch samples still ran the whole ramp. The whole CI at 4796280, on a clean clone with an empty HOME pinned with ``taskset -c 0,1`` on 24 December 2026 while schematic runs of the detector loaded cores 2 to 7, was green in 34 min 44 s (09:59:44 to 10:34:28); its sources were not timed one by one.

The reference cells of the detector's configuration add little: their drc, lvs, pex, lef and rebuilt checks take seconds, and their characterisation in ``make characterise`` adds two extractions and five short DC runs.

The faults check of ``signoff run signoff/rectifier.toml`` is set by the two pump-cut entries, whose seven runs each go in series on one core. In the run of the issue 19 tree it took 242 s for all six entries. Its ss_cold run of pump_cap_cut_startup stops after 11 pieces of 5 us without a warm run, because the weakened output never reaches 0.9 V.

Checks beside the benches
~~~~~~~~~~~~~~~~~~~~~~~~~

``make dickson`` compares every output voltage and efficiency that the schematic rows report with the Dickson model of the semi-passive tag paper (Analysis and design of power efficient semi-passive RFID tag, section 3, equations 10 to 15), with effective Vth, Rs and Cj fitted once at tt and 1 MOhm. It lists each point as PASS or MISS against bands of 15% on the output and 25% on the efficiency, and a miss is reported, not failed. The model has no reverse conduction and no body effect, so the cold corners (output too low in the model) and the hot corners (efficiency too high) fall outside the band. doc/studies/dickson.rst gives the fit, the band and the comparison over loads, stage counts and amplitudes.

The energy balance (``make energy-balance``, and a test in tests/test_energy.py) runs one accepted steady window at tt and 900 MHz with every transistor terminal probed. The source power must match the load power, the storage term and the dissipation in every device within 2%, and the efficiency of the window must lie within 0.2% of the same window at half its step limit (10 ps against 5 ps, with reltol 1e-5 in the fine run). The bench ``step`` runs that comparison alone on the extracted netlist at any corner. doc/studies/energy_balance.rst gives the figures.

Detector
--------

The power-on and wake-up detector ``detector`` holds ``valid`` low until the harvested rail has passed its release threshold. It compares two branches fed from the rail: branch 1 is R1 into one PNP unit (node ``p``), branch 2 is R1 and R2 into eight units (node ``nn`` between R1 and R2, ``e8`` below R2). Both branches carry the same current, Vt ln 8 / R2, where v(nn) equals v(p), and the rail there is Vrel = VBE1 + (R1/R2) Vt ln 8. R1 is the reference poly string of 60 segments and R2 a string of 11 equal segments, so R1/R2 = 5.45. The reference is the 3 x 3 PNP array, centre unit on ``p``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vdd``
     - supply
     - harvested rail, the rectifier's ``out``
   * - ``valid``
     - out
     - swings from 0 V to the rail; high once the rail has passed the release threshold
   * - ``vss``
     - supply
     - ground and substrate

Before release the detector is the rectifier's only load, and the rail then rises far above what 1.8 V devices take: 2.53 V at ff_hot into 10 MOhm, 2.80 V into 50 MOhm and about 3.05 V with no load but the storage (extracted rectifier, 350 mV, 900 MHz, coarse runs at a 100 ps step settled to under 0.01 mV/us on 23 December 2026 with scripts that are not committed; the figure with no load is extrapolated). The detector draws 244 to 618 nA at 1.2 V, a load of 5 MOhm or less, so its highest rail lies under 2.53 V, and the release bench ramps to 3.0 V for margin. At ss and -40 C the 5 V devices need 0.7 to 1.0 V of gate drive for nanoamperes, so no comparator of 5 V devices works at a 1.0 V rail. The detector therefore keeps only 5 V, 3.3 V native and passive devices on the rail and runs its comparators from a local supply ``vloc`` of 1.8 V low-threshold devices. A native follower (``MP``, 40 um) passes the rail to ``vloc`` and its gate is fed from the rail through a poly string and clamped by two thick-oxide diodes, so ``vloc`` follows the rail up to about 1.0 V and never exceeds 1.76 V (ss_cold). Only the output stage sits on the rail: a 5 V PMOS (``MO``) pulls ``valid`` up, and a long-channel native (``MD``, 0.42 um by 4 um) pulls it down whenever the logic says low, so ``valid`` stays low at rails where nothing else works. A native gate capacitor (``MV``, 4 um by 2 um, gate on ``valid``) holds ``valid`` down against the rail's coupling through ``MO``'s drain junction at the start of a fast ramp, where ``MD`` conducts too little: without it ``valid`` read 0.056 to 0.092 V at a rail of 0.101 V, above half the rail, in the release_fast runs at tt, tt_cold, ss_cold and ff_cold (``signoff sim signoff/detector.toml release_fast --schematic``, 23 December 2026).

Two comparators run from ``vloc``. The main one compares ``p`` with ``nn``. The conduction comparator compares ``p`` with ``e8`` through a pair of ratio 1 to 3, so it reports conduction only once ``p`` lies n Vt ln 3 (29 mV at -40 C) above ``e8``, which happens only when the PNPs carry current, and ``valid`` needs both (second review, case 1). In each comparator the second stage's sink copies the current of the first stage's diode-connected load, and the driver is 1.5 times wider than the load. A comparator starved of supply leaves both first-stage outputs equal, and the wider driver then holds its output at below-threshold. In normal operation the ratio costs a few millivolts of input offset, about +30 mV on vrel at tt. After release a native switch (``MH``) shorts the 10 segments of branch 2's R1 nearest ``nn``, which gives the hysteresis.

When the reader's carrier goes away with the core on, the rail falls as the 20 pF storage discharges into the core, at about 50 V/ms, far faster than the 10 to 30 nA comparators follow. At the cold corners ``vloc`` falls with the rail before they flip, so the logic does not raise ``o4`` in time and ``MO`` stays on until it runs out of gate drive. Two copies of the bias diode ``MB`` give the outputs a defined state from there on, and their gate ``nk`` keeps the bias after the rail has gone. A low-threshold switch ``MS``, gated by ``vloc``, passes ``nb`` to ``nk`` while the local supply stands high and opens as it collapses. The gate capacitor ``MN``, about 0.18 pF at 0.4 V and tt, then holds ``nk`` within 60 mV of its value at the loss over 50 us off. ``MK`` sinks one bias current from ``valid`` through a 3.3 V native cascode ``MKC``, whose gate on ``nk`` keeps the 1.8 V device off the rail and its drain near ``nk`` however low ``vloc`` falls. ``MG5``, of twice the unit's length, pulls the NOR's output ``o5`` low once the NOR's series pull-up starves, so ``o4`` rises to ``vloc`` and turns ``MD`` on, and the logic holds no stale release when the carrier returns. ``valid`` therefore falls once ``MO`` can no longer hold it up, with up to 1 pF on it (Power cycle). In the released state both copies draw their current from the rail, about 1.6 bias currents, which is part of iq, and ``MS`` and ``MN`` draw none. ``MS`` is a low-threshold device so that ``nk`` follows ``nb`` on a rising rail, which it has reached by a 1.1 V rail at ss_cold on the release bench's ramp. These figures, and the rails at which the logic turns over in Power cycle, come from scratch runs of 25 December 2026: reruns of the row's runs at tt and ss_cold with 1 pF and of the release bench at ss_cold that saved the inner nodes, and an AC run of ``MN`` alone.

``Detector(...)`` in rickl/params.py holds the parameter set: the strings r1, r2, bias and gate, the PNP reference, the enable ratio and the size of every transistor group. ``python -m rickl.schematic --detector`` writes xschem/detector.sch, detector.sym and the R2 string's detector_r2.sch and .sym from it, with a net label on every pin. The committed copies have rebuilt entries in signoff/detector.toml. The generator places the reference poly_string and pnp_array symbols and refuses other sizes of those parts until the string generator serves them.

.. list-table:: Parameters of ``Detector()``
   :header-rows: 1

   * - Field
     - Default
     - Devices
   * - ``r1``
     - reference poly string, 60 segments of 0.35 um x 58.75 um, tap after 10
     - R1 of both branches; ``MH`` shorts the segments up to the tap in branch 2
   * - ``r2``
     - 11 segments of the same resistor
     - R2 of branch 2
   * - ``bias``, ``gate``
     - reference poly string
     - bias resistor of ``MB``, gate feed of the clamp
   * - ``reference``
     - ``PnpArray()``, 3 x 3 units of 0.68 um
     - the PNPs of both branches
   * - ``enable_ratio``
     - 3
     - ``e8`` devices against one ``p`` device in the conduction comparator
   * - ``pair``
     - nfet_01v8_lvt, 8 um x 4 um, 2 fingers
     - main pair; the conduction comparator uses half the width
   * - ``load``
     - pfet_01v8_lvt, 16 um x 4 um, 4 fingers
     - mirror loads and their copy; the drivers are 1.5 times as wide
   * - ``unit``
     - nfet_01v8_lvt, 1 um x 4 um
     - bias diode, two per tail, sinks and their diodes, ``MK``
   * - ``logic_n``, ``logic_p``
     - 1.8 V low-threshold, 1 um x 0.5 um
     - NOR gate and inverter
   * - ``keeper``
     - nfet_01v8_lvt, 1 um x 8 um
     - ``MG5``, bias copy that pulls ``o5`` low when the NOR starves
   * - ``sample``
     - nfet_01v8_lvt, 1 um x 1 um
     - ``MS``, passes ``nb`` to the keepers' gate ``nk`` while ``vloc`` stands high
   * - ``bias_hold``
     - nfet_01v8_lvt, 4 um x 8 um
     - ``MN``, gate capacitor that holds ``nk`` once ``MS`` opens
   * - ``cascode``
     - nfet_03v3_nvt, 1 um x 0.9 um
     - ``MKC``, cascode of ``MK``, gate on ``nk``
   * - ``switch``
     - nfet_03v3_nvt, 1 um x 0.9 um
     - hysteresis switch ``MH``
   * - ``pass_device``
     - nfet_03v3_nvt, 40 um x 0.9 um, 8 fingers
     - local-supply follower ``MP``
   * - ``clamp``
     - nfet_g5v0d10v5, 4 um x 2 um
     - two diodes on the follower's gate
   * - ``output``
     - pfet_g5v0d10v5, 10 um x 0.5 um, 2 fingers
     - ``MO``, pulls ``valid`` to the rail
   * - ``pull_down``
     - nfet_05v0_nvt, 0.42 um x 4 um
     - ``MD``, pulls ``valid`` low
   * - ``hold``
     - nfet_05v0_nvt, 4 um x 2 um
     - ``MV``, gate capacitor from ``valid`` to ``vss``
   * - ``ring``
     - ``GuardRing(spacing=1.0, width=1.0)``
     - the p-tap ring around the whole layout, ``vss``

Layout
~~~~~~

``detector(layout, Detector())`` in rickl/layout/detector.py draws the block from ``mos``, ``poly_string``, ``pnp_array`` and ``guard_ring`` alone, with one cell per distinct transistor size. A channel of horizontal met3 tracks, one per net, runs through the middle of the block. Below it lie the supply, bias and main comparator transistors and most of the conduction comparator in one row. Above it lie the five strings, the PNP array and the rest of the transistors, with their ports facing the channel. Each transistor brings its gate up at its pad and its drain, source and body out on met1 tabs to three columns right of its diffusion. A via stack and a met2 stub take each pin of the lower row up to its net's track, and a met4 stub takes each pin of the upper row down to it, so stubs from above and below never meet. The two R1 strings stand side by side in the same direction, the 1:8 array keeps its centre unit on ``p``, and the input pairs of both comparators (``M1`` and ``M2``, ``ME1`` among ``ME2A`` to ``ME2C``) stand side by side with their input tracks ``nn`` and ``p`` next to each other, so that both inputs see the same stub, via and track. The ``vss`` track runs to the ring's west side, and ``vdd`` and ``valid`` are labelled on their tracks at the channel's west end. ``valid``'s track lies next to ``vss``'s, away from the rail's. ``MS``, ``MN``, ``MK`` and ``MKC`` stand next to ``MB`` in the lower row, so the track of the held gate ``nk`` stays short. Its extracted coupling to ``nb``, whose track runs beside it and falls with the rail, is 5.7 fF (``signoff run signoff/detector.toml``, 25 December 2026). Keep these devices together if you move them, because a track of ``nk`` across the whole channel couples about four times as much, enough to make the power cycle miss with 1 pF at tt and the cold corners. The cell measures 369.7 um by 96.2 um (35,563 um2, ring included).

``make check-layout`` runs the layout check's rules 1 and 5 on the detector (``python -m rickl.checks.layout build/gds/detector.gds --rules 1,5 --detector``). Every diffusion must lie inside a closed p-tap ring on ``vss`` (rule 1). Every segment body of the five strings must be exactly as wide and as long as its string's parameter set gives it, to the database unit, and every string must hold exactly its segment count (rule 5). ``--detector`` takes the string cells and their parameter sets from ``Detector()`` as detector() draws them, so both R1 strings, the bias string and the gate string share ``detector_string1`` while their parameter sets are equal, and R2 is ``detector_string2``. Rules 2 to 4 concern the RF net and the MiM arrays, which the detector does not have, and the check prints them as not run. The same target runs rule 5 alone on the poly_string reference cell (``--rules 5 --reference poly_string``), which has no diffusion for rule 1. LVS compares each string's merged length only within its 1% size tolerance, so segment 29 of the bias string cut from 58.75 to 49.695 um, 0.26% of the string, passes DRC and LVS, and rule 5 catches it. tests/test_layout_check.py runs rule 1 on the clean detector and on one whose ring has a 1 um gap, where all 41 transistors fail the rule, and rule 5 on the clean detector and reference cell and on segments that are cut, widened, removed or added. ``make lef`` writes lef/detector.lef, with ``valid`` as an output pin.

Release bench
~~~~~~~~~~~~~

``python3 -m rickl.benches.release --top V`` ramps the rail from 0 V at 1 V/ms to the knee, 0.1 V above the corner's vdd, on to V and back down to vdd at 10 V/ms, holds it there for 200 us and ramps it down at 1 V/ms until the rail reaches 0.4 V, where the run stops. On this ramp the comparators lag the rail, which raises vrel and widens hyst. At ss_cold a slower ramp gives less than the hysteresis row's 50 mV. ``valid`` crosses only below the knee, where the ramp is slow, and the fast stretch only serves the vmax rows. The falling threshold lies at 0.67 V or more at every corner, and a detector that has not fallen by 0.4 V fails on the missing crossing. Stopping there left every figure of the extracted release bench unchanged to the digits it prints at the seven corners (``signoff sim signoff/detector.toml release --samples 0 -j 4``, 23 December 2026). A mismatch sample, a run with ``SIGNOFF_SEED`` set, stops at the knee and prints ``vrel`` alone, because the sampled rows read nothing else, which halves the detector's spec check. The 120 samples of ``signoff sim signoff/detector.toml release -j 4`` (23 December 2026) read the same vrel to the digits printed as with the whole ramp. V must lie above the knee. It prints ``vrel`` (V, the rail where ``valid`` first rises through half the rail), ``hyst`` (mV, vrel less the rail where it falls through half the rail on the way down), ``iq`` (nA, the mean rail current over the last 100 us of the hold) and ``vmax_1v8``, ``vmax_3v3`` and ``vmax_5v0`` (V, the largest voltage between two terminals of any device of each rating class, 1.95, 3.6 and 5.5 V). With ``--fast`` it only rises, at the slope that benches/release_slopes.csv gives for the corner, and prints ``vrel``. The run fails on a high ``valid`` anywhere the rail lies between 0.1 and 0.8 V on the way up, on more than one crossing on one ramp and on a missing crossing. The step limit is 4 us throughout. Against a 1 us limit the schematic reads vrel 0.2 to 2.9 mV and hyst 1.0 to 4.3 mV lower over the seven corners. One run to 3.0 V took about 10 s on one core before the early stop, against 22 s with the whole ramp at 1 V/ms, and the stop saves a further 0.4 ms of the 3.05 ms. In ``signoff sim signoff/detector.toml release --schematic --samples 0 -j 3`` on 23 December 2026 the fast stretch moved vmax by at most 0.4 mV and iq not at all, and vrel and hyst by at most 1.4 mV save at ss_cold, where both fell by 2.2 mV, to 1.0099 V and 48.65 mV, below the hysteresis stretch row's 50 mV. That shift comes from rounding at the 4 us limit and not from the ramp. The old ramp reads the same at ss_cold with its corners written out as numbers, and at a 1 us limit both ramps read 1.0123 V and 51.88 mV there. At 5 and 3 V/ms the ss_cold figures are the same.

benches/release_slopes.csv holds, for each corner, the steepest slope of the extracted rectifier's cold start between 0.80 and 1.10 V, which always lies at 0.80 V: 0.088 V/us at ss_cold to 0.441 V/us at ff_hot into 1 MOhm, and 0.123 and 0.244 V/us at ss_cold and ff_cold into 20 MOhm, where that is steeper (``python -m rickl.benches.release_slopes -j 1``, 23 December 2026).

Power cycle
~~~~~~~~~~~

A passive tag loses its carrier routinely, with its core on. ``python3 -m rickl.benches.power_cycle --top V`` starts the rail at 1.3 V from a DC operating point, where the detector has released at every corner, and holds it there for 20 us. It then lets the rail decay as the 20 pF storage does into the 1 MOhm core, with a time constant of 20 us, for the time off, which signoff gives the bench as ``SIGNOFF_OFF`` (``--off`` when you run it by hand). A capacitor from ``valid`` to ground, given as ``SIGNOFF_CLOAD`` in farads (``--cload``, 0 for none, at most 1 nF), stands for the input that ``valid`` drives. After 50 us off the rail stands at 0.107 V, and after 1 ms at practically 0 V. The rail then rises at the corner's slope from benches/release_slopes.csv to V and stays there for 20 us. The run counts a miss for each of these:

- ``valid`` does not fall through half the rail while the carrier is off, or rises through it again before the carrier returns;
- after the fall, ``valid`` does not get under a tenth of the rail, or rises above that tenth again before the carrier returns;
- on the return, ``valid`` stands above half the rail anywhere the rail lies under 0.8 V;
- on the return, ``valid`` does not cross half the rail exactly once, rising.

Crossings are read only where the rail lies above 0.1 V, as in the release bench. Below a rail of 0.1 V the tenth and the half are taken of 0.1 V (10 mV and 50 mV), because ngspice resolves node voltages only to about a microvolt. The bench prints ``misses`` and, where they exist, ``vfall`` (V, the rail at the fall), ``tfall`` and ``tlow`` (us after the loss, at the fall and where ``valid`` gets under a tenth of the rail) and ``vreturn`` (V, the rail at the rise on the return). A run that ends early, a detector that is not high before the loss and a garbled input fail the run. The rail's source has a point every 0.5 us over the first 100 us of the decay and one every 20 mV of the return, each a breakpoint, and the step limit is 2 us elsewhere. Against 4 mV steps on the return, the 42 runs of the row on one extracted layout read the same misses, vfall, tfall and tlow, and vreturn within 0.7 mV, in about a third of the time (scratch runs while mending issue 32, 25 December 2026). tests/test_power_cycle.py holds each rule just inside and just past its bound on made-up runs, and refuses a load that is missing, garbled, negative or above 1 nF.

The project row power_cycle runs the bench at every corner with 50 us and 1 ms off, each with ``valid`` unloaded and with 100 fF and 1 pF from ``valid`` to ground, and requires no miss. The power cycle therefore holds with a capacitive load of up to 1 pF on ``valid``. No larger load and no load with a DC path was run. The table gives the extracted detector's fall and return in the run of the next section. The fall does not depend on the time off, and the load moves the rise on the return by at most 0.07 V. On the slow release ramp the detector falls at 0.69 V or more, so on this decay ``valid`` falls late and at a lower rail. At tt and the cold corners it falls where ``MO`` runs out of gate drive and ``MK``, on its held gate, takes ``valid`` down. With 1 pF the held ``MG5`` also turns the logic over, at a rail of about 0.27 V at tt and 0.45 V at ss_cold, which raises ``o4`` and turns ``MD`` on. A load delays the fall there, to a rail of 0.22 to 0.38 V with 1 pF, and ``valid`` is under a tenth of the rail by 39 us after the loss, 11 us before the carrier returns after 50 us off. After a cold start at the corner's slope and 100 us at 1.3 V, the same cycle with 1 pF gave the same misses, fall and return at every corner (scratch runs, 25 December 2026). At the hot corners ``MO`` holds on to lower rails, the comparators flip first at tt_hot and ff_hot, and the load moves the fall by at most 0.12 V.

.. list-table:: Power cycle, extracted
   :header-rows: 1

   * - Corner
     - Rail at the fall, unloaded
     - 100 fF
     - 1 pF
     - Under a tenth after the loss, 1 pF
     - Rail at the rise, unloaded, 50 us off
     - 1 ms off
   * - tt
     - 0.592 V
     - 0.505 V
     - 0.224 V
     - 38.1 us
     - 2.261 V
     - 2.460 V
   * - tt_cold
     - 0.745 V
     - 0.628 V
     - 0.299 V
     - 31.8 us
     - 1.959 V
     - 2.149 V
   * - tt_hot
     - 0.469 V
     - 0.469 V
     - 0.462 V
     - 21.5 us
     - 1.977 V
     - 1.897 V
   * - ss_cold
     - 0.813 V
     - 0.703 V
     - 0.380 V
     - 26.2 us
     - 1.751 V
     - 1.906 V
   * - ss_hot
     - 0.413 V
     - 0.357 V
     - 0.299 V
     - 31.0 us
     - 2.100 V
     - 2.050 V
   * - ff_cold
     - 0.678 V
     - 0.558 V
     - 0.229 V
     - 38.9 us
     - 2.513 V
     - 2.722 V
   * - ff_hot
     - 0.595 V
     - 0.594 V
     - 0.588 V
     - 16.4 us
     - 1.835 V
     - 1.773 V

On the return ``valid`` rises late, as on the release_fast ramp, because the logic restarts from a low rail. The table of the detector's model (Behavioural models) runs the same cycle, unloaded with 50 us off, at -40 and 125 C for each process and passive corner, and every run of it is met. With ss transistors and high passives at -40 C, which is not a locked corner, ``valid`` rises once on the return, at 2.93 V, against 2.82 V on the release_fast ramp from 0 V at the same slope and temperature.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/detector.toml`` runs every row on the netlist that Magic extracts from the layout, with its wiring capacitance. Stretch rows are printed and gate nothing. The figures below are from ``signoff run signoff/detector.toml -j 7`` on 25 December 2026 (spec check 351 s on an 8-core machine shared with other runs), on the working tree of issue 32, with ``MS`` and ``MN``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, worst
     - Where
   * - release
     - 0.8 to 1.1 V
     - 0.854 to 1.023 V
     - tt_hot, ff_cold
   * - release_mc (40 samples)
     - 0.8 to 1.1 V
     - 0.926 to 1.006 V
     - tt
   * - release_mc_hot (40 samples, stretch)
     - 0.8 to 1.1 V
     - 0.818 to 0.906 V
     - tt_hot
   * - release_mc_cold (40 samples, project row)
     - 0.8 to 1.1 V
     - 0.982 to 1.057 V
     - tt_cold
   * - release_fast (project row)
     - 0.8 to 1.1 V
     - missed: 1.773 to 2.638 V
     - every corner
   * - hysteresis (stretch)
     - at least 50 mV
     - missed at ss_cold when read on a slower ramp (60.9 mV on the 1 V/ms ramp)
     - ss_cold
   * - quiescent (stretch)
     - at most 100 nA
     - missed: 243 to 617 nA
     - ff_hot
   * - vmax_1v8, vmax_3v3, vmax_5v0 (project rows)
     - 1.95, 3.6, 5.5 V
     - 1.754, 3.0, 3.0 V
     - ss_cold, every corner
   * - power_cycle (project row)
     - no miss
     - no miss
     - every corner, 50 us and 1 ms off, unloaded, 100 fF and 1 pF

The table below sets the extracted release bench of that run against the schematic's at every corner (``signoff sim signoff/detector.toml release --schematic --samples 0 -j 4``, 25 December 2026, same tree). The schematic carries the layout's finger counts as ``nf``.

.. list-table:: Release bench at every corner, schematic and extracted
   :header-rows: 1

   * - Corner
     - vrel, schematic
     - vrel, extracted
     - Shift
     - hyst, schematic
     - hyst, extracted
     - iq, extracted
   * - tt
     - 0.9579 V
     - 0.9620 V
     - +4.1 mV
     - 132.8 mV
     - 140.8 mV
     - 305.0 nA
   * - tt_cold
     - 1.0100 V
     - 1.0171 V
     - +7.1 mV
     - 88.8 mV
     - 102.0 mV
     - 257.2 nA
   * - tt_hot
     - 0.8500 V
     - 0.8540 V
     - +4.0 mV
     - 136.9 mV
     - 144.8 mV
     - 381.8 nA
   * - ss_cold
     - 1.0060 V
     - 1.0113 V
     - +5.3 mV
     - 50.9 mV
     - 60.9 mV
     - 276.8 nA
   * - ss_hot
     - 0.8660 V
     - 0.8729 V
     - +6.9 mV
     - 168.9 mV
     - 182.3 mV
     - 292.3 nA
   * - ff_cold
     - 1.0160 V
     - 1.0231 V
     - +7.1 mV
     - 105.8 mV
     - 117.9 mV
     - 242.7 nA
   * - ff_hot
     - 0.8691 V
     - 0.8700 V
     - +0.9 mV
     - 104.0 mV
     - 108.8 mV
     - 617.1 nA

Extraction raises vrel by 0.9 to 7.1 mV and lowers the falling threshold by about as much, so the hysteresis grows by 5 to 14 mV. Both come from the wiring capacitance on the comparators' outputs, which at 10 to 30 nA answer a few microseconds late. With every extracted capacitor removed, the extracted netlist of the detector before ``MK`` and ``MG5`` read the schematic's vrel at tt exactly and within 1.1 mV at ff_hot. iq and the vmax rows move by under 1.5 nA and 2.1 mV. Against the earlier schematic with one finger per transistor, ff_hot shifted by 16.3 mV, because each narrower finger of the layout takes another model bin, so the generated schematics now write the layout's ``nf``. doc/studies/detector_extraction.rst gives the variants and the commands.

After extraction the mismatch samples spread vrel with a sigma of 14.8 mV (tt_cold) to 17.7 mV (tt_hot), about 2 mV at the comparator's input. On the one-finger schematic it was 15.0 to 17.6 mV. Doubling the area of the comparator's pair and loads halved it from 31 mV, and the ratio of 1 to 3 in the conduction comparator together with the wider driver removed the releases at 0.668 V that 6 of 40 cold samples showed with a ratio of 1 to 2 and an equal driver.

The quiescent row is traded for speed and for starvation margin. At tt, 231 of the 305 nA run through the local supply into the two comparators, their bias and ``MG5``, 28 nA run through ``MO`` into ``MK``, and the two R1 draw 45 nA. The divider alone would meet the row.

The fast release is not met: 1.773 V at ff_hot to 2.638 V at tt_cold after extraction, in the run of the table above, and 1.977 to 2.736 V on the schematic (see Using the detector in your own design). The divider's two R1 of 20 MOhm each charge the input pair's gates and their own capacitance to the substrate, so on the fast ramp ``nn`` rises above ``p`` only at 1.33 to 2.03 V of rail, and the comparators, at 10 to 30 nA of bias, take another 0.4 to 0.7 V. At ff_cold the slow release leaves 0.08 V to the limit, about 0.33 us at 0.244 V/us, for the divider and both comparators together (design review, finding 12). doc/studies/release_fast.rst records three attempts beyond the built design: a smaller pair, a divider of half the resistance, a bias boosted by a capacitor from the rail, and a compensated divider. The best released at 1.176 to 1.547 V, still above 1.1 V at every corner, and each costs quiescent current or new mismatch runs. The row's ``out_of_reach`` in signoff/detector.toml names one record for each of the three attempts (doc/studies/release_fast/attempt_1.rst to attempt_3.rst), so signoff measures and prints it on every run, and it stays in signoff/pending with its figure. It is the one row of the project that may stand unmet at a release.

``make detector-check`` (``python -m rickl.checks.detector``, run by ``make test`` after the sign-off) compares the release at tt with the hand value VBE1(I) + (R1/R2) dVBE, with I = dVBE / R2, the VBE and dVBE of the PNP array's characterisation at 27 C and R2 from the string's hand resistance, within 5%. The check reads the extracted figures that ``signoff run`` leaves in build/signoff/detector/spec/values.csv. In the run above the hand value was 0.9282 V and the bench read 0.9620 V, +3.6%, which is the offset that the wider driver adds together with the wiring's 4 mV. A divider of twice or half the ratio would miss by -22% or +24%. It then splits the supply of the schematic into its five branches, takes their currents from a DC operating point at 1.2 V and tt, and compares their sum with the bench's iq within 2%: 305.19 nA at the schematic's operating point against 304.95 nA from the extracted bench.

The specification's fault divider_missized is planted by tests/faults/divider_missized.patch, which cuts R2 in ``Detector()`` from 11 to 7 segments, so R1/R2 rises from 5.45 to 8.57. Its [[fault]] entry in signoff/detector.toml rebuilds the netlists and the layouts with ``make cells gds``, so LVS still matches, and must fail ``spec:release`` on the extracted netlist. In the run of the table above the release read 1.102 to 1.169 V, above 1.1 V at every corner, and the fault was caught.

The project's fault hold_bypassed is planted by tests/faults/hold_bypassed.patch, which puts the gates of ``MK``, ``MG5`` and ``MKC`` back on ``nb`` in devices(), so ``MS`` and ``MN`` hold a node that drives nothing. Its entry rebuilds the views in the same way and runs one power cycle at tt with 1 pF on ``valid`` and 50 us off with ``signoff sim``, which must print a miss of the row. In the run of the table above that cycle missed three times and the fault was caught. Both faults together took 52 s.

doc/studies/crossings.rst runs the rectifier's startup bench and the detector's release bench, both extracted, at the eight corners that the specification's ranges allow beyond the locked ones, with ``bash doc/studies/crossings/run.sh``. Both blocks hold their rows there: the detector releases at 0.862 to 1.016 V.

Using the detector in your own design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector is placed in your schematic as xschem/detector.sym, with ``vdd`` on the rectifier's ``out``, ``vss`` on ground and ``valid`` on the enable input of the core that the rail feeds. The checkout, the xschemrc lines and the model library are those of the rectifier (see Using the rectifier in your own design).

The figures of this section come from ``taskset -c 7 bash doc/studies/detector_usage/run.sh`` (25 December 2026, ngspice-45, working tree of issue 32, whose detector holds the keepers' gate ``nk`` with ``MS`` and ``MN``), on the schematic netlist and one core. The script first runs ``signoff sim signoff/detector.toml release release_fast --schematic --samples 0 -j 1``, and its own decks in doc/studies/detector_usage/ include the header and netlist that this run writes for each corner, so they use the corners of signoff/detector.limits.toml. The runs are kept under build/usage/. None of them was made on the extracted netlist.

The detector draws its current from the rail before release as well as after it, so count it in the rectifier's load from the start. supply.sp ramps the rail from 0 to 2.5 V at 0.1 V/ms, a tenth of the release bench's slope, and reads the rail current on the way up. At 1.2 V it reads the release bench's iq within 0.1 nA at every corner. Extraction moves iq by less than 1.5 nA (see Rows after extraction), so the extracted 242.7 to 617.1 nA at 1.2 V stand for the layout. At 0.5 and 0.8 V the detector has not released at any corner. Rails between the falling and the rising threshold give the current of whichever state the detector is in, and are not listed.

.. list-table:: Rail current (nA) on a rising ramp of 0.1 V/ms, schematic
   :header-rows: 1

   * - Corner
     - 0.5 V
     - 0.8 V
     - 1.2 V
     - 1.5 V
     - 2.0 V
     - 2.5 V
   * - tt
     - 48.8
     - 138.4
     - 305.2
     - 403.2
     - 516.2
     - 603.7
   * - tt_cold
     - 28.2
     - 99.6
     - 257.4
     - 378.3
     - 520.2
     - 612.7
   * - tt_hot
     - 105.6
     - 218.0
     - 382.1
     - 456.0
     - 555.4
     - 640.4
   * - ss_cold
     - 20.6
     - 108.6
     - 277.4
     - 419.1
     - 598.4
     - 710.9
   * - ss_hot
     - 67.9
     - 156.2
     - 292.8
     - 357.0
     - 443.1
     - 516.5
   * - ff_cold
     - 32.4
     - 100.1
     - 242.6
     - 346.8
     - 461.6
     - 540.0
   * - ff_hot
     - 219.7
     - 490.8
     - 616.0
     - 705.9
     - 827.4
     - 930.8

``valid`` is pulled up by ``MO`` and down by ``MD``, both driven by the inverter on ``vloc``. After release the inverter holds ``MO``'s gate at 0 V, so its gate drive is the rail itself. Just above the release threshold that is barely more than the threshold of a 5 V PMOS at the cold corners, and the output stage is at its weakest exactly when ``valid`` rises. output.sp ramps the rail at 1 V/ms to 1.2 V, or to 2.5 V, brings it down to the rail in the table and holds it there. A source on ``valid`` then sweeps it from 0 V to the rail in 1 ms, and the table gives the current that ``valid`` sources at 90% of the rail. For the low state the rail rises only to 0.5 or 0.8 V, below every release threshold, and the table gives the current that ``valid`` sinks at 10% of the rail. The source holds ``valid`` at 0 V until the sweep, which does not change the detector's state, because ``valid`` drives no gate inside the block. A rail of 1.0 V, reached from 1.2 V, lies inside the hysteresis at the three cold corners, whose releases lie at 1.006 to 1.016 V.

.. list-table:: Drive of ``valid`` (uA), schematic
   :header-rows: 1

   * - Corner
     - Sourced at 1.0 V rail
     - Sourced at 1.2 V rail
     - Sourced at 2.5 V rail
     - Sunk at 0.5 V rail
     - Sunk at 0.8 V rail
   * - tt
     - 3.43
     - 20.9
     - 235
     - 0.20
     - 0.56
   * - tt_cold
     - 0.33
     - 11.2
     - 278
     - 0.23
     - 0.66
   * - tt_hot
     - 12.1
     - 28.8
     - 197
     - 0.18
     - 0.44
   * - ss_cold
     - 0.073
     - 5.73
     - 260
     - 0.17
     - 0.51
   * - ss_hot
     - 8.52
     - 23.9
     - 184
     - 0.14
     - 0.37
   * - ff_cold
     - 1.15
     - 18.4
     - 298
     - 0.29
     - 0.82
   * - ff_hot
     - 16.1
     - 34.1
     - 210
     - 0.22
     - 0.52

rise.sp ramps the rail from 0 V at 1 V/ms with a capacitor from ``valid`` to ground and reads the time that ``valid`` takes from 10% to 90% of the rail, at a step limit of 0.5 us. Times under that limit rest on ngspice's own step control, so the two at tt that came out under 0.11 us are given only as a bound. The rail at which ``valid`` passes half the rail moves up with the load, by 22.7 mV at ss_cold with 10 pF.

.. list-table:: Rise of ``valid`` into a load capacitance on a ramp of 1 V/ms, schematic
   :header-rows: 1

   * - Load
     - Rise, ss_cold
     - Rail at half, ss_cold
     - Rise, tt
     - Rail at half, tt
   * - none
     - 0.17 us
     - 1.0067 V
     - under 0.11 us
     - 0.9589 V
   * - 100 fF
     - 0.77 us
     - 1.0070 V
     - under 0.11 us
     - 0.9590 V
   * - 1 pF
     - 5.8 us
     - 1.0097 V
     - 0.35 us
     - 0.9591 V
   * - 10 pF
     - 34.5 us
     - 1.0294 V
     - 3.07 us
     - 0.9606 V

``valid`` therefore suits a capacitive load with no DC path, such as the gate input of a CMOS stage or of a thick-oxide power switch, up to about 1 pF where a rise of 6 us at ss_cold is acceptable. It swings to the rail, which can stand at up to about 2.5 V before the core draws its load, so the gate that it drives must be rated for the rail. Use a 5 V device, never a 1.8 V one, whose rating is 1.95 V. The gate drive that ``valid`` gives is the rail, and at ss and -40 C the 5 V devices need 0.7 to 1.0 V of gate drive for nanoamperes, so a switch gated by ``valid`` conducts little until the rail stands well above the release threshold at the cold corners. No power switch was simulated here. ``valid`` does not suit a load that draws DC current, such as a pull-down resistor, a biased input or a current-mode level shifter, because at ss_cold and a 1.0 V rail a load of more than 73 nA pulls it below 90% of the rail. Nor does it suit loads of 10 pF or more, or use as a supply. Drive such loads through a buffer of your own that works at the release threshold. While ``valid`` is low, ``MD`` and ``MK`` sink 0.14 to 0.29 uA at a 0.5 V rail and 0.37 to 0.82 uA at 0.8 V with ``valid`` at 10% of the rail, and current fed into ``valid`` before release, for example by leakage from a pull-up, must stay well below that.

The kit's sky130_fd_pr__res_xhigh_po_0p35 computes its body resistance from its own terminal voltages, which makes the body a behavioural element, and the detector holds 251 segments (four strings of 60 and the 11 of R2). Their evaluation sets the detector's simulation time. cost.sp runs the release bench's own ramp at each corner and prints ngspice's ``rusage``. The transient took 6.17 ms (ss_hot) to 10.25 ms (ff_hot) of CPU time per time point, 697 to 723 points and 4.3 to 7.4 s per run, of which 69 to 74% is the loading of the device equations. doc/studies/detector_usage/poly_linear.spice holds a linear stand-in that keeps the kit's head and body resistance and the substrate capacitance of each segment and drops the voltage coefficients. With it the same ramp took 0.34 to 0.55 ms per time point, 16 to 25 times less, and read the kit's vrel within 2.3 mV, hyst within 2.2 mV and iq within 0.16 nA at every corner. For system runs in which the detector's own thresholds are not under test, you can include the stand-in and rename the segments' subcircuit to ``poly_linear`` in the detector's netlist, as run.sh does. Sign off with the kit's model.

The string's body carries no temperature coefficient in ngspice (see Characterisation of the poly resistor string). With ``tc=1`` the stand-in applies the tc1 and tc2 of the kit's model card, which segment.sp puts at 507.6 kOhm at -40 C and 337.8 kOhm at 125 C against the kit's 433.1 kOhm at every temperature. With them the release ramp read iq 12.6 to 14.0% lower at -40 C and 16.3 to 28.0% higher at 125 C, vrel within 6.9 mV and hyst within 10.0 mV of the kit. Every iq and hysteresis figure of this guide at the cold and hot corners is computed without that coefficient.

The release rows are measured on a ramp of 1 V/ms. On a cold start as fast as the rectifier's own at each corner (benches/release_slopes.csv), the divider's 20 MOhm strings and the 10 to 30 nA comparators lag the rail, and ``valid`` rises late, at a higher rail. The row release_fast reads 1.773 to 2.638 V after extraction (see Rows after extraction) and 1.977 V (ff_hot) to 2.736 V (ff_cold) on the schematic in the run of this section. This is a delay and not a second threshold. At tt_cold, ss_cold and ff_cold a start of 0.44 V/us, which a field stronger than 350 mV gives, made ``valid`` rise, fall again and rise a second time in scratch runs of the detector before ``MS`` and ``MN``, which were not run again. On the schematic ramps ``valid`` rose 2.5 us (ff_hot) to 9.9 us (ss_cold) after the rail had passed the corner's slow-ramp release, 4.5 to 18.2 us after the ramp began, and it stayed low below 0.8 V as the bench requires. On a fast cold start your core is therefore released later than on a slow one and at a higher rail, and in none of these runs at a lower rail than the release threshold. On those ramps the rail had passed the threshold by 1.11 V (ff_hot) to 1.72 V (ff_cold) when ``valid`` rose. How far a real rail gets in that time depends on your rectifier and its load, which no run of this section includes. In a review probe of 24 December 2026, which is not a project run, the extracted rectifier and detector on one rail at 350 mV with the load always connected saw ``valid`` rise once at every corner, 5.8 us (ff_hot) to 23.5 us (ss_cold) after the start.

Not run for this section are the extracted netlist for the output stage and the rise, mismatch samples, the falling edge of ``valid`` into a load, a load on ``valid`` during the fast ramp, a power switch or core on ``valid``, and the detector together with the rectifier, except in the review probe above.

Behavioural models
------------------

Each block has a Verilog-A model for system simulation: veriloga/rectifier.va and veriloga/detector.va. ``make osdi`` compiles both with OpenVAF into build/osdi/, and ``make all`` does it too, so CI fails when openvaf is missing or a model does not compile. The parameter sets are ``.model`` cards in veriloga/rectifier_models.spice and veriloga/detector_models.spice, which ``make model-fit`` writes from the committed tables of extracted runs. A transistor-level transient of both blocks on one rail costs minutes of CPU per simulated microsecond, so the tag's wake-up is judged with the models.

The rectifier's model takes the amplitude of the carrier from an envelope node, which follows the rectified input through a 20 ns time constant. The amplitude sets an open-circuit voltage ``voc``, a diode voltage ``vd`` and an output resistance ``rout``. The output current passes a diode law of fixed saturation current (0.1 uA) and then ``rout`` into ``out``, where ``cout`` holds the chain's and the storage array's charge. The input draws the carrier's mean power through a conductance G, so that the power is G A^2 / 2 at amplitude A. That power is ``kin`` times the output current times ``voc``, plus a loss term in A.

The detector's model holds its state on an internal node with a first-order delay, of one time constant while the state rises and another while it falls. Its threshold is the rising one while ``valid`` is low and drops by the hysteresis as ``valid`` rises. ``valid`` is the rail times a steep step of the state at one half, 0.5 (1 + tanh((state - 0.5) / 0.05)), so it passes half the rail where the state does and then settles within a few microseconds, as the circuit's output stage does. The rising threshold is never below 0.8 V, so ``valid`` stays low below 0.8 V of rail on the way up. Before release the supply current rises about linearly from a soft knee, and after it follows a power law of the rail. The model mixes the two by its state. The linear law before release was chosen because a power law through the two fitted rails drew about 210 nA at ss_cold and 0.99 V of rail, where the transistor-level study reads 167 to 172 nA, and that moved the lowest waking amplitude by about 7 mV.

Using the models
~~~~~~~~~~~~~~~~

Load the compiled models before the circuit is read, and run ngspice on one thread, because OSDI evaluates in an OpenMP region. Either put these lines in the .spiceinit beside your deck:

.. code-block:: text

   set num_threads=1
   osdi /path/to/rickl/build/osdi/rectifier.osdi
   osdi /path/to/rickl/build/osdi/detector.osdi

or give ``pre_osdi build/osdi/rectifier.osdi`` and ``pre_osdi build/osdi/detector.osdi`` in a ``.control`` section ahead of ``run``. An OSDI instance's name begins with ``N``:

.. code-block:: spice

   .include /path/to/rickl/veriloga/rectifier_models.spice
   .include /path/to/rickl/veriloga/detector_models.spice
   vrf rf 0 pwl(0 0 1n 0.35)
   n1 rf vdd 0 rectifier_ss_cold envelope=1
   n2 vdd valid 0 detector_ss_low
   .temp -40

Set the temperature with ``.temp``. ngspice reads an OSDI instance's ``temp=`` as kelvin, and it only warns about a misspelt model parameter ("unrecognized parameter"). The project's decks therefore refuse ``temp=`` on an instance and fail on that warning (rickl/model/osdi.py).

The rectifier's cards are ``rectifier_CORNER`` for the seven corners. The detector's cards are ``detector_SET``, one for each process and passive corner, with a temperature law inside. Use them as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rectifier card
     - Detector card
     - ``.temp``
   * - tt, tt_cold, tt_hot
     - ``rectifier_tt``, ``rectifier_tt_cold``, ``rectifier_tt_hot``
     - ``detector_tt``
     - 27, -40, 125
   * - ss_cold
     - ``rectifier_ss_cold``
     - ``detector_ss_low``
     - -40
   * - ss_hot
     - ``rectifier_ss_hot``
     - ``detector_ss_high``
     - 125
   * - ff_cold
     - ``rectifier_ff_cold``
     - ``detector_ff_high``
     - -40
   * - ff_hot
     - ``rectifier_ff_hot``
     - ``detector_ff_low``
     - 125

The rectifier's model has one instance parameter, ``envelope``. With ``envelope=0`` (the default) ``rf`` takes the carrier, and the model needs a time step of about 20 ps, like the chain itself. With ``envelope=1``, ``rf`` takes the amplitude as a voltage, and a 10 ns step serves. Both modes draw the same mean power.

.. list-table:: Parameters of the rectifier's model
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - ``envelope``
     - 0 or 1
     - instance parameter, amplitude input when 1
   * - ``voc0``, ``voc1``, ``voc2``
     - V, V/V, V/V^2
     - open-circuit voltage, quadratic in (A - 0.35 V)
   * - ``lrout0``, ``lrout1``, ``lrout2``
     - ln Ohm and per V, per V^2
     - natural logarithm of ``rout``, quadratic in (A - 0.35 V)
   * - ``vd0``, ``vd1``
     - V, V/V
     - diode voltage, linear in (A - 0.35 V), at least 10 mV
   * - ``isat``
     - A
     - saturation current of the diode law, fixed at 0.1 uA, because the table has no point near open circuit
   * - ``cout``
     - F
     - output capacitance, 21 to 28 pF in the fitted sets
   * - ``kin``, ``gloss0``, ``gloss1``
     - none, S, S/V
     - input power: ``kin`` times the output current times ``voc``, plus (``gloss0`` + ``gloss1`` (A - 0.35 V)) A^2 / 2
   * - ``cin0``, ``cin1``
     - F, F/V
     - input capacitance on the carrier, 0 in every fitted set
   * - ``tenv``, ``amin``, ``aref``
     - s, V, V
     - envelope time constant (20 ns), floor of the amplitude (20 mV), centre of the amplitude laws (0.35 V)

.. list-table:: Parameters of the detector's model
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - ``vrel_cold``, ``vrel_hot``
     - V
     - rising threshold at -40 and 125 C, linear in temperature between and beyond
   * - ``hyst_cold``, ``hyst_hot``
     - V
     - hysteresis, linear in temperature
   * - ``iq_cold``, ``iq_hot``
     - A
     - supply current after release at ``vq`` = 1.2 V, log-linear in temperature
   * - ``nq_cold``, ``nq_hot``
     - none
     - exponent of the rail in the current after release
   * - ``gpre_cold``, ``gpre_hot``
     - S
     - slope of the supply current before release, log-linear in temperature
   * - ``vpre_cold``, ``vpre_hot``
     - V
     - rail at which that current starts, through a soft knee of ``vknee`` = 50 mV, linear in temperature
   * - ``tau_cold``, ``tau_hot``
     - s
     - time constant of the delay of ``valid`` while the state rises, log-linear in temperature
   * - ``tau_fall_cold``, ``tau_fall_hot``
     - s
     - time constant while the state falls, log-linear in temperature; ``tau`` where not given
   * - ``vwidth``, ``vfloor``
     - V
     - width of the threshold (1 mV) and floor of the rising threshold (0.8 V)
   * - ``swidth``, ``owidth``
     - none
     - width in state of the blend between the two delays (0.01) and of ``valid``'s step (0.05)

The models leave out the carrier's harmonics and the rectifier's reactive input, so they cannot design a matching network. The rectifier's model holds only the 15-stage baseline at 900 MHz and one load range (250 kOhm to 5 MOhm), and it is extrapolated below 0.25 V and above 0.5 V of amplitude. The detector's model has no mismatch, no noise, no output resistance on ``valid`` and no current drawn by the load on ``valid``. Its delays are one time constant for each edge, fitted on the fast ramp and on the power cycle's decay of each corner, so they do not follow the comparators' dependence on overdrive, and the model knows nothing of the logic's state left over from an earlier cycle. Neither model holds the rectifier's ripple or the detector's supply rejection.

Tables and fit
~~~~~~~~~~~~~~

The rectifier's table, benches/model_rectifier.csv, holds 53 extracted points at 900 MHz: amplitudes 0.25, 0.30, 0.35, 0.40 and 0.50 V by loads 250 kOhm, 500 kOhm, 1 MOhm, 2 MOhm and 5 MOhm at tt, and at each other corner 350 mV at 500 kOhm, 1 MOhm, 2 MOhm and 5 MOhm, with 0.30 and 0.40 V at 1 MOhm at ss_cold and ff_hot. Each point comes from the bench ``point`` (``steady --point``), which starts from the start table scaled by the Dickson model's output, runs coarse for four output time constants and then applies the steady bench's acceptance rule. A point that does not settle within the bench's six windows fails the table's build. The table keeps vout, input power, PCE, t90 of the bench ``point_startup`` where the cold start reaches its target, and every node voltage at the end of the accepted window. The points 0.30 and 0.40 V at 500 kOhm at tt and 350 mV at 2 MOhm at every other corner are held out of the fit.

The detector's table, benches/model_detector.csv, holds the extracted release, release_fast, currents and power_cycle benches for each parameter set at -40 and 125 C, and tt at 27 C, held out. From the power cycle, run with 50 us off, it keeps ``vfall`` where ``valid`` fell and got under a tenth of the rail, and the run's count of misses, which can only lie on the return (``cycle_misses``, 0 at every point of the table's run). The currents bench holds the rail at 0.6, 0.8, 1.5 and 1.2 V for 300 us each, 1 V/ms between, and averages the supply current over the last 100 us of each hold. benches/model_detector_samples.csv holds the mismatch sample of highest release at tt_cold and at tt_hot.

``make model-table`` builds all three. It is never started by ``make test``. On 24 December 2026 at ``-j 3`` on a shared machine, the rectifier's table took 34 min 12 s. On 25 December 2026 at ``-j 7`` on a shared machine, the detector's table with the power cycle and the samples took 3 min 45 s. The table's first line names its run. ``make model-fit`` then writes the cards. The rectifier's fit takes the open-circuit voltage, output resistance and diode voltage at each amplitude by linear least squares, then refines the tt set by Levenberg-Marquardt on the relative output error. Each other corner keeps tt's amplitude terms and fits its own offsets at two loads or more, and ``kin`` and the loss terms come from linear least squares on the input power. ``cout`` is set by bisection so that the mean log error of the set's cold starts is zero, with the cold start that the tracking check judges left out. The detector's fit starts from each temperature's figures and corrects the thresholds, both delays and the currents in six rounds of model runs on the benches' own ramps and the power cycle.

Tracking
~~~~~~~~

``make model-tracking`` (in ``make test``) runs the models at every point of both tables, the rectifier's model once on the carrier and once from a cold start, both models on the cases of the wake-up study, and two grid points again at transistor level. It fails on any miss that signoff/pending does not list by name on the row ``rickl:check:model_tracking``, and on a listed name that no longer misses.

.. list-table::
   :header-rows: 1

   * - Check
     - Holds
     - Worst, run of 25 December 2026
   * - rectifier, held-out points
     - vout within 5%, input power within 10%
     - vout +0.20% (ss_cold, 2 MOhm), input power +1.00% (tt, 0.40 V, 500 kOhm)
   * - rectifier, every fitted point
     - vout within 5%, input power within 10%
     - vout 0.27%, input power -4.3% (tt, 0.50 V, 5 MOhm)
   * - rectifier on the carrier, 350 mV, 1 MOhm, tt
     - vout within 5%, input power within 10%
     - vout -0.21%, input power +1.48%
   * - rectifier cold start, 350 mV, 1 MOhm, tt
     - t90 within 10%
     - 7.64 us against 7.73 us, -1.1%
   * - transistor-level runs of tt at 0.25 V, 5 MOhm and 0.50 V, 250 kOhm from the table's node voltages
     - vout and input power within 0.5% of the table
     - 0.02%, each accepted at its first window
   * - detector, every fitted corner
     - vrel and hyst within 5 mV, currents within 10%, rail at release on the fast ramp within 10%, rail at the fall on the power cycle within 10% and no miss of the power cycle's rules
     - all within; vrel -1.63 mV, hyst +2.44 mV, vfall -0.16%
   * - detector, tt at 27 C, held out
     - the same
     - vrel -11.1 mV and hyst -21.3 mV, listed misses; vfall +6.3%, vrel_fast +4.5%, current before release at 0.6 V +9.94%, the other currents within 1.3%

The two misses at tt and 27 C come from the temperature law. The extracted thresholds bow between -40 and 125 C, and a law through two temperatures cannot follow a bow. At tt, vrel at 27 C lies 11.1 mV above the straight line through -40 and 125 C, and the hysteresis 21.4 mV above it. On the power cycle ``valid`` falls at 0.592 V, where the model falls at 0.629 V. Runs of the other four sets at 27 C on 24 December 2026, on the detector before ``MK`` and ``MG5`` (``signoff sim signoff/detector.toml release release_fast currents --corner ss_cold,ss_hot,ff_cold,ff_hot --at temp=27``), gave bows of -0.2 to 7.6 mV in vrel and 21.7 to 33.5 mV in hysteresis, so a bow taken from them would still miss tt by about 7 mV in each. In the same runs, ``valid`` crossed half the rail three times on the fast ramp at ff_hot's passives and 27 C (at 2.134, 2.280 and 2.414 V), which no locked corner shows.

The same check compares both models with the transistor-level wake-up study, doc/studies/system.rst, from doc/studies/system/results.csv. The study was run on the detector before ``MK`` and ``MG5``, which draw 40 to 56 nA more after release, and before their held gate, and it has not been run again. At 350 mV the settled rail with the core on agrees within 0.78% at every corner, and at ss_cold and 256.5 mV the rail with the core on within 5.6 mV. The first rise of ``valid`` comes 18 to 37% early at tt, tt_hot, ss_hot, ff_cold and ff_hot, against 10%, and those five misses are listed. At tt_cold and ss_cold it comes 7.7 and 8.0% early. The detector's delay is one time constant fitted on the release_fast ramp, where the overdrive grows to about 1.5 V, while on the tag's rail it stays near 0.5 V and the comparators are slower.

The tests in tests/test_model_tracking.py give the check a model that draws twice its input power, one whose envelope mode draws G A^2, and the tt grid simulated at the mirrored loads, and each misses. The model's input power at tt, 350 mV and 1 MOhm, 10.12 uW, lies within 2% of the energy balance's source power on the schematic, 10.306 uW (Energy balance).

The tag's wake-up
~~~~~~~~~~~~~~~~~

``make wakeup`` (in ``make test``) judges the project row ``rickl:check:wakeup`` with both models at every corner and at the worst cold and hot mismatch samples, each sample taken as its corner's set with the rising threshold moved by the sample's offset. Each case runs from a cold start in envelope mode for 300 us at a 50 ns step. The lowest amplitude at which ``valid`` rises with the core off is bisected to 0.5 mV. At that amplitude, with the core's 1 MOhm switched on by ``valid``, ``valid`` must rise once and never fall, and the rail with the core on must settle at least 10 mV above the falling threshold. At 350 mV the rail with the core on must settle at least 30 mV above the worst release of the corners and samples (1.0570 V, tt_cold sample 25). The check fails on a miss that signoff/pending does not list on the row.

The detector as built misses the row, as expected, and the row stays in signoff/pending with these figures (run of 25 December 2026):

.. list-table:: Wake-up with both models, ``make wakeup``
   :header-rows: 1

   * - Case
     - Lowest waking amplitude
     - Rises and falls of ``valid`` in 300 us there
     - Rail with the core on there
     - Falling threshold
     - Rail with the core on at 350 mV
   * - tt
     - 169.1 mV
     - 2 and 2
     - 0.6275 V
     - 0.8367 V
     - 1.4392 V
   * - tt_cold
     - 232.4 mV
     - 2 and 2
     - 0.6675 V
     - 0.9188 V
     - 1.2163 V
   * - tt_hot
     - 103.9 mV
     - 3 and 2
     - 0.6045 V
     - 0.7167 V
     - 1.6879 V
   * - ss_cold
     - 259.0 mV
     - 3 and 3
     - 0.6634 V
     - 0.9559 V
     - 1.0612 V
   * - ss_hot
     - 115.6 mV
     - 1 and 1
     - 0.5688 V
     - 0.7010 V
     - 1.5899 V
   * - ff_cold
     - 203.5 mV
     - 2 and 2
     - 0.6850 V
     - 0.9115 V
     - 1.3763 V
   * - ff_hot
     - 164.1 mV
     - 7 and 7
     - 0.7087 V
     - 0.7663 V
     - 1.7473 V
   * - tt_cold sample 25
     - 239.8 mV
     - 2 and 2
     - 0.7002 V
     - 0.9587 V
     - 1.2163 V
   * - tt_hot sample 25
     - 115.2 mV
     - 3 and 3
     - 0.6485 V
     - 0.7687 V
     - 1.6879 V

``valid`` chatters at the lowest waking amplitude in every case, because the rail with the core on settles 58 to 292 mV under the falling threshold there. At ss_hot one period is longer than the 128 us left of the run after the first fall, so the run shows a single rise. At 350 mV the rail with the core on stands 4.2 mV above the worst release at ss_cold, against the 30 mV that the row asks, and 159 to 690 mV above it elsewhere. The worst release rose from 1.0446 V (tt_cold sample 36) before ``MS``, ``MN`` and the new cascode to 1.0570 V (tt_cold sample 25), because added devices change how the fixed seeds' values fall on the devices, so the 40 samples are a new draw. The lowest waking amplitudes at tt, tt_cold, tt_hot, ss_hot, ff_cold, ff_hot and both samples lie below 0.25 V, where the rectifier's model is extrapolated, so those amplitudes are estimates. At ss_cold, where the verdict is closest, the models wake from 259.0 mV against 256.5 mV in the transistor-level study of the detector before ``MK`` and ``MG5``, and their rail with the core on at 256.5 mV lies 5.6 mV under the study's (doc/studies/system.rst).

Speed
~~~~~

``python -m rickl.model.speed FOLDER`` times, one after another on one core, a 50 us cold start at tt, 350 mV and 1 MOhm on the extracted rectifier at a 100 ps step (the startup bench's step), on the model on the carrier at 20 ps, and on the model in envelope mode at 10 ns, and then the wake-up case with both models for 150 us. FOLDER is a run folder of the extracted rectifier at tt that holds header.spice and cells.spice, such as one that ``make model-tracking`` leaves under build/model/tracking/. On 24 December 2026, on a machine shared with other runs, the CPU times were:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Ratio to the extracted rectifier
   * - extracted rectifier, 100 ps
     - 66.2 s
     - 1
   * - model on the carrier, 20 ps
     - 13.4 s
     - 4.9
   * - model in envelope mode, 10 ns
     - 0.029 s
     - 2266
   * - both models, wake-up case at tt, 150 us
     - 0.032 s
     -

The envelope mode meets the plan's goal of a ratio of at least 100. On the carrier the model is only about five times faster, because it must resolve the carrier too, so use the envelope mode for anything longer than a few carrier cycles. The wake-up case with both models took 0.032 s for 150 us, where the transistor-level study (doc/studies/system.rst) took 15 to 19 minutes of one core for 150 us at ss_cold, with the detector's poly segments replaced by linear resistors, and 4.3 to 6.3 minutes for 45 to 60 us at 350 mV, a ratio of roughly 30,000.

Reference cells
---------------

``make gds`` writes the reference cells to build/gds. Each is signed off as a cell of its own, the rectifier's primitives by ``signoff run signoff/rectifier.toml`` and the detector's by ``signoff run signoff/detector.toml``.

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
   * - ``pnp_array``
     - ``PnpArray(unit=0.68, rows=3, columns=3)``, centre unit on ``e1``, inside ``GuardRing()`` with its ring labelled ``c``
   * - ``poly_string``
     - ``PolyString(width=0.35, length=58.75, segments=60, taps=(10,))`` inside ``GuardRing()``
   * - ``mos_nfet_01v8_lvt``
     - ``Mos("nfet_01v8_lvt", 8.0, 4.0, 2)``, the detector's main pair
   * - ``mos_pfet_01v8_lvt``
     - ``Mos("pfet_01v8_lvt", 16.0, 4.0, 4)``, its mirror load
   * - ``mos_nfet_03v3_nvt``
     - ``Mos("nfet_03v3_nvt", 10.0, 0.9, 2)``
   * - ``mos_nfet_05v0_nvt``
     - ``Mos("nfet_05v0_nvt", 4.0, 2.0)``, the hold capacitor ``MV``
   * - ``mos_nfet_g5v0d10v5``
     - ``Mos("nfet_g5v0d10v5", 4.0, 2.0)``, a clamp diode
   * - ``mos_pfet_g5v0d10v5``
     - ``Mos("pfet_g5v0d10v5", 10.0, 0.5, 2)``, the output device ``MO``

Schematics and netlists
-----------------------

The schematics and symbols are in xschem/. The rectifier's are written from cells/sizes/rectifier.toml and the detector's from ``Detector()`` into build/xschem, and the others are drawn. ``make netlists`` netlists them with xschem into build/netlist, and ``make lef`` writes the LEF abstracts into build/lef. Neither touches the committed folders. ``make views`` copies the built netlists to cells/, which LVS reads, the rectifier's generated schematic and symbol to xschem/, and the LEF abstracts to lef/, which the lef check reads. Run it after a change to a schematic or a layout and commit what it copies. The sign-off's rebuilt check fails when a committed view differs from the one just built, and .ci/run fails when ``make`` or ``make test`` leaves any committed file changed (scripts/committed_tree.sh).

Sign-off
--------

``make test`` runs, in this order, the unit tests (``pytest -v -s``, so that their progress shows), the own layout check of the rectifier, the detector and the poly_string reference cell (``make check-layout``), the characterisation of the extracted reference cells (``make characterise``), the binding rows of the rectifier and the detector on their schematics (``make schematic-rows``), the comparison with the Dickson model (``make dickson``), the models' tracking check (``make model-tracking``) and the wake-up row (``make wakeup``), then ``signoff run`` on signoff/rectifier.toml, signoff/rectifier_sizes.toml and signoff/detector.toml, and last the detector's hand and operating-point check (``make detector-check``). Each configuration also plants its faults in a copy of the project and must see them caught. The MiM array's fault, tests/faults/mim_spacing.patch, cuts the capm spacing rule in rickl/layout/rules.py to 0.60 um, and DRC must fail on the reference array. A configuration is signed off only when its last line is ``SIGNOFF PASS``. Items that are not met yet stand in signoff/pending with their reason, and CI prints that list after every run.
