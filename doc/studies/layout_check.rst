Layout check of the rectifier and the detector
==============================================

The rectifier's natives and MiM arrays sit inside one p-tap guard ring on ``vss``, and the ``rf`` net that feeds the first diode and the coupling arrays has to keep clear of the chain's internal nodes. The detector's transistors sit inside one ring as well, and its divider, bias and gate values are set by poly strings of equal segments. ``python -m rickl.checks.layout`` reads a GDS with klayout.db and checks five rules of the project on it. These are not kit DRC rules. The kit's DRC and LVS run elsewhere, and this check assumes nothing about their results.

The five rules
--------------

Rule 1, guard ring. A device is any diffusion (65/20) or capm (89/44) polygon of the flattened cell. A ring is a merged tap (65/44) polygon that has at least one hole and lies on the net of the ``vss`` label. Every device must lie completely inside the hole of such a ring. The small tap strips under each native_diode have no hole, so they are neither rings nor devices. If you cut a ring anywhere, it has no hole left and every device fails. A device inside a closed ring that is not on ``vss`` fails as well, and its line says so.

Rule 2, rf spacing. On each of li1 (67/20), met1 (68/20), met2 (69/20), met3 (70/20), met4 (71/20) and met5 (72/20), no rf routing may come closer than 1.0 um to a shape of another net. The distance is the Euclidean distance between edges, so a shape at exactly 1.0 um passes. The two sides are defined as follows:

- A device cell is any cell below the checked cell whose name matches ``native_diode*`` or ``mim_array*``, or that draws diffusion or capm in its own shapes. The second test catches primitives that a block places under its own names, as the rectifier layout does with its diode and array cells. The cell that you check is never a device cell, and a device cell's subcells belong to it.
- The rf side is the part of the rf net drawn in the checked cell or in a subcell that is not a device cell. Shapes inside a device cell, at any depth below it, are never on the rf side. These are the device terminals and the MiM plates.
- The other side is every shape on the same layer that is not on the rf net, including the shapes of device cells. One exception applies: when a placed device cell has a li1 to met5 shape on the rf net, the bounding box of that placement, taken over all its layers, is cut out of the other side. This is the case for the first diode and for every coupling array. The cut is geometric, so a strap of another net that leaves such a box is still checked outside it.

Rule 3, MiM bottom plate. The met3 under each capm polygon is the bottom plate, and it must not be on the rf net. The check reports every capm polygon that overlaps met3 of the rf net.

Rule 4, MiM unit size. Every MiM array placed below the checked cell must hold exactly rows x columns units, and every unit must be a rectangle of exactly unit_w by unit_l, to the database unit, as its parameter set gives them. LVS compares the capacitance of a whole array within a size tolerance, so a single storage unit 2.18 um short in x, which makes the 25-unit storage array 0.44 % smaller, passes DRC and LVS. Rule 4 catches it.

The arrays are found by cell name. By default the check takes the parameter set ``Rectifier()`` of rickl/params.py, which is the one that ``make gds`` builds, and asks rickl.layout.rectifier for the names that rectifier() gives its array cells under a top cell of the checked cell's name. For the rectifier these are ``rectifier_capacitor`` for the pump and coupling arrays, which share one cell while their parameter sets are equal (``rectifier_pump`` and ``rectifier_coupling`` otherwise), and ``rectifier_storage``. The layout and the check take the names from the same function, array_names(). For any other layout, you name each array cell and its parameter set with ``--array CELL=UNIT_W,UNIT_L,ROWS,COLUMNS``, for example ``--array mim_array=11,11,2,2``, and then only the cells that you name count.

The capm (89/44) of each placement is flattened into the checked cell's coordinates and merged, so each unit is compared as it will be on the mask. A placement turned by 90 degrees has its unit_w along y. A magnified placement fails, because its units are no longer the size of the parameter set. The rule reports:

- a unit that is not a rectangle or not exactly the unit size, at its centre;
- a placement that holds more or fewer units than rows x columns, with its extent (units that touch merge into one shape, so they fail the count as well);
- an array cell of the parameter set that is never placed;
- a cell that draws capm itself but is none of the array cells, once per placement with the extent of its capm;
- capm drawn in the checked cell itself, at its centre.

Rule 5, poly segment size. Every poly string placed below the checked cell must hold exactly the segment count of its parameter set, and every segment body must be a rectangle of exactly width by length, to the database unit. A body is the polyres marker (66/13) over poly (66/20), the part of a segment that Magic extracts as the sky130_fd_pr__res_xhigh_po device. LVS merges the segments of a string in series and compares the merged length within its 1% size tolerance. Shorting one segment of a 60-segment string, 1.7% of its length, failed LVS in three fault draws out of three, which reported L 3525 vs 3466.2, but a change under 1% passes. In the fault draw of seed 20261224, segment 29 of the bias string ``XRB`` was cut from 58.75 to 49.695 um, which makes the string 0.26% shorter, and DRC, LVS and rules 1 to 4 all passed. Rule 5 catches it.

The string cells are found by cell name, and the check takes their names and parameter sets from the same functions that the layout uses to name them:

- ``--detector`` takes ``Detector()`` of rickl/params.py and asks string_names() in rickl/layout/detector.py for the cells that detector() draws under a top cell of the checked cell's name. Both R1 strings, the bias string and the gate string share ``detector_string1`` while their parameter sets are equal, and R2 is ``detector_string2``. A string with a parameter set of its own gets a cell of its own.
- ``--reference CELL`` takes the string cells of the reference cell CELL from ``STRINGS`` in rickl/build.py, which also draws them. For ``--reference poly_string`` the string cell is ``poly_string_core``. A reference cell that draws no poly string cannot be checked.

Without either option no string cell is known, so any polyres in the checked cell fails. This is how the rectifier is checked. The polyres of each placement is flattened into the checked cell's coordinates and cut to the poly of the whole cell, so poly drawn outside the string cell counts too. A placement turned by 90 degrees has its length along x, and a magnified placement fails. The rule reports:

- a body that is not a rectangle or not exactly width by length, at its centre;
- a placement that holds more or fewer bodies than its segment count, with its extent (bodies that touch merge into one shape, so they fail the count as well);
- a string cell of the parameter set that is never placed;
- a cell that draws polyres itself but is none of the string cells, once per placement with the extent of its polyres;
- polyres drawn in the checked cell itself, at its centre.

What is left out, and why
-------------------------

The first diode has ``rf`` on its drain straps and anode bus and ``n1`` on its source straps. With the default diode (w = 3 um, l = 0.9 um, two fingers) the drain and source straps are 0.96 um apart, and a route that lands on the anode bus comes within about 0.75 um of the source straps. Likewise, a route that lands on a coupling array's top-plate feed passes close to the array's bottom-plate met3, which is on an internal node. These distances are set by the devices, not by the routing, so the rule would fail on every correct layout if it saw them. That is why device shapes never count as rf routing, and why other nets inside the box of a device on ``rf`` are not checked.

You should know what this costs. Anything of another net that you draw inside the box of the first diode or of a coupling array is not checked against ``rf``, and the check prints each such box. The check prints the device cells that it found, and you should read that line. A routing cell that also draws a diffusion or capm shape becomes a device cell, and so does a cell named, for example, ``native_diode_ring`` when you place it below the checked cell. All routing inside such a cell then drops out of the rf side. The substrate is not a conductor in this check, so separate taps join only through metal. The kit's DRC, antenna and density rules are not checked here.

Rule 4 checks the size and count of the units only. It does not check where a unit sits in its array, its via3 field or its plates, or how many arrays are placed, since that depends on the number of stages. Two placements that overlap are each checked on their own.

Rule 5 checks the bodies only. It does not check the heads, contact slots, jumpers, implants or taps of a string, or how often a string cell is placed, which LVS sees. Strings with equal parameter sets share one cell, so a fault in that cell shows once for each placement. The poly_string reference cell has no diffusion, so ``make check-layout`` runs rule 5 alone on it.

How the nets are found
----------------------

The check flattens the cell and runs klayout.db's LayoutToNetlist on the SKY130 stack: diffusion and tap to li1 through licon (66/44), poly to li1 through licon, li1 to met1 through mcon (67/44), met1 to met2 through via (68/44), met2 to met3 through via2 (69/44), met3 to met4 through via3 (70/44), and met4 to met5 through via4 (71/44). Diffusion under poly is cut out first, so that source and drain stay separate nets. A via3 that lands on capm is the top-plate contact and joins capm to met4. A via3 off capm joins met3 to met4. Capm is never joined to the met3 below it, because that is the capacitor's dielectric.

The ``rf`` and ``vss`` nets come from text labels drawn in the checked cell itself, on a label datatype (5 or 16) of li1 to met5, for example 68/5 or 71/5. Each label is probed on the metal of its own layer number at the text origin. Labels inside subcells are not read. guard_ring() copies the wrapped cell's li1 and met1 labels to the ring cell, so a ``rf`` label on 68/5 in the chain cell reaches the ring cell. A label at a point with no metal under it is reported and ignored. If the ``rf`` labels sit on more than one net, all of these nets count as ``rf``.

Running it
----------

You run the check on a GDS file. Without ``--cell`` it checks the single top cell::

    python -m rickl.checks.layout build/gds/rectifier.gds
    python -m rickl.checks.layout build/gds/rectifier.gds --cell rectifier

``--rules`` chooses the rules to run, and the others are printed as not run. ``make check-layout`` checks the detector and the poly_string reference cell as follows::

    python -m rickl.checks.layout build/gds/detector.gds --rules 1,5 --detector
    python -m rickl.checks.layout build/gds/poly_string.gds --rules 5 --reference poly_string

Each line starts with ``layout:``. The check first prints which cell it read, where the ``rf`` label sits, which device cells it found, how many devices and rings rule 1 saw, each box that rule 2 leaves out, how many rf routing polygons rule 2 checked on each metal, how many capm shapes rule 3 saw, which array cells rule 4 maps to which parameter set, how many units rule 4 checked, which string cells rule 5 maps to which parameter set, and how many segments rule 5 checked. It then prints one line per violation with the rule, the layer and the location in um, for example::

    layout: VIOLATION rule 2 rf spacing: met1 (68/20) at (2.150, 5.082) um: rf routing is 0.900 um from net n1, limit 1.0 um

A rule 2 location is the middle of the offending gap. A rule 1 or rule 3 location is the centre of the device or capm polygon. A rule 4 line gives the unit's centre, its size and the unit size, and a rule 5 line the body's centre, its size and the segment size. The storage unit at (241.76, 42.64) um made 2.18 um short in x, as test_drawn_fault_fails_on_the_command_line in tests/test_rectifier_layout.py draws it (run on 2026-12-23), gives::

    layout: VIOLATION rule 4 mim unit size: capm (89/44) at (240.670, 42.640) um in rectifier_storage at (205.260, -50.920)-(316.760, 53.840) um is 17.820 x 20.000 um, the unit is 20.000 x 20.000 um

On the clean detector, rule 5 prints::

    layout: rule 5 string cells: detector_string1 60 segments of 0.350 x 58.750 um; detector_string2 11 segments of 0.350 x 58.750 um
    layout: rule 5 checks 251 segment(s) in 5 placement(s) of the string cells against their segment size and count

With segment 29 of ``detector_string1`` cut to 49.695 um, each of its four placements fails. The line of ``XRB``, the fourth string from the west, is::

    layout: VIOLATION rule 5 poly segment size: polyres (66/13) body at (158.415, 53.132) um in detector_string1 at (133.970, 26.005)-(183.690, 89.315) um is 0.350 x 49.695 um, the segment is 0.350 x 58.750 um

A summary line for each rule and an overall PASS or FAIL follow.

The exit code is:

- 0 when every rule that runs holds;
- 1 when at least one rule is broken;
- 2 when the check cannot run. This happens for a missing file, a layout that klayout cannot read, a ``--cell`` that the file does not hold, several top cells without ``--cell``, no ``rf`` label on metal in the checked cell or no ``vss`` label, any of rules 1 to 4 on a cell without any diffusion or capm, rule 5 alone on a cell without polyres and without a known string cell, an ``--array`` value that is garbled, outside the MimArray ranges or given twice with different values, a ``--reference`` that names no reference cell or one without a poly string, ``--detector`` together with ``--reference``, or a unit or segment side that is not a whole number of database units.

tests/test_layout_check.py builds small chains from native_diode, mim_array and guard_ring: two diodes and one coupling array, routed on met1 to met4. It checks a clean chain, an ``n1`` strap at 0.9, 0.995, 1.0 and 1.05 um from the rf route, a ring with one gap, a diode outside the ring, an array with its bottom plate on ``rf``, and the cases that end with exit code 2. It also shows that device cells under other names are found, and that the first diode's own straps, 0.96 um apart, do not trip rule 2. For rule 4 it checks the chain's 5 um array against unit sides 5 nm off and other unit counts, the chain without ``--array``, garbled ``--array`` values, the mim_array reference cell on its own, with one unit 5 nm short and with a notched unit, and an array placed turned, mirrored and magnified. For rule 5 it builds the detector and the poly_string reference cell once with rickl.build and checks both clean cells, the bias string's segment 29 cut to 49.695 um in a copy of its cell that ``XRB`` alone places, the same cut in the shared cell, a reference segment 5 nm short, long, wide or narrow, a notched body, a removed and an added segment in the reference cell and in R2, a string cell that is never placed, polyres outside every string cell, the detector without ``--detector``, a string placed turned, mirrored and magnified, a missing GDS and garbled ``--reference`` values. The whole file runs in about six seconds on one core.

tests/test_rectifier_layout.py runs rule 4 on the rectifier. The clean cell passes, and so does one with separate pump and coupling cells when it is checked against its own parameter set. The storage unit centred at (241.76, 42.64) um made 2.18 um or 5 nm short in x, 5 nm or 1 nm long in x, 5 nm short or long in y, or grown into its neighbour fails, and so do a missing storage unit, a fifth unit in the capacitor cell, capm outside every array and the storage cell under another name.
