# jerram: 16 x 16 SRAM hard macro on IHP SG13G2 (sg13_lv).
#   make demo    macro_rw at the typical corner: each address's written and read word
#   make check   the product code's tests, then every sign-off configuration in signoff/
#   make cells   regenerate cells/jerram_array.sp from jerram/array_netlist.py
#   make benches regenerate the macro benches from jerram/benchgen.py
#   make sweep-phase  disturbance phase sweep of macro_rw at ss and sf (long; recorded in docs/)
# Needs: ngspice, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy and pytest,
# and `signoff`, the project's sign-off command (only its SIGNOFF PASS line is a sign-off).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo check test signoff cells benches sweep-phase clean

demo:
	$(PYTHON) -m jerram.demo

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $$(nproc) $$c; done

check: test signoff

cells:
	$(PYTHON) -m jerram.array_netlist

benches:
	$(PYTHON) -m jerram.benchgen

sweep-phase:
	$(PYTHON) -m jerram.sweep_phase

clean:
	rm -rf build
