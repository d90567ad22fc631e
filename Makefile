PYTHON ?= python3
CONFIG := signoff/elerin.toml
TYPICAL := filter_gain filter_thd integrator_step

.PHONY: typical test pytest signoff pending plots clean

# whole filter at the typical corner
typical:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
