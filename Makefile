# saddle-sense: benches, tests and sign-off

CONFIG := signoff/saddle_sense.toml
BENCHES := ac loop local cmloop op noise thd recovery startup sampling
VENV := .venv
PYTHON := $(VENV)/bin/python

# The post scripts run as python3, so the project's environment comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test ci signoff pending plots offset500 layout layout-picture $(BENCHES)

# klayout.db and the kit's Magic device generator draw the OTA
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python)

all: test

# Python environment
$(PYTHON): requirements.txt
	@echo "make: building $(VENV)"
	$(shell command -v python3.11 || command -v python3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# one bench at the typical corner
$(BENCHES): $(PYTHON)
	signoff sim $(CONFIG) $@ --corner tt

# measurement tests
test: $(PYTHON)
	$(PYTHON) -m pytest -v tests

# whole sign-off of every configuration
signoff: $(PYTHON)
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# drawn OTA, from its script
layout:
	$(KLAYOUT_PYTHON) layout/saddle_ota.py

# picture of the drawn OTA for the documents
layout-picture: layout
	klayout -zz -r doc/layout_picture.py -rd gds=build/layout/saddle_ota.gds -rd png=doc/layout.png

# The pending list is printed whatever the verdict.
ci: test layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# offset over 500 mismatch samples, recorded in doc/design_notes.rst
offset500: $(PYTHON)
	signoff sim $(CONFIG) op --corner tt --samples 500

# plots for the documents, from the benches' own runs at tt
plots: $(PYTHON)
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) recovery --corner tt
	$(PYTHON) doc/plots.py
