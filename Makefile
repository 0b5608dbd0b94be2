# zaslimlna flow. Every step is a file target, so `make -j` shares the cores.
#   make                 the main job: install, the full-form flow, the tests, then the one list
#   make test            the tests: short-form sign-off and check (what CI runs), then pytest
#   make release         refuses while the one list holds anything (zaslimlna/unmet.py)
#   make netlist layout CELL=lna_fb
#   make signoff CELL=lna_fb [FORM=short|full]
#   make second_route CELL=lna_fb [FORM=...]   every reported figure again by a second method
#   make mc CELL=lna_fb [FORM=...]             fixed-seed Monte Carlo, pre and post (30 runs full, 8 short)
#   make gamma devices [FORM=short|full]   channel-noise gamma and gm/Id tables of the kit devices
#   make rivals [FORM=...]                 the rivals beside the delivered LNA: pre benches, check, sizing report
# the main job, not the first rule of the file (which is the include's, build/vars.mk)
.DEFAULT_GOAL := all
CELL    ?= lna_fb
FORM    ?= full
PY      ?= python3
NPROC   := $(shell nproc)
$(if $(filter 0,$(.SHELLSTATUS)),,$(error `nproc` failed: no core count for make -j))
CORNERS := tt ss ff
# a report writer run through report_data: build/commit.json (the commit the report is made at) first,
# and a committed report's inputs copied beside it (reports/<dir>/data/<stem>/), from which
# tests/test_report_data.py makes it again
REPORT_DATA := $(PY) -m zaslimlna.report_data
B       := build/$(CELL)
BENCH   := $(B)/bench-$(FORM)
SCHEM   := $(B)/$(CELL).spice
GDS     := $(B)/$(CELL).gds
EXT     := $(B)/ext
BENCH_SRC := benches/lna_benches.yaml benches/bench_smallsig.spice.j2 benches/bench_two_tone.spice.j2 spec/lna.yaml zaslimlna/bench.py zaslimlna/rf.py zaslimlna/noise.py
LAYOUT_SRC := $(wildcard zaslimlna/layout/*.py) params/$(CELL).yaml
EXTRACT_SRC := $(addprefix zaslimlna/signoff/,extract.py extract.tcl stacked_tech.py spice_read.py magic_tech.py common.py)
RC_SRC  := $(addprefix zaslimlna/signoff/,rc_view.py rc_restore.py rc_reduce.py rc_network.py magic_ext.py spice_read.py common.py)

# FORMS (what FORM may name), RC_<corner> (the extraction style spec/lna.yaml pairs with each model
# section), RC_STYLES, DEV_CORNERS_<form> and DEVICES (the single-device benches), SKEWED_<form>
# (the skewed model sections the form's LNA benches run: sf fs in full, none in short)
VARS_MK := build/vars.mk
$(VARS_MK): spec/lna.yaml spec/rivals.yaml benches/devices.yaml benches/second_route.yaml zaslimlna/spec.py zaslimlna/device_bench.py \
             zaslimlna/second_route.py zaslimlna/rivals.py zaslimlna/make_vars.py
	@mkdir -p $(@D)
	$(PY) -m zaslimlna.make_vars > $@.tmp && mv $@.tmp $@
# make_vars imports the packages `install` brings (scikit-rf and the rest), so a fresh machine cannot
# make build/vars.mk before installing: the goals that need no variable of it (install, kit, clean,
# release) and those whose recipes call make again after `install` (all, test) leave it out; every
# other goal includes it, and a failing make_vars stops make (never empty corner and cell lists).
NO_VARS_GOALS := all test install kit clean release
ifneq ($(filter-out $(NO_VARS_GOALS),$(or $(MAKECMDGOALS),$(.DEFAULT_GOAL))),)
include $(VARS_MK)
# a FORM no form of the specification names would leave the form's lists empty: nothing to run
ifneq ($(FORMS),)
ifneq ($(words $(FORM)) $(filter $(FORMS),$(FORM)),1 $(FORM))
$(error FORM=$(FORM) is not a form of spec/lna.yaml (one of: $(FORMS)))
endif
endif
endif

.PHONY: all install kit release rivals milestone plates two_tone_study gate_res sensitivity sizing sizing_report mc netlist layout drc extract lvs ring squares post post_c pre signoff second_route check gamma devices test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
# keep every intermediate file (Magic's RC netlist is read again by the tests)
.SECONDARY:

# the rivals other than the delivered LNA, held pre layout: benches, findings, sizing report
# (a goal of its own, so that `all` and `test` read the rival list after `install`)
OTHERS := $(filter-out $(DELIVERED),$(RIVALS))
rivals:
	$(foreach c,$(OTHERS),$(MAKE) -j$(NPROC) pre check sizing_report CELL=$(c) FORM=$(FORM) &&) true

# the main job: the full form of every cell, the tests (whose report proves deliverables built),
# then the one list of what is unmet for the full form
all: install
	$(MAKE) -j$(NPROC) signoff second_route check gamma devices FORM=full
	$(MAKE) rivals FORM=full
	$(MAKE) milestone
	$(MAKE) test
	$(PY) -m zaslimlna.unmet --form full

# the first milestone: per binding row the limit, each rival's hand figure and full-form pre worst
# (read from build/: run after the full form of every rival)
milestone:
	$(REPORT_DATA) reports/milestone1.md -- zaslimlna.milestone reports/milestone1.md

# no release while the one list holds anything (a row with three recorded attempts and an
# out-of-reach analysis excepted); reads what the last `make` built and tested
release:
	$(PY) -m zaslimlna.unmet --form full --release

install: build/.installed
build/.installed: pyproject.toml
	@mkdir -p build
	PIP_ROOT_USER_ACTION=ignore $(PY) -m pip install -q -e .
	$(PY) -c "import numpy, scipy, skrf, gdstk, spicelib, pytest, jinja2, yaml, klayout.db, matplotlib"
	touch $@

# `nokit` and a non-zero exit when PDK_ROOT/sky130A or a tool is missing
kit:
	@$(PY) -m zaslimlna.kitcheck

# Sizing from theory (cells with params/sizing/<cell>.yaml): `make sizing` rewrites params/<cell>.yaml
# (a source: only when asked); the design record beside it is a build product
# (lna_fb's sizing also simulates its coupling-MiM trade: the template and the small-signal bench)
SIZING_SRC := params/sizing/$(CELL).yaml $(wildcard zaslimlna/sizing/*.py) spec/lna.yaml \
              $(wildcard params/devices/*.csv) params/devices/gamma.yaml netlists/$(CELL).spice.j2 $(BENCH_SRC)
sizing: | kit
	$(PY) -m zaslimlna.sizing.$(CELL)
$(B)/sizing.json: $(SIZING_SRC) | kit
	$(PY) -m zaslimlna.sizing.$(CELL) --record $@

netlist: $(SCHEM)
$(SCHEM): netlists/$(CELL).spice.j2 params/$(CELL).yaml | kit
	$(PY) -m zaslimlna.netlist $(CELL) $@

layout: $(GDS)
$(GDS): $(LAYOUT_SRC) | kit
	$(PY) -m zaslimlna.layout $(CELL) $@

$(B)/layout.json: $(GDS)
	$(PY) -m zaslimlna.layout_figures $< $(CELL) $@

drc: $(B)/drc_magic.json $(B)/drc_klayout.json
$(B)/drc_magic.json: $(GDS) zaslimlna/signoff/drc_magic.py zaslimlna/signoff/drc_magic.tcl zaslimlna/signoff/common.py
	$(PY) -m zaslimlna.signoff.drc_magic $< $(CELL) $@
$(B)/drc_klayout.json: $(GDS) zaslimlna/signoff/drc_klayout.py zaslimlna/signoff/common.py
	$(PY) -m zaslimlna.signoff.drc_klayout $< $(CELL) $@

ring: $(B)/ring.json
$(B)/ring.json: $(GDS) zaslimlna/signoff/ring_check.py zaslimlna/signoff/common.py
	$(PY) -m zaslimlna.signoff.ring_check $< $(CELL) $@

# Extraction in its own Magic process per RC-corner style (after DRC in the same process, Magic
# drops the res_high_po): LVS, C-only and Magic's RC netlists; then the RC view (rc_view.py).
extract: $(foreach s,$(RC_STYLES),$(EXT)/$(s)/$(CELL).rcx.spice)
$(EXT)/%/$(CELL).lvs.spice $(EXT)/%/$(CELL).pex.spice $(EXT)/%/$(CELL).kit_pex.spice $(EXT)/%/$(CELL).magic_rc.spice &: $(GDS) $(SCHEM) $(EXTRACT_SRC)
	$(PY) -m zaslimlna.signoff.extract $(GDS) $(CELL) $(SCHEM) $(EXT) $*

# the MiM plate correction by two routes (Magic with the kit's tech file against the stacked
# one; met4-over-capm area x the tech file's plate capacitance), per RC-corner style
plates: $(foreach s,$(RC_STYLES),$(EXT)/$(s)/$(CELL).plates.json)
$(EXT)/%/$(CELL).plates.json: $(EXT)/%/$(CELL).kit_pex.spice $(GDS) $(addprefix zaslimlna/signoff/,mim_plates.py magic_tech.py magic_ext.py spice_read.py rc_network.py common.py)
	$(PY) -m zaslimlna.signoff.mim_plates $(GDS) $(CELL) $(EXT)/$* $*
$(EXT)/%/$(CELL).rcx.spice: $(EXT)/%/$(CELL).magic_rc.spice $(RC_SRC)
	$(PY) -m zaslimlna.signoff.rc_view $(CELL) $(EXT)/$*

# netgen on the nominal LVS netlist, and the port order of the schematic and of every extracted
# netlist (LVS, C-only and RC view of each style) against params/$(CELL).yaml `pins`
LVS_VIEWS = $(foreach s,$(RC_STYLES),$(foreach v,lvs pex rcx,$(EXT)/$(s)/$(CELL).$(v).spice))
lvs: $(B)/lvs.json
$(B)/lvs.json: $(EXT)/nom/$(CELL).lvs.spice $(SCHEM) $(LVS_VIEWS) params/$(CELL).yaml $(addprefix zaslimlna/signoff/,lvs.py spice_read.py common.py)
	$(PY) -m zaslimlna.signoff.lvs $< $(SCHEM) $(CELL) $@ $(LVS_VIEWS)

# second route for the supply-path resistance: squares of the drawn metal x the tech's sheet R
squares: $(B)/squares.json
$(B)/squares.json: $(GDS) zaslimlna/signoff/squares.py zaslimlna/signoff/magic_tech.py zaslimlna/signoff/common.py spec/lna.yaml
	$(PY) -m zaslimlna.signoff.squares $(GDS) $(CELL) $@

# the input devices' gate paths by two routes, the RC view of every style and squares on the GDS
# (gate_squares.py), held within 30% of each other and inside the sizing record's budget per
# gate path: build/<cell>/gate_res.json says "pass"
gate_res: $(B)/gate_res.json
$(B)/gate_res.json: $(GDS) $(foreach s,$(RC_STYLES),$(EXT)/$(s)/$(CELL).rcx.spice) spec/lna.yaml $(B)/sizing.json \
                    $(addprefix zaslimlna/signoff/,gate_res.py gate_squares.py squares.py magic_tech.py spice_read.py rc_network.py common.py)
	$(PY) -m zaslimlna.signoff.gate_res $(GDS) $(CELL) $(EXT) $(B)/sizing.json $@

# NF per ohm in each gate path and per 0.1 pF at IN: the small-signal bench on copies of the
# SS section's RC view at 125 C (.ac/.noise only)
sensitivity: $(B)/sensitivity.json
$(B)/sensitivity.json: $(EXT)/$(RC_ss)/$(CELL).rcx.spice $(BENCH_SRC) zaslimlna/sensitivity.py zaslimlna/signoff/gate_res.py
	$(PY) -m zaslimlna.sensitivity $(CELL) $< $@

# pre: schematic; post: the RC view of the corner's paired style; post_c: C-only (diagnostic).
# pre and post also run the form's skewed sections (informative, gate nothing; C-only view none).
SKEW := $(SKEWED_$(FORM))
pre: $(foreach c,$(CORNERS) $(SKEW),$(BENCH)/pre/$(c).json)
post: $(foreach c,$(CORNERS) $(SKEW),$(BENCH)/post/$(c).json)
post_c: $(foreach c,$(CORNERS),$(BENCH)/post_c/$(c).json)
$(BENCH)/pre/%.json: $(SCHEM) $(BENCH_SRC)
	$(PY) -m zaslimlna.bench --cell $(CELL) --netlist $(SCHEM) --view pre --corner $* --form $(FORM) --out $@
$(BENCH)/post/%.json: $(EXT)/$$(RC_$$*)/$(CELL).rcx.spice $(BENCH_SRC)
	$(PY) -m zaslimlna.bench --cell $(CELL) --netlist $< --view post --corner $* --form $(FORM) --out $@
$(BENCH)/post_c/%.json: $(EXT)/$$(RC_$$*)/$(CELL).pex.spice $(BENCH_SRC)
	$(PY) -m zaslimlna.bench --cell $(CELL) --netlist $< --view post_c --corner $* --form $(FORM) --out $@

# Fixed-seed Monte Carlo of a laid-out cell (zaslimlna/mc.py): the runs `mc plan` names (tt_mm at
# 27 C, and <corner>_mm where the committed full form is worst), each view/<kit section>_<temp>.json,
# the post view on the RC view of that corner's extraction style. Read here, not in build/vars.mk:
# the plan follows the committed report, which the full-form sign-off rewrites.
# A plan that cannot be made (or names no run) stops make: a Monte Carlo left out is never a pass.
ifneq ($(LAID_OUT_$(CELL)),)
MC_PLAN_CMD := $(PY) -m zaslimlna.mc plan --cell $(CELL) --form $(FORM)
MC_PLAN := $(shell $(MC_PLAN_CMD))
ifneq ($(.SHELLSTATUS),0)
$(error the Monte Carlo plan of $(CELL) failed: `$(MC_PLAN_CMD)` exited $(.SHELLSTATUS))
endif
ifeq ($(strip $(MC_PLAN)),)
$(error the Monte Carlo plan of $(CELL) is empty: `$(MC_PLAN_CMD)` names no run for a laid-out cell)
endif
endif
MC     := $(B)/mc-$(FORM)
MC_SRC := benches/lna_benches.yaml benches/bench_mc.spice.j2 spec/lna.yaml zaslimlna/mc.py \
          zaslimlna/bench.py zaslimlna/band.py
mc: $(addprefix $(MC)/,$(MC_PLAN))
$(MC)/pre/%.json: $(SCHEM) $(MC_SRC)
	$(PY) -m zaslimlna.mc run --cell $(CELL) --netlist $(SCHEM) --view pre --key $* --form $(FORM) --out $@
$(MC)/post/%.json: $(EXT)/$$(RC_$$(firstword $$(subst _, ,$$*)))/$(CELL).rcx.spice $(MC_SRC)
	$(PY) -m zaslimlna.mc run --cell $(CELL) --netlist $< --view post --key $* --form $(FORM) --out $@

# the histogram of gain and NF over the mismatch-only run (the plan's first two: pre, post)
MC_SVG := $(if $(filter full,$(FORM)),reports/$(CELL)/mc_hist.svg,$(B)/mc_hist-$(FORM).svg)
$(MC_SVG): $(addprefix $(MC)/,$(wordlist 1,2,$(MC_PLAN))) zaslimlna/mc_plot.py
	$(REPORT_DATA) $@ -- zaslimlna.mc_plot $(CELL) $(FORM) $@

# the C-only view's benches run in the full form only (a diagnostic beside the RC view)
SIGNOFF_IN := $(B)/drc_magic.json $(B)/drc_klayout.json $(B)/ring.json $(B)/lvs.json \
              $(B)/layout.json $(B)/squares.json $(B)/gate_res.json $(B)/sensitivity.json \
              $(B)/two_tone_tight.json extract plates pre post $(if $(filter full,$(FORM)),post_c) \
              $(addprefix $(MC)/,$(MC_PLAN)) $(MC_SVG)
# the committed report is the full form's; the short form's stays in build/
REPORT := $(if $(filter full,$(FORM)),reports/$(CELL)/signoff.md,$(B)/signoff-$(FORM).md)
# the sizing report: the hand design beside what the flow measured (cells sized as code)
SIZING_MD := $(if $(wildcard params/sizing/$(CELL).yaml),$(if $(filter full,$(FORM)),reports/$(CELL)/sizing.md,$(B)/sizing-$(FORM).md))
signoff: $(REPORT) $(SIZING_MD)
# a rival without a layout (spec/rivals.yaml laid_out: false) reports beside its pre-layout benches
sizing_report: $(SIZING_MD)
$(SIZING_MD): $(B)/sizing.json $(if $(LAID_OUT_$(CELL)),$(SIGNOFF_IN),pre) zaslimlna/sizing/report_$(CELL).py
	$(REPORT_DATA) $@ -- zaslimlna.sizing.report_$(CELL) $(FORM) $@
$(REPORT): $(SIGNOFF_IN)
	$(REPORT_DATA) $@ -- zaslimlna.signoff_report $(CELL) $(FORM) $@

# Second routes (zaslimlna/second_route.py): each reported figure again by another method, at one
# model section and temperature (benches/second_route.yaml), pre and post (the RC view
# of that section's extraction style); the report fails when a pair disagrees
SECOND     := $(B)/second-$(FORM)
SECOND_SRC := benches/second_route.yaml benches/lna_benches.yaml $(wildcard benches/bench_second_*.j2) spec/lna.yaml \
              zaslimlna/second_route.py zaslimlna/bench.py
SECOND_MD  := $(if $(filter full,$(FORM)),reports/$(CELL)/second_route.md,$(B)/second_route-$(FORM).md)
second_route: $(SECOND_MD)
$(SECOND)/pre.json: $(SCHEM) $(SECOND_SRC)
	$(PY) -m zaslimlna.second_route run --cell $(CELL) --netlist $(SCHEM) --view pre --out $@
$(SECOND)/post.json: $(EXT)/$$(RC_$$(SECOND_CORNER))/$(CELL).rcx.spice $(SECOND_SRC)
	$(PY) -m zaslimlna.second_route run --cell $(CELL) --netlist $< --view post --out $@
$(SECOND)/compare.json: $(SECOND)/pre.json $(SECOND)/post.json $(BENCH)/pre/$$(SECOND_CORNER).json \
              $(BENCH)/post/$$(SECOND_CORNER).json $(B)/layout.json $(GDS) $(SECOND_SRC)
	$(PY) -m zaslimlna.second_route compare --cell $(CELL) --form $(FORM) --out $@
$(SECOND_MD): $(SECOND)/compare.json zaslimlna/second_route.py
	$(REPORT_DATA) $@ -- zaslimlna.second_route report --data $< --out $@

# the two-tone bench tightened 10x in reltol at the pair where its IM3 products split most
# (lna_benches.yaml two_tone.convergence; tests/test_two_tone_convergence.py holds it)
TIGHT_VIEW := $(EXT)/$(RC_ss)/$(CELL).rcx.spice
$(B)/two_tone_tight.json: $(TIGHT_VIEW) benches/lna_benches.yaml benches/bench_two_tone.spice.j2 zaslimlna/two_tone_study.py zaslimlna/bench.py
	$(PY) -m zaslimlna.two_tone_study --tight $(CELL) $(TIGHT_VIEW) $@

# the two-tone bench's convergence study (on demand: several minutes a variant), on the RC view of
# the pair benches/two_tone_study.yaml names
two_tone_study: reports/lna_fb/two_tone_study.md
build/lna_fb/two_tone_study.json: benches/two_tone_study.yaml benches/lna_benches.yaml benches/bench_two_tone.spice.j2 \
                                  zaslimlna/two_tone_study.py zaslimlna/bench.py build/lna_fb/ext/hrhc/lna_fb.rcx.spice
	$(PY) -m zaslimlna.two_tone_study run $@
reports/lna_fb/two_tone_study.md: build/lna_fb/two_tone_study.json zaslimlna/two_tone_study.py
	$(REPORT_DATA) $@ -- zaslimlna.two_tone_study report $< $@

# the table and the open-rows list; open rows fail only from the first release on
# the delivered LNA's open rows; a rival's findings with the causes of its sizing record
# the delivered LNA's check ends with the one list (rows, deliverables, listed misses)
check: pre $(if $(LAID_OUT_$(CELL)),post $(B)/layout.json mc) $(if $(wildcard params/sizing/$(CELL).yaml),$(B)/sizing.json)
	$(PY) -m zaslimlna.check --cell $(CELL) --form $(FORM)
	$(if $(filter $(CELL),$(DELIVERED)),$(PY) -m zaslimlna.unmet --form $(FORM))

# Single-device benches, one ngspice start per device and model section of the form
# (spec/lna.yaml forms.<form>.devices). The full form writes the committed data (params/devices/,
# reports/devices/gamma.md); the short form (CI: typical) writes under build/ for the tests to
# hold against it. A gamma outside its window fails the merge; the data stays for a look.
DEVDIR      := build/devices/$(FORM)
DEV_CORNERS := $(DEV_CORNERS_$(FORM))
DEV_PAIRS   := $(foreach d,$(DEVICES),$(foreach c,$(DEV_CORNERS),$(d).$(c)))
DEV_SRC     := benches/devices.yaml spec/lna.yaml zaslimlna/device_bench.py
GAMMA_YAML  := $(if $(filter full,$(FORM)),params/devices/gamma.yaml,$(DEVDIR)/gamma.yaml)
GAMMA_MD    := $(if $(filter full,$(FORM)),reports/devices/gamma.md,$(DEVDIR)/gamma.md)
TABLE_DIR   := $(if $(filter full,$(FORM)),params/devices,$(DEVDIR)/tables)
.PRECIOUS: $(GAMMA_YAML) $(GAMMA_MD)

gamma: $(GAMMA_YAML)
$(DEVDIR)/gamma/%.json: benches/device_gamma.spice.j2 zaslimlna/gamma.py zaslimlna/noise.py $(DEV_SRC) | kit
	$(PY) -m zaslimlna.gamma run --device $(basename $*) --corner $(subst .,,$(suffix $*)) --form $(FORM) --out $@
$(GAMMA_YAML) $(GAMMA_MD) &: $(foreach p,$(DEV_PAIRS),$(DEVDIR)/gamma/$(p).json)
	$(REPORT_DATA) $(GAMMA_MD) $(GAMMA_YAML) -- zaslimlna.gamma merge --form $(FORM) --yaml $(GAMMA_YAML) --md $(GAMMA_MD) $^

# the JSON beside each device-corner run lists the tables it wrote; res.<corner>: the poly resistors
devices: $(foreach p,$(DEV_PAIRS),$(DEVDIR)/tables/$(p).json) $(foreach c,$(DEV_CORNERS),$(DEVDIR)/tables/res.$(c).json)
$(DEVDIR)/tables/res.%.json: benches/res_table.spice.j2 zaslimlna/res_table.py $(DEV_SRC) | kit
	$(PY) -m zaslimlna.res_table --corner $* --form $(FORM) --outdir $(TABLE_DIR) --stamp $@
$(DEVDIR)/tables/%.json: benches/device_table.spice.j2 zaslimlna/device_table.py $(DEV_SRC) | kit
	$(PY) -m zaslimlna.device_table --device $(basename $*) --corner $(subst .,,$(suffix $*)) --form $(FORM) --outdir $(TABLE_DIR) --stamp $@

test: install
	$(MAKE) kit
	$(MAKE) -j$(NPROC) signoff second_route check gamma devices FORM=short
	$(MAKE) rivals FORM=short
	$(PY) -m pytest -q tests --junitxml=build/pytest.xml

clean:
	rm -rf build runs
