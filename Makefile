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

.PHONY: all decks wired demo unit sizing discharge arrival-load input layout frontend-layout frontend-netlist \
        layout-check crossed score model-params replay mismatch-split plots logic flow signoff test clean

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
# Pixel input current, charge and noise of one front end at each corner
# ----------------------------------------------------------------------------

input: layout
	signoff sim $(CONFIG) input --corner tt,slow,fast
	signoff sim $(CONFIG) noise --corner tt,slow,fast

# ----------------------------------------------------------------------------
# Model: scoring any image, and the replay of the tightest extrema
# ----------------------------------------------------------------------------
# The parameters are fitted at typical by the model bench itself, on the
# extracted tile, and refitted whenever a cell, the layout or the
# characterisation changes.

MODEL_PARAMS := build/signoff/monarc.sim.model/spec/model/tt/params.txt

$(MODEL_PARAMS): cells/*.spice layout/*.py model/characterise.py model/fit.py
	$(MAKE) -s decks layout
	signoff sim $(CONFIG) model --corner tt

model-params: $(MODEL_PARAMS)

score: $(MODEL_PARAMS)
	@if [ -z "$(IMAGE)" ]; then echo "make score: give an image, e.g. make score IMAGE=tests/cases/test_image.txt" >&2; exit 2; fi
	$(PYTHON) model/score.py "$(IMAGE)" --params $(MODEL_PARAMS) --work build/score

replay: decks layout
	signoff sim $(CONFIG) replay --corner tt
	@grep -h "^neighbourhood\|^replay:\|^flags_" build/signoff/monarc.sim.replay/spec/replay/tt/command.log

# ----------------------------------------------------------------------------
# Mismatch: the decision's spread by block and the branch's by device group
# ----------------------------------------------------------------------------

SPLIT := build/signoff/monarc.sim.mismatch_split/spec/mismatch_split

mismatch-split: layout
	signoff sim $(CONFIG) mismatch_split --corner tt,slow --samples 40 $(if $(JOBS),-j $(JOBS))
	$(PYTHON) benches/mismatch_split_summary.py $(SPLIT)

# ----------------------------------------------------------------------------
# Test sequencer: logic bench and reset test, and the stock flow
# ----------------------------------------------------------------------------

logic:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet plots from recorded runs
# ----------------------------------------------------------------------------

# The offset histogram reads the values of a whole signoff run of CONFIG.
plots: $(MODEL_PARAMS)
	signoff sim $(CONFIG) agreement --corner tt,slow,fast
	$(PYTHON) doc/plots.py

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
