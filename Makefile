# saddle-sense: benches, tests and sign-off

CONFIG := signoff/saddle_sense.toml
BENCHES := ac loop local cmloop op noise thd recovery startup

.PHONY: all test ci signoff pending $(BENCHES)

all: test

# one bench at the typical corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

# measurement tests
test:
	python3 -m pytest -v tests

# whole sign-off of every configuration, then the open items
signoff:
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# The pending list is printed whatever the verdict.
ci: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status
