Library
=======

Leaf cells
----------

Every leaf cell is one Magic layout in ``cells/mag`` with a SPICE subcircuit of its own in ``cells/spice``. The subcircuit is written by hand from the intended circuit, never extracted, so that LVS compares two independent descriptions. Every port but the body ports VSUB and VWELL is labelled on metal. The device leaves hold no tap, so the body of each is connected only by the tap of its check cell or ring, and neither switch can be extracted alone.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - content
   * - lofts_nfet_unit
     - D G S B
     - one sg13_lv_nmos finger, W/L = 2 um / 2 um, with a dummy finger of the same size on each side
   * - lofts_pfet_unit
     - D G S B
     - the same with sg13_lv_pmos, in its own n-well
   * - lofts_nswitch
     - A B G GB VSUB
     - one sg13_lv_nmos, W/L = 0.3 um / 0.13 um, with a dummy of W = 0.15 um on each side
   * - lofts_pswitch
     - A B G GB VWELL
     - the same with sg13_lv_pmos, in its own n-well
   * - lofts_cmim_unit
     - TOP BOT
     - one cap_cmim of 4.5 um by 4.5 um, top plate on TopMetal1, bottom plate on Metal5
   * - lofts_ptap_strip
     - VSS
     - a 1 um piece of p+ substrate tap with its Metal1 strap
   * - lofts_ntap_strip
     - VDD
     - a 1 um piece of n+ well tap with its n-well and Metal1 strap

The fingers of a device unit share one diffusion. The dummy gates and the outer diffusions are tied to B on a Metal1 rail along the bottom edge, so each dummy is an off device from D or S to B. The main gate contact sits above the diffusion and the dummy gate contacts below it.

In a switch, the main device and its dummies share the diffusion of each terminal. Each dummy has both diffusions on its own terminal and is driven by GB, the complement of G, so that it takes back the channel charge that the switch releases. A 0.15 um dummy is too narrow for a contact, so the diffusion narrows to a neck under each dummy gate and widens again to 0.3 um at the contacts, 0.07 um clear of the gate.

Tap strips abut into rows. Their contact areas end 0.09 um inside the diffusion, so that the contacts of two abutting strips keep the 0.18 um contact spacing.

Unit sizes
----------

The mirror units are those of the first sizing attempts. The switch and MIM units were redrawn from the later attempts of the sizing study, and the first switch (1 um) and MIM unit (5 um) were retired. The mirror unit carries 1 uA, so that ten units give the 10 uA plateau and M5 of each half can be ten units. A W/L near 1 at that current keeps the units in moderate inversion. The table gives the diode-connected units at 1 uA and the typical corner, from ``make unit`` (``sim/unit_op.sp``).

.. list-table::
   :header-rows: 1

   * - temperature
     - nfet Vgs
     - nfet gm/Id
     - nfet Vdsat
     - pfet Vsg
     - pfet gm/Id
     - pfet Vdsat
   * - -40 C
     - 318 mV
     - 22.5 /V
     - 104 mV
     - 501 mV
     - 13.5 /V
     - 140 mV
   * - 27 C
     - 283 mV
     - 18.1 /V
     - 130 mV
     - 484 mV
     - 11.6 /V
     - 167 mV
   * - 125 C
     - 224 mV
     - 13.6 /V
     - 170 mV
     - 439 mV
     - 9.6 /V
     - 204 mV

The MIM unit is sized to the trim step. The same run gives 31.1 fF for one unit at the typical corner, against 30.4 fF from the area term alone at 1.5 fF/um2, so the perimeter adds about 2 %. On the schematic, four binary trim groups of 1 to 8 units reach 15 % of C either way in steps of at most 3 % only for 34 to 46 units at mid-code, so C lies between 1.06 pF and 1.43 pF.

Check cells
-----------

A device leaf alone breaks the latch-up rule LU.b, which wants a p-tap within 20 um of every n+ diffusion in the substrate. Each device leaf is therefore signed off in a check cell, which ``lofts::check_cell`` assembles in Magic from the leaf and a row of tap strips centred under it. The leaf's port labels are copied into the top cell over paint of their own layer, because Magic attaches a label only to paint in its own cell.

.. list-table::
   :header-rows: 1

   * - check cell
     - strip
     - placement
     - ports
   * - lofts_check_nfet_unit
     - lofts_ptap_strip
     - abutted, B joins VSS
     - D G S VSS
   * - lofts_check_pfet_unit
     - lofts_ntap_strip
     - abutted, B joins VDD, the wells merge
     - D G S VDD
   * - lofts_check_nswitch
     - lofts_ptap_strip
     - 0.3 um below GB
     - A B G GB VSS
   * - lofts_check_pswitch
     - lofts_ntap_strip
     - abutted below the n-well, the wells merge
     - A B G GB VDD
   * - lofts_check_cmim_unit
     - lofts_ptap_strip
     - 0.3 um below the bottom plate
     - TOP BOT VSS

The strip row overhangs the leaf by 0.28 um on each side. ``make`` runs ``scripts/cells.tcl`` in Magic, which streams every leaf and check cell to ``build/gds`` and saves the check cells in ``build/mag``. Nothing under ``build`` is committed.

Tiled primitives
----------------

Magic Tcl procedures of the package ``lofts`` tile the leaf cells into primitives. Each signed-off instance is one entry of ``cells/instances.tcl`` (section Instances). ``make`` runs each procedure in Magic into the core cell ``NAME_core``, saves the core in ``build/mag``, encloses it in its guard ring in the cell ``NAME`` and streams that cell to ``build/gds``. The netlister writes ``build/spice/NAME.spice`` from the same entry.

.. list-table::
   :header-rows: 1

   * - instance
     - primitive
     - ring
     - content
   * - lofts_mirror_small
     - cascode mirror
     - p
     - M2 and M4 of 2 units, one branch of 2 units with no output device
   * - lofts_mirror_dac
     - cascode mirror
     - p
     - the DAC's mirror with the unit counts of its parameters, M2 of 10 units and M4 of 5, M1 of 10, M3 of 5 and M5 of 10 in each half, all in parallel where the DAC stacks M2 and M1 two high
   * - lofts_pair_n2
     - interdigitated pair
     - p
     - two nfet devices of 2 units each
   * - lofts_pair_n5
     - interdigitated pair
     - p
     - two nfet devices of m1_units each, 10 units, measured by the match bench
   * - lofts_pair_p2
     - interdigitated pair
     - n
     - two pfet devices of 2 units each
   * - lofts_mim_4
     - MIM array
     - p
     - 4 units on one bottom plate
   * - lofts_mim_dac
     - MIM array
     - p
     - C of one DAC half, 42 units on VSS and trim groups of 1, 2, 4 and 8 units, in 3 rows of 19
   * - lofts_mim_decouple
     - MIM array
     - p
     - 26 units on VSS, the decoupling of one bias line of the DAC

Every procedure takes its parameters as a dict and first passes them to ``lofts::check_parameters``, which rejects an unknown or missing key, a count that is zero, negative, fractional, padded or written with a leading zero, an unknown unit, a pattern that cannot be centred and the limits of the section Instances, and returns the plan that the procedure draws, all before any Magic command runs. The netlister calls the same check, so the two refuse the same parameters with the same message. A procedure returns the bounding box and the placed units, each with its device, position and terminal nets. Units of a row stand 7.65 um apart, the 7.44 um of the unit's diffusion and the 0.21 um Activ space, because abutted units would bring their end contacts within 0.14 um.

Common-centroid grid
~~~~~~~~~~~~~~~~~~~~

``lofts::centroid_grid rows columns counts`` fills a grid with device names so that every device's centroid is the centre of the grid. Cells pair up about the centre. A device with an odd count takes the centre cell or a triple of cells whose offsets sum to zero, and a second odd device takes the opposite triple, so odd counts need an odd number of rows and of columns. Only one device can hold the centre, so two devices of one unit each cannot be centred. The spare cells are dummies. Spare pairs go to the far ends of the rows, and the other pairs are dealt to the devices in proportion to their counts, so that each device spreads over the grid. An odd number of spares puts one spare in the centre. Where a device of one unit holds the centre instead, three spares take the triple opposite that of an odd device, near the centre, so such a grid needs at least three spares and one spare is never enough. The procedure checks every centroid on the finished grid. The mirror and the MIM array both place their devices with it.

Cascode mirror
~~~~~~~~~~~~~~

``lofts::cascode_mirror`` tiles the reference stack M2 under M4, and for each branch b the discharge device M1b under the cascode M3b and the output device M5b, whose gate is on a1b.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - unit, cascode_unit
     - leaf cells of the mirror and cascode devices, lofts_nfet_unit, the cascode unit by default the mirror unit
   * - rows, columns
     - grid of the mirror devices M2, M1b and M5b, without the dummy at each end of a row
   * - cascode_rows, cascode_columns
     - grid of the cascodes M4 and M3b, in rows of their own above the mirror rows, without the end dummies
   * - reference
     - ``{mirror N cascode N}``, the units of M2 and M4
   * - branches
     - branch name, one word of letters, to ``{mirror N cascode N output N}``, the units of M1b, M3b and M5b, output 0 for none

Every row has a dummy unit at each end. The nets, in the order D G S B, are MIRROR MIRROR VSS VSS for M2, IREF IREF MIRROR VSS for M4, A1b MIRROR VSS VSS for M1b, TOPb IREF A1b VSS for M3b, DRAINb A1b VSS VSS for M5b, and VSS on every terminal of a dummy. Metal2 tracks along each row, up to five over the diffusion and the gate tracks above it, take the drains, sources and gates by Via1, with the Metal1 bars widened under each via. One Metal3 vertical per net joins the rows and carries its port label. The tracks of the two branches stand in mirrored order about MIRROR and swap places in alternate rows, so that both halves see the same wiring. A row whose units share one gate net, such as the cascode row on IREF, joins its gates with a Metal1 line just above the bars, crossing a dummy in the row on a short Metal2 jumper, so that no IREF track runs beside a branch track. In the pex netlist of lofts_mirror_dac from ``signoff run signoff/lofts.toml`` at commit 20f22eb, a1P and a1N carry 324.7 fF and 324.1 fF of wiring capacitance. The a1 tracks couple to the M5 drains of both branches, by 67.1 fF to that of their own branch and 63.1 fF and 63.9 fF to that of the other, to MIRROR by 103.5 fF and 102.2 fF and to their own TOP by about 40 fF. They couple to IREF by 1.1 fF and 2.7 fF. Two branches fill the five tracks over the diffusion of a cascode row, so a third has no room, and the procedure refuses it. The ports are IREF, MIRROR, VSS, and TOPb, A1b and DRAINb for each branch, DRAINb only where the branch has output devices. The B rails of the units join into Metal1 rails on VSS, and the bottom edge of the cell is the bottom rail alone.

Interdigitated pair
~~~~~~~~~~~~~~~~~~~

``lofts::interdigitated_pair`` places two devices A and B of ``units`` units each in one row, in the order that ``lofts::pair_order`` gives. An end dummy stands at each end, and between them A B B A repeats ``units`` / 2 times, so that 2 units give dummy A B B A dummy and 4 units give dummy A B B A A B B A dummy. A and B then share their centroid. The procedure refuses an odd count rather than centring it with an added dummy, since every instance has an even one. An odd count would end on A B and leave the centroid of B a pitch over the count to the right of that of A, 0.85 um at 9 units. The unit is lofts_nfet_unit with VSS as its bulk, or lofts_pfet_unit with VDD. The ports are DA and DB, the drains, and G, S and the bulk, shared by both devices. Four Metal2 tracks, S, DB, DA and G, run the length of the row. The dummies are tied to the bulk in Metal1, and the bulk rail is the cell's bottom edge.

MIM array
~~~~~~~~~

``lofts::mim_array`` tiles lofts_cmim_unit in an inner array of ``rows`` by ``columns`` with a ring of dummy units around it. ``groups`` lists the bottom-plate nets with their unit counts, placed on the common-centroid grid, so that the trim groups sit centred inside the ring. Every top plate is on TOP, and a dummy has both plates on VSS. Units stand 6.34 um apart across and 8.1 um up, which keeps the 1.64 um TopMetal1 space between a TOP plate and the TopVia1 that takes a dummy's TopMetal1 down to its own bottom plate. The TOP plates join edge to edge in TopMetal1, so the procedure rejects a shape whose inner dummies would split them. Each bottom plate reaches its net's Metal3 track in the row through Via4 and Metal4, and a Metal2 strap for each net runs down the left edge, where the group ports are labelled. VSS comes down to a Metal1 strip along the bottom edge. Each unit takes 51.4 um2 of the array, 2.5 times the 20.25 um2 of its MIM, because of the TopMetal1 space. The DAC's instances, lofts_mirror_dac, lofts_mim_dac for each half and lofts_mim_decouple for each bias line, add up to about 18,000 um2 in their rings, against the 20,000 um2 of the cell area row, before the switches, the clamp, the bias devices and the wiring between them.

Guard rings
~~~~~~~~~~~

``lofts::guard_ring`` places a cell in a new top cell and draws a tap ring around its bounding box, closed on every side. The ring is diffusion, a row of contacts and a Metal1 strap of the same width. Its parameters come as a dict.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
   * - cell
     - the cell to enclose
     - required
   * - kind
     - p for a substrate ring on VSS, n for a well ring on VDD with its n-well
     - p
   * - space
     - from the bounding box to the inner edge of the ring, in um
     - 0.3
   * - width
     - of the diffusion and the strap, at least 0.3 um
     - 0.3
   * - join
     - sides, of bottom, top, left and right, where Metal1 bridges the space from the cell's edge to the ring
     - none

The bounding box comes from Magic, so the enclosed cell may be a tiled one, and ``lofts::ring_box`` and ``lofts::ring_shapes`` compute the ring from it. The contact rows of the left and right sides stop 0.18 um short of those of the bottom and top, which run through the corners. The cell's port labels are copied into the new top cell, and the ring's metal carries VSS or VDD. A joined side is bridged over its whole length, so the enclosed cell's edge there must carry only the ring's net on Metal1. Every tiled primitive joins its bottom side, where its bulk rail lies. ``lofts_ring_nswitch`` holds the nmos switch in a substrate ring, ``lofts_pair_p2`` has a well ring, and every tiled primitive has its ring. The fault ``guard_ring_gap`` (``tests/faults/guard_ring_gap.patch``) opens a 0.5 um gap in the right side of every ring, and the guard-ring check must then fail.

Netlister
---------

``lofts::netlist`` writes the subcircuit of each ringed instance from its entry in ``cells/instances.tcl`` alone, and never reads what a layout procedure returns (design review R4). It first checks the entry with ``lofts::check_instance``, as ``make`` does before it draws (section Instances), and so refuses the entries that the procedures refuse, with their message. It discards the plan that the check returns. ``make`` runs it through ``scripts/netlist.tcl`` into ``build/spice``. Each unit is one X line of its leaf's subcircuit, which the netlister copies from ``cells/spice``, so that the device sizes come from the hand-written leaf schematics. Dummies are units with every pin on the bulk net, the grid's spare cells and the dummy columns of a mirror, the two end dummies of a pair, and the spare cells and the ring of a MIM array. The ring's net, VSS or VDD, is added to the ports where the primitive lacks it.

``make`` also writes what each procedure placed to ``build/placed``. The cases ``netlist-placed-NAME`` of ``tests/netlist.test`` compare, for every instance, the placed units by device and terminal nets with the netlister's devices, so that a placement that drops, adds or miswires a unit fails before LVS. A layout fault that the procedure does not report, such as a missing via, is left to lvs.

Instances
---------

``cells/instances.tcl`` is read as a Tcl list of names and values once the lines that begin with ``#`` are taken out. The pair ``params`` names the parameter file of the DAC, ``dac/ssi_dac_params.spice``. Every other pair is the name of an instance, which is also its cell name, and its entry, a dict of three keys.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - primitive
     - ``cascode_mirror``, ``interdigitated_pair`` or ``mim_array``
   * - ring
     - ``p`` or ``n``, the kind of the guard ring, which the unit sets
   * - parameters
     - the procedure's parameters as a dict, which the sections of the primitives give

A unit count may be written as a name from the parameter file that ends in ``_units``, such as ``m1_units``, so that the instances that the DAC uses follow its sizing. The named value must be a whole number. Any cell name serves, because ``make guard-ring`` takes every instance of the file, whatever its name.

The ring is joined in Metal1 to the primitive's bottom rail, which carries the bulk of a transistor unit or the VSS of a MIM array, so the ring must carry the same net. An nfet pair in an n ring would pass drc and the guard-ring check and fail lvs with its ports shorted.

.. list-table::
   :header-rows: 1

   * - unit
     - primitives
     - ring
   * - lofts_nfet_unit
     - cascode mirror, interdigitated pair
     - p, on VSS
   * - lofts_pfet_unit
     - interdigitated pair
     - n, on VDD
   * - lofts_cmim_unit
     - MIM array
     - p, on VSS

``lofts::check_instance`` checks an entry's keys, its ring against its units and its parameters through ``lofts::check_parameters``. Besides the rules of the common-centroid grid, the parameters must keep these limits.

.. list-table::
   :header-rows: 1

   * - primitive
     - limit
   * - cascode mirror
     - lofts_nfet_unit as both unit and cascode unit, and at most two branches
   * - interdigitated pair
     - an even count of units
   * - MIM array
     - at most 11 bottom-plate nets, which count VSS even where ``groups`` does not list it, and no inner dummies that split the TOP plates

The reader of the instance file checks every entry before ``make`` draws any cell, so a refused entry stops the whole build with no cell and no schematic written. The message names the entry, as in ``lofts: instance lofts_pair_x is refused: lofts_nfet_unit takes ring p, not ring n``.

A new instance also needs two places in ``signoff/lofts.toml``, its name in the ``cells`` list of ``[library]`` and a ``[[cell]]`` table that takes its schematic from the netlister. ``make test`` then compares its placed units with its netlist in the case ``netlist-placed-NAME``, and ``signoff run signoff/lofts.toml`` runs its drc, lvs and pex.

Worked example
~~~~~~~~~~~~~~

A cascode mirror with one branch whose output device has one unit is added at the end of ``cells/instances.tcl``.

.. code-block:: tcl

   lofts_mirror_one {
       primitive cascode_mirror
       ring p
       parameters {
           unit lofts_nfet_unit
           rows 1 columns 5 cascode_rows 1 cascode_columns 4
           reference {mirror 2 cascode 2}
           branches {P {mirror 2 cascode 2 output 1}}
       }
   }

The unit is the nfet unit, so the ring is p. M2 and M1P of 2 units and M5P of 1 fill the five columns of the mirror row, and M4 and M3P of 2 units the four of the cascode row. M5P has an odd count and takes the centre, which needs the odd number of columns. With its end dummies the mirror row is dummy M2 M1P M5P M1P M2 dummy, seven units long. The two places in ``signoff/lofts.toml`` are these.

.. code-block:: toml

   [library]
   cells = [
       # the cells already listed
       "lofts_mirror_one",
   ]

   [[cell]]
   name = "lofts_mirror_one"
   schematic = "build/spice/lofts_mirror_one.spice"

``make cells`` then writes ``build/gds/lofts_mirror_one.gds`` and ``build/spice/lofts_mirror_one.spice``, whose subcircuit has the ports IREF MIRROR VSS TOPP A1P DRAINP, nine devices and four dummies. The example is not one of the library's instances. At the commit that added this section, it was added to copies of the two files in a scratch folder, where ``make cells`` built it and ``signoff run signoff/lofts.toml --only drc,lvs`` passed drc and lvs on every cell.

Guard-ring check
----------------

``checks/guard_ring.py`` reads a GDS with ``$PYTHON_EXE`` and KLayout's database and judges its one top cell. The devices are the gates, Activ under GatPoly, and the MIM capacitors. The tap diffusion is Activ in pSD outside the n-well for a substrate ring, and Activ outside pSD inside the n-well for a well ring. The cell passes when the merged tap diffusion, and the Metal1 that lies on it, each hold a hole that contains every device. A cell with no device, a file that cannot be read and a run without files fail. The check prints one line for each cell and exits with 1 when any fails.

``make guard-ring`` checks the ringed cells that the project declares, whatever their names. They are every instance of ``cells/instances.tcl``, each of which has a ring, and every cell of ``cells/rings.tcl``, which holds the ringed cells that are not tiled primitives, such as ``lofts_ring_nswitch``, and from which ``make`` builds them. ``scripts/ringed.tcl`` reads both files into one list and fails when a file cannot be read or is not a list of names and values, when a ring has no cell, or when a name stands in both. The check takes the folder ``build/gds`` and that list. It judges each listed cell in its GDS of the same name and fails a listed cell whose GDS is missing or whose top cell has another name. It then reads every other GDS of the folder, which must hold no ring. A cell holds a ring when its tap diffusion, found as above, stands beside the bounding box of its devices on each of the box's four sides, within the length of that side. A ring with a gap therefore counts, and a tap strip along one side, as in the check cells, does not. A ring that lacks a whole side is not seen. The make variables ``INSTANCES``, ``RINGS`` and ``GDS`` default to the two files and ``build/gds``, so that the tests can run the target on their own inputs. ``make check`` runs the target before the tests.

.. list-table::
   :header-rows: 1

   * - line
     - cell
     - fails
   * - ``guard ring closed: NAME``
     - a listed cell whose ring is closed
     - no
   * - ``guard ring open: NAME: ...``
     - a listed cell whose diffusion or strap is open
     - yes
   * - ``guard ring missing: NAME: ...``
     - a listed cell without its GDS
     - yes
   * - ``guard ring unlisted: NAME: ...``
     - a GDS that holds a ring but is not listed
     - yes
   * - ``guard ring none: NAME``
     - a GDS that is not listed and holds no ring
     - no
   * - ``guard ring: ...``
     - a GDS that cannot be read or has more than one top cell, a listed GDS whose top cell has another name, a missing folder or an empty list
     - yes

``tests/guardring.test`` draws its rings at test time with ``tests/cases/guard_ring_draw.py``: a closed ring, a gap in the diffusion, a gap in the metal alone and no ring, each around a gate, a closed ring, a gap and no ring around a MIM, and two cells in both orders. Its cases of ``make guard-ring`` take declaration files from ``tests/cases`` and a folder of drawn cells. They cover an open and a closed ring on an instance named lofts_h3_0, a listed cell without its GDS and one under another top cell, an unlisted closed ring, ring with a gap, ring around a MIM and ring of three sides, an unlisted garbled GDS, a missing folder, an empty list, a missing or garbled ring file, a garbled ring entry, a ring without its cell, a name in both files and a garbled instance file. ``guardring-build`` runs the target on the build and wants every declared cell closed and every other GDS without a ring.

Match bench
-----------

``benches/match.sp`` is the fixed-seed Monte Carlo of the library's two binding rows. Each run is one mismatch sample and one operating point. lofts_mirror_dac takes 10 uA into IREF, with TOPP and TOPN held at 0.75 V, the plateau level of the top plate, and DRAINP and DRAINN at 0.6 V, the dump level. ``mirror_pct`` is the current into TOPP over the drawn share of Iref0, m1_units over m2_units, less one, in percent, and ``mirror_n_pct`` the same for TOPN, printed beside it because the row takes one value a sample. In lofts_pair_n5 device A is diode-connected at 1 uA a unit, and a voltage source holds the drain of B at the drain voltage of A. ``pair_pct`` is the difference of the two drain currents over their mean, in percent. The rows hold abs(mean) + 3 sigma of 30 samples within 2 % at tt, ss_wcs and ff_bcs, each at -40, 27 and 125 C.

The kit gives each unit a threshold spread of 3.9 mV um over the root of its gate area, 1.95 mV for the 2 um by 2 um unit, and a current factor spread that adds less than 0.2 %. Times the unit's gm/Id of 18.1 /V at 1 uA, tt and 27 C, the hand sigma is 1.58 % for the mirror (10 units against 10) and 1.58 % for the pair (10 units against 10), the counts that ``tests/match.test`` reads from the DAC's parameters. ``tests/match.test`` runs the bench with 30 samples on the schematic at tt and 27 C through ``signoff sim`` and wants the sigma of each figure within 30 % of the hand figure. With M1 of 5 units, before the stacks of attempt 8, one such run gave 1.58 % for half P, 1.92 % for half N and 2.37 % for the pair against 1.93 % and 2.23 % by hand. A sigma does not show a swapped sense, so the same test also runs the bench deck once in ngspice with the kit's mismatch models and a fixed seed, prints the threshold shift and current factor that the kit drew for every unit of M2, M1P, A and B, and computes each figure of that sample by hand as gm/Id times the difference of the mean threshold shifts plus the difference of the mean current factors. With seed 7 and those counts the bench gave -1.18 % for half P against -1.41 % by hand, whose gap is the mirror's own error of about 0.3 % at nominal, and -0.46 % for the pair against -0.43 %.

Both rows miss with the 2 um by 2 um unit. ``signoff run signoff/lofts.toml`` at the commit that added the mirror's gate line gave these worst figures on the extracted cells.

.. list-table::
   :header-rows: 1

   * - row
     - worst abs(mean) + 3 sigma
     - where
     - at tt and 27 C
   * - mirror_ratio_mismatch
     - 8.0 %
     - ss_wcs, -40 C
     - 6.2 %
   * - pair_current_mismatch
     - 11.4 %
     - ff_bcs, -40 C
     - 9.1 %

The spread falls with the root of the gate area, so at the same gm/Id a mirror that holds 2 % at -40 C needs about 16 times the gate area of M1 and M2, and the pair about 33 times. The unit sizes are the sizing study's to set, so both rows stand in ``signoff/pending`` with these figures.

Sign-off
--------

``signoff/lofts.toml`` lists the five check cells, the ringed switch and the eight tiled instances, and each passes drc, lvs and pex. Their schematics are the netlister's. The match bench measures the two binding rows, which miss and stand in ``signoff/pending``. The three faults of the library are each caught by their check.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - guard_ring_gap
     - a 0.5 um gap in the right side of every guard ring
     - the guard-ring check, ``make guard-ring``
   * - spacing_cut
     - the first A unit of every pair 0.05 um nearer its end dummy, 0.16 um of Activ space against 0.21 um
     - drc
   * - top_via_removed
     - the first TOP unit of every MIM array placed as a unit without its Vmim, added by the patch
     - lvs

The areas of the ringed instances from ``signoff run signoff/lofts.toml`` in ``.ci/run`` at commit 011917a are given below.

.. list-table::
   :header-rows: 1

   * - instance
     - area
   * - lofts_mirror_small
     - 358 um2
   * - lofts_mirror_dac
     - 2929 um2
   * - lofts_pair_n2
     - 201 um2
   * - lofts_pair_n5
     - 727 um2
   * - lofts_pair_p2
     - 226 um2
   * - lofts_mim_4
     - 845 um2
   * - lofts_mim_dac
     - 4718 um2
   * - lofts_mim_decouple
     - 2810 um2


Run times
---------

The step times below are from one run of the steps on a fresh clone with an empty HOME, and the time of the whole ``.ci/run`` from another run on a fresh clone. Both ran on this machine with 8 cores, on the first six leaf cells and four check cells.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - ``make`` (Magic, ten layouts)
     - 0.8 s
   * - ``make test``
     - 0.1 s
   * - ``signoff run signoff/lofts.toml``
     - 11 s, nearly all of it drc
   * - ``signoff run signoff/ssi_dac.toml``
     - 1.5 s
   * - whole ``.ci/run``
     - 16 s

With the DAC benches, the trim search and the cross-check tests in it, the whole ``.ci/run`` on a fresh clone took 8 min 15 s at the commit that added the guard-ring procedure and the README line on the guard-ring check, on the same machine. With the tiled primitives, the netlister, the match bench and its tests in it, the whole ``.ci/run`` on a fresh clone with an empty HOME took 11 min 19 s and 53.8 min of processor time at the commit that brought the library manual in line with the mirror's gate line, on the same machine. Of that, ``signoff run signoff/lofts.toml`` takes about 1 min 20 s and 7.5 min of processor time, most of it the 270 runs of the match bench, and the test suite about 3 min.

Generation time
---------------

``make scale`` runs ``scripts/scale.tcl`` in Magic, which times each procedure alone, without saving or streaming, three times at each size in one Magic process, and prints the median. The MIM arrays have one group and a square inner array. The mirrors have one branch, with M2 and M4 of half the units and M1, M3 and M5 of a quarter each, and at 4 units M2 and M1 of 2 units with no output device. The figures are from one run of ``make scale`` on this machine with 8 cores, at the commit that added it.

.. list-table::
   :header-rows: 1

   * - primitive
     - units
     - units placed with dummies
     - time
   * - MIM array
     - 4
     - 16
     - 27 ms
   * - MIM array
     - 16
     - 36
     - 55 ms
   * - MIM array
     - 64
     - 100
     - 157 ms
   * - MIM array
     - 256
     - 324
     - 584 ms
   * - cascode mirror
     - 4
     - 12
     - 21 ms
   * - cascode mirror
     - 8
     - 18
     - 29 ms
   * - cascode mirror
     - 16
     - 34
     - 47 ms
   * - cascode mirror
     - 32
     - 64
     - 86 ms
   * - cascode mirror
     - 64
     - 124
     - 159 ms

The time grows about in proportion to the units placed, 1.3 ms a unit for the mirror and 1.6 to 1.8 ms a unit for the MIM array, whose largest size grows a little faster. Starting Magic takes about 0.6 s, more than any of these but the largest array.

