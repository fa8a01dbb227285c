# Lofts

Lofts is a Tcl library of layout primitives for IHP SG13G2 and the analog blocks built from them. Leaf cells are drawn by hand in Magic, and Magic Tcl procedures place them into larger cells. The first block is the fully differential switched shaped-current (SSI) feedback DAC of a single-bit continuous-time delta-sigma modulator, at 1.2 V with sg13_lv_nmos, sg13_lv_pmos and cap_cmim.

## Tools

| tool | use |
| --- | --- |
| Magic | leaf cells, check cells, GDS |
| KLayout | the kit's DRC deck, through `signoff`, and the guard-ring check (the Python module `klayout` of `$PYTHON_EXE`) |
| Netgen | LVS, through `signoff` |
| ngspice | benches and unit runs |
| Tcl 8.6 with tcllib | the library, the build scripts and the tests (tcltest) |
| `signoff` | sign-off of both configurations |

`signoff` judges what the project builds. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Commands

| command | does |
| --- | --- |
| `make` | builds every leaf cell, check cell and tiled primitive from source into build/ (build/gds, build/mag), and the netlister writes the primitives' subcircuits into build/spice |
| `make check` | builds, runs the guard-ring check, runs the tests while it rebuilds the trim table, runs `signoff run` on signoff/lofts.toml and signoff/ssi_dac.toml, then prints signoff/pending |
| `make test` | the tcltest suite alone, on an existing build |
| `make unit` | the operating-point run of the mirror units and the MIM unit (doc/library.rst) |
| `make sizing` | the sizing code of the DAC, which rewrites dac/ssi_dac_params.spice and compares its times with ngspice (doc/ssi_dac_study.rst) |
| `make model` | the design model of every binding row (dac/model.tcl) on each design point of dac/designs.tcl at the 21 conditions, two points at a time, into the map dac/model_map.txt and the figures of the kept point at every condition, dac/model_table.txt (Sizing study of the SSI DAC, section Design model). It runs for about five minutes and is not part of `make check`. |
| `make sensitivity` | the charge change of both halves per mV of threshold shift of every transistor of half P and of the shared ones, and per % of every capacitor of half P, and the sigma of the charge difference between the halves that follows, into dac/sensitivity_table.txt (Sizing study of the SSI DAC, section Threshold sensitivities). It runs for about 50 minutes on one core. |
| `make trim` | the trim search of the DAC at every process and capacitor corner, into build/trim/trim_table.txt, which sign-off compares with dac/trim_table.txt |
| `make guard-ring` | the guard-ring check on every ringed cell that cells/instances.tcl and cells/rings.tcl declare, and on every other GDS in build/gds, which must hold no ring |
| `make window` | every trim code at every corner at -40, 27 and 125 C, and the window of trim targets that the peak and edge rows leave, into build/window/window_table.txt (Sizing study of the SSI DAC, section Trim window). It runs five jobs at a time for about an hour and a half and is not part of `make check`. |
| `make monte-carlo` | the halves bench with 200 mismatch samples at every corner and at -40, 27 and 125 C, 4,200 runs that are not part of `make check` |
| `make headroom` | the charging level and the headroom of its current source at ss_bcs, -40 C and ff_wcs, 125 C |
| `make driver` | the edges and crossings of the steering driver of half P at every corner and temperature (doc/ssi_dac_study.rst) |
| `make scale` | the generation time of the MIM array and the cascode mirror at several sizes (doc/library.rst) |
| `make extracted-time` | the jitter bench at `CORNER` and `TEMPERATURE` (tt and 27 C unless given) three times, on the schematic, with the capacitor array of half P and the bias decoupling taken from the pex netlists of `signoff run signoff/lofts.toml`, and with the tiled mirror as well, one run at a time, and prints the wall time, the devices and the figures of each (`sim/extracted_half.tcl`). The tiled mirror is not yet the DAC's circuit, so its run gives a run time alone. |

The test suite ends with a line `N passed, N failed`. Its cross-checks run the pulse, jitter, noise, halves, bias and match benches and ten mismatch samples of the halves bench through `signoff sim`, the transient-noise decks and the device decks of the design model through ngspice, and the whole suite takes about eight minutes on one core. A case that fails today stays in the suite and is listed in tests/misses, where it does not fail the run. `.ci/run` installs the Debian packages it needs and runs `make check`.

## Layout of the repository

| folder | holds |
| --- | --- |
| cells | the instance file of the tiled primitives, instances.tcl, and the ring file of the other ringed cells, rings.tcl |
| cells/mag | leaf cells, one Magic cell per file |
| cells/spice | leaf and check-cell schematics, written apart from the layouts |
| tcl/lofts | the Tcl package `lofts`: the tiling procedures, the netlister and the measurement code of the benches |
| dac | the DAC schematic, its parameter file and the sizing code |
| benches | the DAC testbenches and the library's match bench, which `signoff` runs, and their measurement scripts |
| scripts | Magic batch scripts run by make |
| checks | the guard-ring check, in Python with KLayout's database |
| sim | hand-run ngspice decks |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | tcltest cases, with inputs in tests/cases |
| doc | reference manual of the library and the DAC |
