Library
=======

Leaf cells
----------

Every leaf cell is one Magic layout in ``cells/mag`` with a SPICE subcircuit of its own in ``cells/spice``. The subcircuit is written by hand from the intended circuit, never extracted, so that LVS compares two independent descriptions. Every port is labelled on metal.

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

The MIM unit is sized to the trim step. The same run gives 31.1 fF for one unit at the typical corner, against 30.4 fF from the area term alone at 1.5 fF/um2, so the perimeter adds about 2 %. Four binary trim groups of 1 to 8 units reach 15 % of C either way in steps of at most 3 % only for 34 to 46 units at mid-code, so C lies between 1.06 pF and 1.43 pF.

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

Sign-off
--------

``signoff/lofts.toml`` lists the five check cells and the ringed switch, and each passes drc, lvs and pex. The two match rows of the library wait for the tiled mirror and pair, and stand in ``signoff/pending``.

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

With the DAC benches, the trim search and the cross-check tests in it, the whole ``.ci/run`` on a fresh clone took 8 min 15 s at the commit that added the guard-ring procedure and the README line on the guard-ring check, on the same machine.

Guard rings
-----------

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

The contact rows of the left and right sides stop 0.18 um short of those of the bottom and top, which run through the corners. The cell's port labels are copied into the new top cell, and the ring's metal carries VSS or VDD. ``lofts_ring_nswitch`` holds the nmos switch in a substrate ring, and ``signoff/lofts.toml`` signs it off with the check cells. The fault ``guard_ring_gap`` (``tests/faults/guard_ring_gap.patch``) opens a 0.5 um gap in the right side of every ring, and the guard-ring check must then fail.

Guard-ring check
----------------

``checks/guard_ring.py`` reads a GDS with ``$PYTHON_EXE`` and KLayout's database and judges its one top cell. The devices are the gates, Activ under GatPoly. The tap diffusion is Activ in pSD outside the n-well for a substrate ring, and Activ outside pSD inside the n-well for a well ring. The cell passes when the merged tap diffusion, and the Metal1 that lies on it, each hold a hole that contains every gate. A cell with no device, a file that cannot be read and a run without files fail. The check prints one line for each cell and exits with 1 when any fails.

``tests/guardring.test`` draws its rings at test time with ``tests/cases/guard_ring_draw.py``: a closed ring, a gap in the diffusion, a gap in the metal alone and no ring, and two cells in both orders. ``make check`` runs the check on every ringed cell, ``build/gds/lofts_ring_*.gds``, before the tests.
