# ----------------------------------------------------------------------------
# Makefile   MONARC build, demonstration and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/monarc.toml
PYTHON  ?= python3
JOBS    ?=

export TMPDIR := /tmp
export PDK    := ihp-sg13g2

.PHONY: all decks demo unit sizing discharge arrival-load signoff test clean

all: decks

# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

decks:
	$(PYTHON) benches/make_decks.py

# ----------------------------------------------------------------------------
# Main job: the tile evaluating the function patterns at typical
# ----------------------------------------------------------------------------

demo: decks
	signoff sim $(CONFIG) function --corner tt
	@grep -h "^evaluation" build/signoff/monarc.sim.function/spec/function/tt/run.log

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/frontend.py
	$(PYTHON) sizing/plot.py

# ----------------------------------------------------------------------------
# Discharge time of one branch over supply and temperature at each process
# ----------------------------------------------------------------------------

discharge:
	signoff sim $(CONFIG) discharge --corner tt,slow,fast --at vdd=1.08,1.32 --at temp=-20,85

# ----------------------------------------------------------------------------
# Arbiter margins with 1 fF more on one arrival net
# ----------------------------------------------------------------------------

arrival-load:
	signoff sim $(CONFIG) arrival_load --corner tt
	@grep -h "^case" build/signoff/monarc.sim.arrival_load/spec/arrival_load/tt/run.log

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests/unit -t . -v

signoff: decks
	signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS))

test: unit decks
	@status=0; signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS)) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
