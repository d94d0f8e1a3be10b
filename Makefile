# ----------------------------------------------------------------------------
# Makefile  Andecap tests, benches and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: check test signoff ringing sim pending clean

check: test signoff

test:
	tclsh tests/all.tcl

# Every configuration, whole. The last line of each run is its verdict.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

ringing:
	signoff sim signoff/andecap.toml ringing --corner $(CORNER)

# One bench at one corner: make sim BENCH=line CORNER=slow
sim:
	signoff sim signoff/andecap.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build tests/cases/run_*
