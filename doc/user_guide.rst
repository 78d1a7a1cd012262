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

``make characterise-poly-string``, which ``make characterise`` runs, extracts the reference cell with ``signoff extract signoff/detector.toml poly_string`` and runs benches/poly_string_dc.sp on it at tt with ``python -m rickl.checks.poly_string``. Three copies of the cell, each with its substrate at ground, take 1 V from ``p`` to ``n``, from ``p`` to ``t10`` and from ``t10`` to ``n``, and each resistance is read from the source current at -40, 27 and 125 C. At 27 C each of the three must lie within 5% of its hand value. The temperature coefficient of the whole string is the slope from -40 to 125 C over the 27 C value, and it is reported, not judged. LVS does not compare resistor bodies, and it merges segments in series, so it counts neither their size nor their number. This bench is the only check of the value. The check also reads the extracted netlist and fails unless it holds exactly 60 res_xhigh_po devices of 0.35 um by 58.75 um. Magic writes every segment as sky130_fd_pr__res_xhigh_po_0p35 with l = 58.75, the drawn size.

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

The generated schematic places the primitives' own symbols at the file's sizes. ``native_diode.sym`` takes ``W`` (the total width of all fingers, as on the kit's transistor symbol), ``L`` and ``nf``, and ``mim_array.sym`` takes the unit sides ``W`` and ``L`` and the unit count ``MF``. Their subcircuits carry the reference cells' sizes as defaults. The first lines of every generated file name the generator and the parameter file. The baseline's schematic and symbol are committed as xschem/rectifier.sch and xschem/rectifier.sym and its netlist as cells/rectifier.spice, and the rebuilt check compares them with a fresh build. The other sizes are built under build/sizes/ and not committed.

The generated schematic replaced the 15-stage schematic that was drawn by hand. Before the drawn one was retired, its netlist (cells/rectifier.spice at commit a90f891) and the generated one were compared with ``netgen -batch lvs`` and the kit's netgen setup on 23 December 2026. Both hold 30 devices and 17 nets and match uniquely. netgen had no kit models there, so it did not compare sizes, but both netlists pass signoff's LVS against the same layout.

LVS merges parallel devices before it compares sizes, so it does not compare finger counts or unit counts at equal total size. In a review run a 3-finger layout passed LVS against the 2-finger netlist, because the total width was equal, and MiM units in parallel are merged the same way. The schematic and the layout now come from one parameter file, so they can differ only through a fault in one of the generators. The layout check's rule 4 holds every MiM array to the file's exact unit size and count, and tests/test_netlists.py holds every generated netlist to the file's W, L, nf and unit counts.

Layout
~~~~~~

``rectifier(layout, Rectifier())`` builds the cell from ``native_diode``, ``mim_array`` and ``guard_ring`` alone. The diodes form one row, and a met1 strap in each gap joins the cathode bus of one diode to the anode bus of the next. The pump arrays sit below the row with their met4 feed towards it, and a via stack takes each odd node down to its feed. The coupling arrays sit above the row, mirrored so that their met3 bottom-plate spine lies over the node strap, which a via stack takes up to met3. Their met4 feeds join into the RF feed, which runs on met4 along the top of the coupling arrays and down a riser west of the first diode to its anode. The storage array is turned by 90 degrees east of the row, so that its feed faces the last strap, and ``out`` runs to it on met4. One guard ring wraps everything, and met3 straps with via stacks tie the bottom plates of the pump and storage arrays to it. The diodes are spaced so that every two of them carry one array on each side, with 2 um between arrays, over the 1.34 um that Magic keeps between capm and unrelated met3.

The baseline cell measures 325 um by 109 um (35,429 um2, ring included). Any odd stage count of three or more builds, and tests/test_rectifier_layout.py builds 5, 15 and 21 stages and runs the layout check on each. All three go through the kit's DRC and LVS in CI: the 15-stage baseline in signoff/rectifier.toml, and the 21-stage and 5-stage files (cells/sizes/rectifier_s21.toml and rectifier_s5.toml) in signoff/rectifier_sizes.toml. ``make lef`` writes the LEF abstract of every cell with ``python -m rickl.lef``. Pins are the metal under each port label, and all other metal is obstruction.

The project's own layout check, ``make check-layout`` (``python -m rickl.checks.layout``), holds four rules that the kit's DRC does not know. Every device must lie inside one closed p-tap ring. No RF routing may come within 1.0 um of another net on the same metal. No MiM bottom plate may be on the RF net. Every MiM array must hold exactly rows x columns units of exactly the unit size that the parameter file gives it (``--size``, ``Rectifier()`` without it), to the database unit, which catches a unit that LVS's size tolerance lets through. Device terminals and MiM plates are left out of the spacing rule, because the first diode's own anode and cathode straps lie less than 1 um apart, and doc/studies/layout_check.rst says exactly what is left out.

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

The steady bench starts every chain node from benches/steady_start.csv, the settled node voltages of a coarse run of the extracted layout at a 100 ps step limit for each corner, frequency and series capacitance (``cseries``, 0 for the straight feed) that a steady row asks for (``make start-table`` regenerates it after a change to the layout). The 21-stage size reads benches/steady_start_rectifier_s21.csv, written by ``python -m rickl.benches.start_table -j 4 --config signoff/rectifier_sizes.toml --size cells/sizes/rectifier_s21.toml`` in 36.8 minutes on 23 December 2026. Every bench takes the parameter file with ``--size`` and reads the chain's nodes, the storage capacitance, the default load and its start table from it. A series-fed row also holds the settled ``rf`` and ``return``, and the bench starts them there, while a straight feed starts them at 0 V. A run whose corner and ``cseries`` have no row fails. It then runs 100 lead cycles and a window of exactly 500 carrier cycles at a 10 ps step limit, and averages the output voltage, the load power, the source power and the storage term C V dV/dt over the window. The power that the storage capacitor takes is credited to the output. A window is accepted only when the storage term is under 1% of the load power and the output drifts less than 0.02% between the first and the last 50 cycles. Otherwise the output is moved towards the point where it stops drifting (a secant on the drift, with a first step of one eighth of the load's RC), the inner nodes relax for 3000 cycles at 100 ps, the chain is scaled so that its output sits at the secant's target again, and a new window runs, six times at most. The coarse relaxation drifts back towards its own fixed point, which lies slightly below the 10 ps one, and before the rescaling was added the 21-stage chain stalled at one level for four windows at ss_cold and ff_hot, 960 MHz. The bench prints ``vout`` (V), ``pce`` (%), ``storage_pct``, ``drift_pct`` and ``attempts``, and exits non-zero when no window is accepted.

The startup bench starts cold, with every initial value of the settled table scaled by 0, and runs at a 100 ps step limit in 5 us pieces. It first runs until the output reaches 0.9 V, the lowest target that the row allows, or until 50.5 us, just past the row's limit. Only when 0.9 V is reached does it make the warm run from the settled table, settled by the steady bench's rule at a 100 ps step limit, which gives the final value. The cold start then goes on until the output first reaches 90% of the larger of that final value and 1.0 V, again no later than 50.5 us. The bench prints ``vstart``, which must be 0 V or the bench fails, ``vfinal`` where the warm run was made, ``t90`` (us) and ``t90_reached``. Where the output never reaches its target, ``t90`` is the 50.5 us stop time and ``t90_reached`` is 0, so the row fails. A pump too weak to give 0.9 V therefore costs one cold run of 50.5 us and no warm run, which keeps the pump-cut fault within the CI budget (design review, finding 11). With ``--nearest-start`` the warm run starts from the table's corner of the same process and temperature, or tt at that temperature, for a corner that the table does not hold; only the crossing study uses it (doc/studies/crossings.rst).

``make schematic-rows`` runs both benches on the schematic at every corner with ``signoff sim`` and fails on any missed row.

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

The start table holds the extracted layout's settled state for each feed, so a steady run on the extracted netlist needs one window. The schematic runs start from the extracted state and need three windows (29 of the 31 schematic runs of the CI run below, one needed four). The pump-cut faults need four to five, because the table holds the unfaulted state.

The whole of ``.ci/run`` on a clean clone of commit f3c6870 with an empty HOME, pinned to two cores with ``taskset -c 2,3``, took 53 min 36 s on 23 December 2026, against the 60 minute limit. For its first 16 minutes another CI run shared the machine on two other cores. Within it, the unit tests took 6 min 38 s, the rectifier's spec check 322 s and its faults check 717 s, the spec check of signoff/rectifier_sizes.toml 772 s, and the spec check of signoff/detector.toml, which runs the detector's rows on its extracted layout (7 corners and 7 fast ramps with the whole bench, 120 mismatch samples that stop at the knee, at ``-j 2``), 384 s, with its fault 40 s. This machine runs about a fifth slower than the one of the earlier figures below (the rectifier's spec check took 305 s here against 248 s there). The run of the commit before, 7ee1ed3, whose samples ran the whole ramp, took 62 min 8 s pinned to ``taskset -c 0,1`` on the same machine, with the detector's spec check at 762 s, over the limit. The run above shared the machine with its last 16 minutes. That is why a sample now stops at the knee.

On the earlier machine, the same run of commit 1bd9dc4, with the detector's rows on its schematic, took 53 min 28 s, with the unit tests at 5 min 1 s, the rectifier's spec check at 248 s and its faults check at 604 s, signoff/rectifier_sizes.toml's spec check at 662 s and the detector's at 853 s. At commit 8dd722e, before the detector's rows, it took 39 min 40 s, and at commit 334b725, before the second size, 26 min 41 s.

The reference cells of the detector's configuration add little: their drc, lvs, pex, lef and rebuilt checks take seconds, and their characterisation in ``make characterise`` adds two extractions and five short DC runs.

The faults check of ``signoff run signoff/rectifier.toml`` is set by the two pump-cut entries, whose seven runs each go in series on one core. With the 5% cut and a 25 ps window it took 363 s (-j 8, 22 December 2026 sources, run on 23 December 2026), of which pump_cap_cut_startup took 360 s and did not catch its fault. With the 2.7% cut, the 10 ps window and the early stop, pump_cap_cut_vout took 711 s and pump_cap_cut_startup 591 s (``signoff run --only faults -j 3``, 23 December 2026, on a machine shared with two other simulations). The ss_cold run of pump_cap_cut_startup stops after 11 pieces of 5 us without a warm run. Without the early stop, the seven runs would each have gone to 60 us after a warm run of four or five windows.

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

Before release the detector is the rectifier's only load, and the rail then rises far above what 1.8 V devices take: 2.53 V at ff_hot into 10 MOhm, 2.80 V into 50 MOhm and about 3.05 V with no load but the storage (extracted rectifier, 350 mV, 900 MHz, coarse runs at a 100 ps step settled to under 0.01 mV/us on 23 December 2026 with scripts that are not committed; the figure with no load is extrapolated). The detector draws 205 to 557 nA at 1.2 V, a load of 6 MOhm or less, so its highest rail lies under 2.53 V, and the release bench ramps to 3.0 V for margin. At ss and -40 C the 5 V devices need 0.7 to 1.0 V of gate drive for nanoamperes, so no comparator of 5 V devices works at a 1.0 V rail. The detector therefore keeps only 5 V, 3.3 V native and passive devices on the rail and runs its comparators from a local supply ``vloc`` of 1.8 V low-threshold devices. A native follower (``MP``, 40 um) passes the rail to ``vloc`` and its gate is fed from the rail through a poly string and clamped by two thick-oxide diodes, so ``vloc`` follows the rail up to about 1.0 V and never exceeds 1.76 V (ss_cold). Only the output stage sits on the rail: a 5 V PMOS (``MO``) pulls ``valid`` up, and a long-channel native (``MD``, 0.42 um by 4 um) pulls it down whenever the logic says low, so ``valid`` stays low at rails where nothing else works. A native gate capacitor (``MV``, 4 um by 2 um, gate on ``valid``) holds ``valid`` down against the rail's coupling through ``MO``'s drain junction at the start of a fast ramp, where ``MD`` conducts too little: without it ``valid`` read 0.056 to 0.092 V at a rail of 0.101 V, above half the rail, in the release_fast runs at tt, tt_cold, ss_cold and ff_cold (``signoff sim signoff/detector.toml release_fast --schematic``, 23 December 2026).

Two comparators run from ``vloc``. The main one compares ``p`` with ``nn``. The conduction comparator compares ``p`` with ``e8`` through a pair of ratio 1 to 3, so it reports conduction only once ``p`` lies n Vt ln 3 (29 mV at -40 C) above ``e8``, which happens only when the PNPs carry current, and ``valid`` needs both (second review, case 1). In each comparator the second stage's sink copies the current of the first stage's diode-connected load, and the driver is 1.5 times wider than the load. A comparator starved of supply leaves both first-stage outputs equal, and the wider driver then holds its output at below-threshold. In normal operation the ratio costs a few millivolts of input offset, about +30 mV on vrel at tt. After release a native switch (``MH``) shorts the 10 segments of branch 2's R1 nearest ``nn``, which gives the hysteresis.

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
     - bias diode, two per tail, sinks and their diodes
   * - ``logic_n``, ``logic_p``
     - 1.8 V low-threshold, 1 um x 0.5 um
     - NOR gate and inverter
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

``detector(layout, Detector())`` in rickl/layout/detector.py draws the block from ``mos``, ``poly_string``, ``pnp_array`` and ``guard_ring`` alone, with one cell per distinct transistor size. A channel of horizontal met3 tracks, one per net, runs through the middle of the block. Below it lie the supply, bias and main comparator transistors and most of the conduction comparator in one row. Above it lie the five strings, the PNP array and the rest of the transistors, with their ports facing the channel. Each transistor brings its gate up at its pad and its drain, source and body out on met1 tabs to three columns right of its diffusion. A via stack and a met2 stub take each pin of the lower row up to its net's track, and a met4 stub takes each pin of the upper row down to it, so stubs from above and below never meet. The two R1 strings stand side by side in the same direction, the 1:8 array keeps its centre unit on ``p``, and the input pairs of both comparators (``M1`` and ``M2``, ``ME1`` among ``ME2A`` to ``ME2C``) stand side by side with their input tracks ``nn`` and ``p`` next to each other, so that both inputs see the same stub, via and track. The ``vss`` track runs to the ring's west side, and ``vdd`` and ``valid`` are labelled on their tracks at the channel's west end. ``valid``'s track lies next to ``vss``'s, away from the rail's. The cell measures 347.8 um by 94.8 um (32,977 um2, ring included).

``make check-layout`` runs the layout check's rule 1 on the detector (``python -m rickl.checks.layout build/gds/detector.gds --rules 1``): every diffusion must lie inside a closed p-tap ring on ``vss``. Rules 2 to 4 concern the RF net and the MiM arrays, which the detector does not have, and the check prints them as not run. tests/test_layout_check.py runs it on the clean detector and on one whose ring has a 1 um gap, where all 36 transistors fail the rule. ``make lef`` writes lef/detector.lef, with ``valid`` as an output pin.

Release bench
~~~~~~~~~~~~~

``python3 -m rickl.benches.release --top V`` ramps the rail from 0 V at 1 V/ms to the knee, 0.1 V above the corner's vdd, on to V and back down to vdd at 10 V/ms, holds it there for 200 us and ramps it down at 1 V/ms until the rail reaches 0.4 V, where the run stops. ``valid`` crosses only below the knee, where the ramp is slow, and the fast stretch only serves the vmax rows. The falling threshold lies at 0.67 V or more at every corner, and a detector that has not fallen by 0.4 V fails on the missing crossing. Stopping there left every figure of the extracted release bench unchanged to the digits it prints at the seven corners (``signoff sim signoff/detector.toml release --samples 0 -j 4``, 23 December 2026). A mismatch sample, a run with ``SIGNOFF_SEED`` set, stops at the knee and prints ``vrel`` alone, because the sampled rows read nothing else, which halves the detector's spec check. The 120 samples of ``signoff sim signoff/detector.toml release -j 4`` (23 December 2026) read the same vrel to the digits printed as with the whole ramp. V must lie above the knee. It prints ``vrel`` (V, the rail where ``valid`` first rises through half the rail), ``hyst`` (mV, vrel less the rail where it falls through half the rail on the way down), ``iq`` (nA, the mean rail current over the last 100 us of the hold) and ``vmax_1v8``, ``vmax_3v3`` and ``vmax_5v0`` (V, the largest voltage between two terminals of any device of each rating class, 1.95, 3.6 and 5.5 V). With ``--fast`` it only rises, at the slope that benches/release_slopes.csv gives for the corner, and prints ``vrel``. The run fails on a high ``valid`` anywhere the rail lies between 0.1 and 0.8 V on the way up, on more than one crossing on one ramp and on a missing crossing. The step limit is 4 us throughout. Against a 1 us limit the schematic reads vrel 0.2 to 2.9 mV and hyst 1.0 to 4.3 mV lower over the seven corners. One run to 3.0 V took about 10 s on one core before the early stop, against 22 s with the whole ramp at 1 V/ms, and the stop saves a further 0.4 ms of the 3.05 ms. In ``signoff sim signoff/detector.toml release --schematic --samples 0 -j 3`` on 23 December 2026 the fast stretch moved vmax by at most 0.4 mV and iq not at all, and vrel and hyst by at most 1.4 mV save at ss_cold, where both fell by 2.2 mV, to 1.0099 V and 48.65 mV, below the hysteresis stretch row's 50 mV. That shift comes from rounding at the 4 us limit and not from the ramp. The old ramp reads the same at ss_cold with its corners written out as numbers, and at a 1 us limit both ramps read 1.0123 V and 51.88 mV there. At 5 and 3 V/ms the ss_cold figures are the same.

benches/release_slopes.csv holds, for each corner, the steepest slope of the extracted rectifier's cold start between 0.80 and 1.10 V, which always lies at 0.80 V: 0.088 V/us at ss_cold to 0.441 V/us at ff_hot into 1 MOhm, and 0.123 and 0.244 V/us at ss_cold and ff_cold into 20 MOhm, where that is steeper (``python -m rickl.benches.release_slopes -j 1``, 23 December 2026).

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/detector.toml`` runs every row on the netlist that Magic extracts from the layout, with its wiring capacitance. Stretch rows are printed and gate nothing. The figures below are from ``signoff run signoff/detector.toml -j 4`` on 23 December 2026 (spec check 538 s on an 8-core machine shared with other runs), on the working tree of the commit that added the layout.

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
     - 0.934 to 1.002 V
     - tt
   * - release_mc_hot (40 samples, stretch)
     - 0.8 to 1.1 V
     - 0.826 to 0.898 V
     - tt_hot
   * - release_mc_cold (40 samples, project row)
     - 0.8 to 1.1 V
     - 0.990 to 1.054 V
     - tt_cold
   * - release_fast (project row)
     - 0.8 to 1.1 V
     - missed: 1.805 to 2.764 V
     - every corner
   * - hysteresis (stretch)
     - at least 50 mV
     - 62.1 mV
     - ss_cold
   * - quiescent (stretch)
     - at most 100 nA
     - missed: 205 to 563 nA
     - ff_hot
   * - vmax_1v8, vmax_3v3, vmax_5v0 (project rows)
     - 1.95, 3.6, 5.5 V
     - 1.756, 3.0, 3.0 V
     - ss_cold, every corner

The table below sets the extracted release bench against the schematic's at every corner (``bash doc/studies/detector_extraction/run.sh 4``, 23 December 2026, same tree). The schematic carries the layout's finger counts as ``nf``.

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
     - 0.9580 V
     - 0.9620 V
     - +4.0 mV
     - 132.9 mV
     - 140.8 mV
     - 259.5 nA
   * - tt_cold
     - 1.0100 V
     - 1.0172 V
     - +7.2 mV
     - 88.8 mV
     - 103.3 mV
     - 216.9 nA
   * - tt_hot
     - 0.8500 V
     - 0.8540 V
     - +4.0 mV
     - 136.9 mV
     - 144.8 mV
     - 336.7 nA
   * - ss_cold
     - 1.0060 V
     - 1.0113 V
     - +5.3 mV
     - 52.8 mV
     - 62.1 mV
     - 233.6 nA
   * - ss_hot
     - 0.8660 V
     - 0.8734 V
     - +7.4 mV
     - 168.9 mV
     - 183.0 mV
     - 253.8 nA
   * - ff_cold
     - 1.0182 V
     - 1.0232 V
     - +5.0 mV
     - 108.0 mV
     - 118.0 mV
     - 204.7 nA
   * - ff_hot
     - 0.8677 V
     - 0.8737 V
     - +6.0 mV
     - 102.6 mV
     - 116.5 mV
     - 562.9 nA

Extraction raises vrel by 4.0 to 7.4 mV and lowers the falling threshold by about as much, so the hysteresis grows by 8 to 15 mV. Both come from the wiring capacitance on the comparators' outputs, which at 10 to 30 nA answer a few microseconds late: with every extracted capacitor removed, the extracted netlist reads the schematic's vrel at tt exactly and within 1.1 mV at ff_hot. iq and the vmax rows move by under 1.5 nA and 2.1 mV. Against the earlier schematic with one finger per transistor, ff_hot shifted by 16.3 mV, because each narrower finger of the layout takes another model bin, so the generated schematics now write the layout's ``nf``. doc/studies/detector_extraction.rst gives the variants and the commands.

After extraction the mismatch samples spread vrel with a sigma of 12.7 mV (tt_cold) to 14.8 mV (tt_hot), about 2 mV at the comparator's input. On the one-finger schematic it was 15.0 to 17.6 mV. Doubling the area of the comparator's pair and loads halved it from 31 mV, and the ratio of 1 to 3 in the conduction comparator together with the wider driver removed the releases at 0.668 V that 6 of 40 cold samples showed with a ratio of 1 to 2 and an equal driver.

The quiescent row is traded for speed and for starvation margin. At tt, 214 of the 260 nA run through the local supply into the two comparators and their bias, and the two R1 draw 45 nA. The divider alone would meet the row.

The fast release is not met: 1.805 V at ff_hot to 2.764 V at ff_cold after extraction, in the run of the table above, and 1.869 to 2.683 V on the earlier one-finger schematic (``signoff sim signoff/detector.toml release_fast --schematic``, 23 December 2026). The divider's two R1 of 20 MOhm each charge the input pair's gates and their own capacitance to the substrate, so on the fast ramp ``nn`` rises above ``p`` only at 1.33 to 2.03 V of rail, and the comparators, at 10 to 30 nA of bias, take another 0.4 to 0.7 V. At ff_cold the slow release leaves 0.08 V to the limit, about 0.33 us at 0.244 V/us, for the divider and both comparators together (design review, finding 12). doc/studies/release_fast.rst records three attempts beyond the built design: a smaller pair, a divider of half the resistance, a bias boosted by a capacitor from the rail, and a compensated divider. The best released at 1.176 to 1.547 V, still above 1.1 V at every corner, and each costs quiescent current or new mismatch runs. The row stays open in signoff/pending with its figure.

``make detector-check`` (``python -m rickl.checks.detector``, run by ``make test`` after the sign-off) compares the release at tt with the hand value VBE1(I) + (R1/R2) dVBE, with I = dVBE / R2, the VBE and dVBE of the PNP array's characterisation at 27 C and R2 from the string's hand resistance, within 5%. The check reads the extracted figures that ``signoff run`` leaves in build/signoff/detector/spec/values.csv. In the run above the hand value was 0.9282 V and the bench read 0.9620 V, +3.6%, which is the offset that the wider driver adds together with the wiring's 4 mV. A divider of twice or half the ratio would miss by -22% or +24%. It then splits the supply of the schematic into its five branches, takes their currents from a DC operating point at 1.2 V and tt, and compares their sum with the bench's iq within 2%: 259.67 nA at the schematic's operating point against 259.49 nA from the extracted bench.

The specification's fault divider_missized is planted by tests/faults/divider_missized.patch, which cuts R2 in ``Detector()`` from 11 to 7 segments, so R1/R2 rises from 5.45 to 8.57. Its [[fault]] entry in signoff/detector.toml rebuilds the netlists and the layouts with ``make cells gds``, so LVS still matches, and must fail ``spec:release`` on the extracted netlist. In the run of the table above the release read 1.102 to 1.171 V, above 1.1 V at every corner, and the fault was caught (41 s).

doc/studies/crossings.rst runs the rectifier's startup bench and the detector's release bench, both extracted, at the eight corners that the specification's ranges allow beyond the locked ones, with ``bash doc/studies/crossings/run.sh``. Both blocks hold their rows there: the detector releases at 0.862 to 1.016 V.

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

``make test`` runs, in this order, the unit tests (``pytest -v -s``, so that their progress shows), the own layout check of the rectifier and the detector (``make check-layout``), the characterisation of the extracted reference cells (``make characterise``), the rectifier's rows on its schematic at every corner (``make schematic-rows``), the comparison with the Dickson model (``make dickson``) then ``signoff run`` on signoff/rectifier.toml, signoff/rectifier_sizes.toml and signoff/detector.toml, and last the detector's hand and operating-point check (``make detector-check``). Each configuration also plants its faults in a copy of the project and must see them caught. The MiM array's fault, tests/faults/mim_spacing.patch, cuts the capm spacing rule in rickl/layout/rules.py to 0.60 um, and DRC must fail on the reference array. A configuration is signed off only when its last line is ``SIGNOFF PASS``. Items that are not met yet stand in signoff/pending with their reason, and CI prints that list after every run.
