# zaslimlna flow. Every step is a file target, so `make -j` shares the cores.
#   make                 install, then the main job: full-form sign-off and check of $(CELL)
#   make test            the tests: short-form sign-off and check (what CI runs), then pytest
#   make netlist layout CELL=lna_fb
#   make signoff CELL=lna_fb [FORM=short|full]
CELL    ?= lna_fb
FORM    ?= full
PY      ?= python3
NPROC   := $(shell nproc)
CORNERS := tt ss ff
B       := build/$(CELL)
BENCH   := $(B)/bench-$(FORM)
SCHEM   := $(B)/$(CELL).spice
GDS     := $(B)/$(CELL).gds
EXT     := $(B)/ext
BENCH_SRC := benches/lna_benches.yaml $(wildcard benches/*.j2) spec/lna.yaml zaslimlna/bench.py zaslimlna/rf.py
LAYOUT_SRC := $(wildcard zaslimlna/layout/*.py) params/$(CELL).yaml

.PHONY: all install kit netlist layout drc extract lvs ring post pre signoff check test clean
.DELETE_ON_ERROR:

all: install
	$(MAKE) -j$(NPROC) signoff check FORM=full

install: build/.installed
build/.installed: pyproject.toml
	$(PY) -m pip install -q -e . 2>&1 | grep -v "Running pip as the 'root'" || true
	$(PY) -c "import numpy, scipy, skrf, gdstk, spicelib, pytest, jinja2, yaml, klayout.db"
	@mkdir -p build && touch $@

# `nokit` and a non-zero exit when PDK_ROOT/sky130A or a tool is missing
kit:
	@$(PY) -m zaslimlna.kitcheck

netlist: $(SCHEM)
$(SCHEM): netlists/$(CELL).spice.j2 params/$(CELL).yaml | kit
	$(PY) -m zaslimlna.netlist $(CELL) $@

layout: $(GDS)
$(GDS): $(LAYOUT_SRC) | kit
	$(PY) -m zaslimlna.layout $(CELL) $@

$(B)/layout.json: $(GDS)
	$(PY) -m zaslimlna.layout_figures $< $(CELL) $@

drc: $(B)/drc_magic.json $(B)/drc_klayout.json
$(B)/drc_magic.json: $(GDS)
	$(PY) -m zaslimlna.signoff.drc_magic $< $(CELL) $@
$(B)/drc_klayout.json: $(GDS)
	$(PY) -m zaslimlna.signoff.drc_klayout $< $(CELL) $@

ring: $(B)/ring.json
$(B)/ring.json: $(GDS)
	$(PY) -m zaslimlna.signoff.ring_check $< $(CELL) $@

# extraction in its own Magic process (after DRC in the same process, Magic drops the res_high_po)
extract: $(EXT)/$(CELL).pex.spice
$(EXT)/$(CELL).lvs.spice $(EXT)/$(CELL).pex.spice &: $(GDS) $(SCHEM)
	$(PY) -m zaslimlna.signoff.extract $(GDS) $(CELL) $(SCHEM) $(EXT)

lvs: $(B)/lvs.json
$(B)/lvs.json: $(EXT)/$(CELL).lvs.spice $(SCHEM)
	$(PY) -m zaslimlna.signoff.lvs $< $(SCHEM) $(CELL) $@

pre: $(foreach c,$(CORNERS),$(BENCH)/pre/$(c).json)
post: $(foreach c,$(CORNERS),$(BENCH)/post/$(c).json)
$(BENCH)/pre/%.json: $(SCHEM) $(BENCH_SRC)
	$(PY) -m zaslimlna.bench --cell $(CELL) --netlist $(SCHEM) --view pre --corner $* --form $(FORM) --out $@
$(BENCH)/post/%.json: $(EXT)/$(CELL).pex.spice $(BENCH_SRC)
	$(PY) -m zaslimlna.bench --cell $(CELL) --netlist $< --view post --corner $* --form $(FORM) --out $@

SIGNOFF_IN := $(B)/drc_magic.json $(B)/drc_klayout.json $(B)/ring.json $(B)/lvs.json \
              $(B)/layout.json pre post
# the committed report is the full form's; the short form's stays in build/
REPORT := $(if $(filter full,$(FORM)),reports/$(CELL)/signoff.md,$(B)/signoff-$(FORM).md)
signoff: $(REPORT)
$(REPORT): $(SIGNOFF_IN)
	$(PY) -m zaslimlna.signoff_report $(CELL) $(FORM) $@

# the table and the open-rows list; open rows fail only from the first release on
check: $(B)/layout.json pre post
	$(PY) -m zaslimlna.check --cell $(CELL) --form $(FORM)

test: install
	$(MAKE) kit
	$(MAKE) -j$(NPROC) signoff check FORM=short
	$(PY) -m pytest -q tests

clean:
	rm -rf build runs
