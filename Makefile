PYTHON ?= python3
CONFIG := signoff/elerin.toml
CROSSINGS := signoff/crossings/elerin_crossings.toml
TYPICAL := filter_gain filter_thd integrator_step
SHORTEST := clkgen startup switch_ron ringamp integrator_step window hold
JOBS ?= 3

.PHONY: typical test pytest signoff pending crossings layout plots sequencer model-records clean

# whole filter at the typical corner, its benches side by side
typical:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 -j $(JOBS)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, then the ngspice CPU time summed over its runs
signoff: pending layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done
	$(PYTHON) -m elerin.budget build/signoff signoff/pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	signoff sim $(CROSSINGS) $(SHORTEST) --corner ff_lowv_hot,ss_bcs_cold,ff_wcs_hot --samples 0 -j $(JOBS) --out build/crossings

# drawn first integrator, written to build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/elerin_int1.tcl </dev/null

# self-test sequencer: Icarus benches, then the stock OpenROAD flow
sequencer:
	signoff sim $(CONFIG) sequencer_bench sequencer_flow --samples 0 -j 1 --out build/sequencer

# long model records at every corner, outside CI, written to doc/model_records.rst
model-records:
	$(PYTHON) benches/model_records.py --run "make model-records at commit $$(git rev-parse --short HEAD)"

# datasheet curves from the last sign-off run, with matplotlib installed
RUN ?= the sign-off run in build/signoff
plots:
	$(PYTHON) doc/plots.py build/signoff/elerin/spec "$(RUN)"
	$(PYTHON) layout/plot_layout.py

clean:
	rm -rf build
