PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
INSTANCES ?= cells/instances.tcl
RINGS ?= cells/rings.tcl
GDS ?= build/gds

.PHONY: all cells test check signoff unit sizing model sensitivity trim window monte-carlo headroom driver guard-ring scale extracted-time clean

all: cells

cells:
	rm -rf build/gds build/mag build/spice build/placed
	mkdir -p build
	$(MAGIC) scripts/cells.tcl < /dev/null > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	@tail -n 1 build/cells.log
	tclsh scripts/netlist.tcl

test:
	tclsh tests/all.tcl

signoff:
	@status=0; \
	for config in signoff/lofts.toml signoff/ssi_dac.toml; do \
		signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the test suite runs on one core, so the trim search shares the time with it
check:
	$(MAKE) cells
	$(MAKE) guard-ring
	$(MAKE) -j2 test trim
	$(MAKE) signoff

clean:
	rm -rf build

unit:
	rm -rf build/sim/unit
	mkdir -p build/sim/unit
	cp sim/unit_op.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sim/unit/
	cd build/sim/unit && PDK=ihp-sg13g2 ngspice -b unit_op.sp > unit_op.log 2>&1 || { cat unit_op.log; exit 1; }
	@grep -E '^(temp|vgs|gm_id|vdsat|c_unit_ff =)' build/sim/unit/unit_op.log

sizing:
	tclsh dac/sizing.tcl

model:
	tclsh dac/model.tcl

sensitivity:
	tclsh sim/sensitivity.tcl

trim:
	rm -rf build/trim
	mkdir -p build/trim
	tclsh dac/trim.tcl corners | tr ' ' '\n' | xargs -P $$(nproc) -I{} sh -c 'tclsh dac/trim.tcl corner {} > build/trim/{}.log 2>&1 || { cat build/trim/{}.log; exit 1; }'
	@cat build/trim/*.log
	tclsh dac/trim.tcl table

# at most five ngspice runs at a time on the shared machine
window:
	rm -rf build/window
	mkdir -p build/window
	tclsh dac/window.tcl jobs | xargs -P 5 -n 2 sh -c 'tclsh dac/window.tcl job $$1 $$2 > build/window/$$1_$$2.log 2>&1 || { cat build/window/$$1_$$2.log; exit 1; }' job
	tclsh dac/window.tcl table

# the halves row at every corner and temperature with 200 samples, 4,200 runs of the halves bench.
# signoff prints each condition's spread and exits 1 where the row misses.
monte-carlo:
	signoff sim signoff/ssi_dac.toml halves --schematic --corner tt,ss_wcs,ff_bcs,ss_bcs,ff_wcs,sf,fs --samples 200

headroom:
	tclsh sim/headroom.tcl

driver:
	tclsh sim/driver.tcl

# the ringed cells are the ones that the instance file and the ring file declare, whatever their names
guard-ring:
	cells=$$(tclsh scripts/ringed.tcl $(INSTANCES) $(RINGS)) && \
		$(PYTHON_EXE) checks/guard_ring.py --folder $(GDS) $$cells

scale:
	mkdir -p build
	$(MAGIC) scripts/scale.tcl < /dev/null > build/scale.log 2>&1 || { cat build/scale.log; exit 1; }
	@grep '^scale ' build/scale.log

# the jitter bench on the schematic and with half P on the extracted tiled primitives, from the pex
# netlists of signoff run signoff/lofts.toml, one ngspice run at a time. The time of one deck moves a
# lot between runs while other jobs share the machine, so the solver's iterations compare better.
CORNER ?= tt
TEMPERATURE ?= 27
extracted-time:
	rm -rf build/extracted/$(CORNER)_$(TEMPERATURE)
	runs=$$(tclsh sim/extracted_half.tcl deck $(CORNER) $(TEMPERATURE) build/extracted/$(CORNER)_$(TEMPERATURE)) && \
	for run in $$runs; do \
		( cd $$run && /usr/bin/time -v -o time.txt timeout 3600 env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b jitter.sp > jitter.log 2>&1 ) \
			|| { cat $$run/jitter.log; exit 1; }; \
	done
	tclsh sim/extracted_half.tcl report build/extracted/$(CORNER)_$(TEMPERATURE)
