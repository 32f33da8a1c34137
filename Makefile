# saddle-sense: benches, tests and sign-off

CONFIG := signoff/saddle_sense.toml
BENCHES := ac loop local cmloop op noise thd recovery startup sampling mode model
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)

# The post scripts run as python3, so the project's environment comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views wire-loads test ci signoff pending plots budget offset500 offset-terms crossings crossing-runs narrow-review loop-sensitivity cm-mismatch layout layout-picture tools $(BENCHES)

# klayout.db and the kit's Magic device generator draw the blocks and the top
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python)
OTA_GDS := build/layout/saddle_ota.gds
RAUCH_GDS := build/layout/saddle_rauch.gds
CMFB_GDS := build/layout/saddle_cmfb.gds
BIAS_GDS := build/layout/saddle_bias.gds
GDS := $(OTA_GDS) $(RAUCH_GDS) $(CMFB_GDS) $(BIAS_GDS)
TOP_GDS := build/layout/saddle_sense.gds
TOP_LEF := build/layout/saddle_sense.lef
TOP_NETLIST := build/extracted/saddle_sense.spice

# every view of the top: its GDS, LEF and extracted netlist
all: views

views: $(TOP_GDS) $(TOP_LEF) $(TOP_NETLIST)

# Stop early, with the package to install, where the machine lacks a tool.
tools:
	@for tool in ngspice signoff magic netgen klayout; do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH (ngspice 45, Magic, Netgen, KLayout and the signoff command are needed)" >&2; exit 1; }; \
	done
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "make: $(KLAYOUT_PYTHON) has no klayout module (set PYTHON_EXE to a Python with it)" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "make: the SKY130 kit is not under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@$(BASE_PYTHON) -c "import venv, ensurepip" 2>/dev/null || { echo "make: $(BASE_PYTHON) has no venv module (Debian package python3-venv)" >&2; exit 1; }

# Python environment
$(PYTHON): requirements.txt | tools
	@echo "make: building $(VENV)"
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# one bench at the typical corner, on the drawn blocks
$(BENCHES): $(PYTHON) tools $(GDS)
	signoff sim $(CONFIG) $@ --corner tt

# measurement tests
test: $(PYTHON)
	$(PYTHON) -m pytest -v tests

# whole sign-off of every configuration
# The configurations run side by side, each in its own folder under
# build/signoff, and each log is printed whole when its run ends.
SIGNOFF_CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

signoff: $(PYTHON) tools
	@$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_CONFIGS)) $(SIGNOFF_CONFIGS:%=signoff-run-%)

signoff-run-%:
	@mkdir -p build/logs
	@echo "make: signoff run signoff/$*.toml started"
	@status=0; signoff run signoff/$*.toml > build/logs/signoff-$*.log 2>&1 || status=$$?; \
	echo "make: signoff run signoff/$*.toml"; cat build/logs/signoff-$*.log; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# drawn blocks, from their scripts
# layout always draws again, as the planted faults need, and the benches
# draw only where a GDS is missing or older than its script, its primitives
# or, for every block but the OTA, its schematic.
layout: tools
	$(KLAYOUT_PYTHON) layout/saddle_ota.py
	$(KLAYOUT_PYTHON) layout/saddle_rauch.py
	$(KLAYOUT_PYTHON) layout/saddle_cmfb.py
	$(KLAYOUT_PYTHON) layout/saddle_bias.py
	$(KLAYOUT_PYTHON) layout/saddle_sense.py
	$(KLAYOUT_PYTHON) layout/lef.py $(TOP_GDS) $(TOP_LEF)

$(OTA_GDS): layout/saddle_ota.py layout/primitives.py | tools
	$(KLAYOUT_PYTHON) layout/saddle_ota.py

$(RAUCH_GDS): layout/saddle_rauch.py layout/primitives.py spice/saddle_rauch.spice | tools
	$(KLAYOUT_PYTHON) layout/saddle_rauch.py

$(CMFB_GDS): layout/saddle_cmfb.py layout/primitives.py spice/saddle_cmfb.spice | tools
	$(KLAYOUT_PYTHON) layout/saddle_cmfb.py

$(BIAS_GDS): layout/saddle_bias.py layout/primitives.py spice/saddle_bias.spice | tools
	$(KLAYOUT_PYTHON) layout/saddle_bias.py

$(TOP_GDS): layout/saddle_sense.py layout/primitives.py $(GDS) | tools
	$(KLAYOUT_PYTHON) layout/saddle_sense.py

$(TOP_LEF): layout/lef.py layout/netlists.py $(TOP_GDS) $(wildcard spice/*.spice) | tools
	$(KLAYOUT_PYTHON) layout/lef.py $(TOP_GDS) $(TOP_LEF)

$(TOP_NETLIST): $(TOP_GDS) $(PYTHON) | tools
	signoff extract signoff/saddle_top.toml

# wire loads of the routes between the blocks, for the benches that place
# the blocks themselves, from the extractions of the top and of each block
wire-loads: $(PYTHON) layout
	signoff extract signoff/saddle_top.toml
	signoff extract signoff/saddle_sense.toml
	$(PYTHON) layout/wire_loads.py

# pictures of the drawn blocks for the documents
layout-picture: layout
	klayout -zz -r doc/layout_picture.py -rd gds=build/layout/saddle_ota.gds -rd png=doc/layout.png
	klayout -zz -r doc/layout_picture.py -rd gds=build/layout/saddle_rauch.gds -rd png=doc/layout_rauch.png -rd width=600
	klayout -zz -r doc/layout_picture.py -rd gds=$(TOP_GDS) -rd png=doc/layout_top.png -rd width=900

# The pending list is printed whatever the verdict.
ci: test $(TOP_GDS) $(TOP_LEF)
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# offset over 500 mismatch samples, recorded in doc/design_notes.rst
offset500: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) op --corner tt --samples 500

# offset terms by device at tt, on the schematic because the extracted OTA
# has no device names to probe
offset-terms: $(PYTHON)
	signoff sim bench/offset_terms.toml offset_terms --corner tt --schematic

# plots for the documents, from the benches' own runs at tt
plots: $(PYTHON) layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) model --corner tt
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) op --corner tt --samples 50 -j 3
	signoff sim $(CONFIG) recovery --corner tt
	$(PYTHON) doc/plots.py

# ADC error budget from the model and the switched-load bench at each corner,
# written into doc/datasheet.md and doc/adc_budget.png
budget: $(PYTHON) layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3
	signoff sim $(CONFIG) sampling --corner tt,ss_cold,ff_hot -j 3
	$(PYTHON) doc/adc_budget.py

# narrow mode's loop, THD, corner and mode change where its switches are
# weakest and its load heaviest, both common-mode limits together first,
# outside CI, recorded in doc/design_review.rst
# The ac bench's wide window and its typical transimpedance are judged on
# the narrow run at the combined case too, where they do not apply, so the
# rows of the narrow mode are read from its log.
# The loop and thd rows have the same limit in both modes, so each one is
# judged on the narrow runs that follow.
narrow-review: $(PYTHON) $(GDS)
	@mkdir -p build/narrow-review
	@signoff sim crossings/saddle_sense.toml thd ac mode --corner ss_cold_icm_plus5u_vocm_0v95 --at bw=1 -j 3 \
		--out build/narrow-review/combined > build/narrow-review/combined.log 2>&1; cat build/narrow-review/combined.log
	@for row in narrow_thd narrow_f3db narrow_peaking narrow_transimpedance mode_settle mode_ring; do \
		grep -q "^row $$row, met" build/narrow-review/combined.log || \
		{ echo "narrow-review: row $$row is not met at the combined case" >&2; exit 1; }; \
	done
	signoff sim crossings/saddle_sense.toml loop --corner ff_hot_1v62,ss_cold_vocm_0v95,ss_cold_icm_plus5u --at bw=1 -j 3 --out build/narrow-review/loop
	signoff sim crossings/saddle_sense.toml thd --corner ss_cold_vocm_0v95,ss_cold_icm_plus5u --at bw=1 -j 2 --out build/narrow-review/thd

# narrow loop's phase margin lost to 100 fF at each output and at each
# summing node at ff_hot, for the drawn-capacitance budget in
# doc/design_notes.rst
loop-sensitivity: $(PYTHON) $(GDS)
	signoff sim crossings/loop_sensitivity.toml loop --corner ff_hot,ff_hot_out_plus100f,ff_hot_gate_plus100f --at bw=1 -j 3 --out build/loop-sensitivity

# common-mode loop over CI's 20 mismatch samples at the two crossings where
# it had the least margin, both modes, recorded in doc/design_notes.rst
cm-mismatch: $(PYTHON) $(GDS)
	signoff sim crossings/cm_mismatch.toml cmloop --corner ss_cold_rc_low,fs_hot -j 4 --out build/cm-mismatch

# crossings outside CI, three runs at a time, each running the wide and the
# narrow mode together on two workers, then doc/crossings.rst
crossings: $(PYTHON) layout
	rm -rf build/crossings
	@runs="$$($(PYTHON) doc/crossings.py --runs)" && \
	$(MAKE) --no-print-directory -j 3 crossing-runs CROSSING_RUNS="$$runs"
	$(PYTHON) doc/crossings.py

crossing-runs: $(patsubst %,build/crossings/%.status,$(CROSSING_RUNS))

# The mismatch sets of the common-mode rows are left to make cm-mismatch.
# A missed row makes signoff exit 1 as well, so the exit code is kept for
# doc/crossings.py, which tells a miss from a failed run.
build/crossings/%.status:
	@mkdir -p $(@D)
	@echo "crossings: running $(*F) at $(*D)"
	@signoff sim crossings/saddle_sense.toml $(*F) --corner $(*D) --samples 0 -j 2 \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; \
	echo $$? > $@; echo "crossings: $(*F) at $(*D) exited with $$(cat $@)"
