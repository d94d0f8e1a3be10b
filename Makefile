# ----------------------------------------------------------------------------
# Makefile  Andecap tests, benches and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: check test signoff layout wires plots ringing ring-crossings sim crossings resonance pending clean

check: test signoff

test:
	tclsh tests/all.tcl

# The drawn detector: build/gds/andecap_detector.gds from the Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/andecap_detector.gds

build/gds/andecap_detector.gds: layout/andecap_detector.tcl
	rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/andecap_detector.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/layout/andecap_detector.gds || { tail -20 build/layout/magic.log; exit 1; }
	cp build/layout/andecap_detector.gds $@

# The schematic's estimated wire loads, generated from the extraction of
# the drawn detector (layout/wires.tcl); the benches add them wherever the
# detector is simulated from its schematic
wires: layout
	signoff extract signoff/andecap.toml andecap_detector
	tclsh layout/wires.tcl build/extracted/andecap_detector.spice > cells/andecap_detector.wires

# The datasheet's plots: the layout from the GDS (KLayout's Python module),
# and the curves, in a venv of their own, from the run folders that
# "signoff sim signoff/andecap.toml ringing --corner slow",
# "signoff sim signoff/andecap.toml codes_schematic --corner tt" and make
# resonance leave
PYTHON_EXE ?= python3
PLOT_VENV  := build/plotenv
RING_RUN   := build/signoff/andecap.sim.ringing/spec/ringing/slow
CODES_RUN  := build/signoff/andecap.sim.codes_schematic/spec/codes_schematic/tt

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib

plots: layout $(PLOT_VENV)/bin/python
	$(PYTHON_EXE) layout/plot_layout.py build/gds/andecap_detector.gds doc/layout.png
	$(PLOT_VENV)/bin/python doc/plots.py ring $(RING_RUN) doc/ring.png
	$(PLOT_VENV)/bin/python doc/plots.py codes $(CODES_RUN) doc/codes.png
	$(PLOT_VENV)/bin/python doc/plots.py resonance build/resonance/resonance.csv doc/resonance.png

# Every configuration, whole and side by side (each writes only its own
# build/signoff/NAME); each log is printed when all have ended. The last
# line of each run is its verdict.
signoff: layout
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

ringing: layout
	signoff sim signoff/andecap.toml ringing --corner $(CORNER)

# The ringing bench at each crossing of 1.62 and 1.98 V with -40 and 105 C
# at tt, slow and fast process, outside CI (design notes, section 13).
# Logs in build/ring-crossings; RING_JOBS runs at once.
RING_JOBS ?= 4

ring-crossings: layout
	@mkdir -p build/ring-crossings; \
	for c in tt slow fast; do for v in 1.62 1.98; do for t in -40 105; do \
	    echo "$$c $$v $$t"; \
	done; done; done | xargs -P $(RING_JOBS) -L 1 sh -c \
	    'log=build/ring-crossings/$$0_$$1_$$2.log; \
	     signoff sim signoff/andecap.toml ringing --corner $$0 --at vdd=$$1 --at temp=$$2 \
	         --out build/ring-crossings/$$0_$$1_$$2 > $$log 2>&1; \
	     head -n 1 $$log'

# One bench at one corner: make sim BENCH=line CORNER=slow
sim: layout
	signoff sim signoff/andecap.toml $(BENCH) --corner $(CORNER)

# Model suppression against resonance frequency and against V_SW at each
# corner, outside CI. Logs and build/resonance/resonance.csv, which the
# datasheet's plot is drawn from.
RESONANCE_DIR := build/signoff/andecap.sim.resonance/spec/resonance

resonance: layout
	@mkdir -p build/resonance; \
	echo "corner,sweep,f_mhz,vsw_mv,code,pp_passive_mv,pp_active_mv,suppression_db" > build/resonance/resonance.csv; \
	for corner in tt slow fast; do \
	    signoff sim signoff/andecap.toml resonance --corner $$corner > build/resonance/$$corner.log 2>&1 \
	        || { tail -5 build/resonance/$$corner.log; exit 1; }; \
	    tail -n +2 $(RESONANCE_DIR)/$$corner/resonance.csv >> build/resonance/resonance.csv; \
	    grep -E '^(resonance|threshold) ' $(RESONANCE_DIR)/$$corner/command.log; \
	done

# Block benches at the corner crossings, outside CI. Logs in build/crossings.
CROSSING_CORNERS := slow_high fast_low fast_rc_high slow_rc_low
CROSSING_BENCHES := doubler line comparator detector array

crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "== $$bench $$corner"; \
	        signoff sim crossings/crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	        tail -n 2 build/crossings/$$bench.$$corner.log; \
	    done; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build tests/cases/run_*
