# ----------------------------------------------------------------------------
# Makefile   MONARC build, demonstration and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/monarc.toml
DRAWN   := signoff/mutex.toml signoff/first_arrival.toml signoff/last_arrival.toml signoff/frontend.toml \
           signoff/centre.toml
SCHEMATIC := signoff/schematic.toml
PYTHON  ?= python3
JOBS    ?=

export TMPDIR := /tmp
export PDK    := ihp-sg13g2

.PHONY: all decks wired demo unit sizing discharge arrival-load layout frontend-layout frontend-netlist layout-check \
        crossed signoff test clean

all: decks

# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

decks:
	$(PYTHON) benches/make_decks.py

# ----------------------------------------------------------------------------
# Drawn leaves' schematics with estimated wire loads
# ----------------------------------------------------------------------------

wired:
	$(PYTHON) benches/wire_loads.py frontend first_arrival last_arrival mutex

# ----------------------------------------------------------------------------
# Main job: the tile evaluating three patterns at typical
# ----------------------------------------------------------------------------

demo: decks wired
	signoff sim $(SCHEMATIC) demo --corner tt
	@grep -h "^evaluation" build/signoff/schematic.sim.demo/spec/demo/tt/run.log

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
# Layout of the centre cell and its leaves, and each drawn cell's own sign-off
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/centre.py
	$(MAKE) -s frontend-netlist

# the front end alone, for a patched copy of its schematic
frontend-layout:
	$(PYTHON) layout/centre.py frontend centre
	$(MAKE) -s frontend-netlist

# extracted front end with m=1 on its capacitors, for the line loads' m=8,
# and its cut-down copy for the loads of one race
frontend-netlist:
	signoff extract signoff/frontend.toml frontend
	$(PYTHON) layout/multiplier.py build/extracted/frontend.spice build/pex/frontend.spice
	$(PYTHON) benches/line_load.py build/pex/frontend.spice build/pex/line_load.spice

layout-check: layout
	@for config in $(DRAWN); do signoff run $$config $(if $(JOBS),-j $(JOBS)) || exit $$?; done

# ----------------------------------------------------------------------------
# Short benches at the crossed corners of benches/crossed.toml
# ----------------------------------------------------------------------------

crossed: layout
	JOBS=$(JOBS) bash benches/crossed.sh

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests/unit -t . -v

signoff: decks layout
	signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS))

# Every configuration in signoff/ at once: the main one on JOBS cores and
# the short ones one after another beside it on two. Each log is printed
# whole once all have ended.
test: unit decks wired layout
	@rm -rf build/test; mkdir -p build/test; \
	( signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS)) > build/test/main.log 2>&1; \
	    echo $$? > build/test/main.status ) & \
	for config in $(SCHEMATIC) $(DRAWN); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 2 > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; \
	done; \
	wait; status=0; \
	for config in $(DRAWN) $(SCHEMATIC) $(CONFIG); do \
	    name=$$(basename $$config .toml); [ $$config = $(CONFIG) ] && name=main; \
	    echo "---- $$config ----"; cat build/test/$$name.log; \
	    code=$$(cat build/test/$$name.status 2>/dev/null || echo 1); \
	    [ "$$code" = 0 ] || status=$$code; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
