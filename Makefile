# jerram: 16 x 16 SRAM hard macro on IHP SG13G2 (sg13_lv).
#   make demo    macro_rw at the typical corner: each address's written and read word
#   make check   the product code's tests, then every sign-off configuration in signoff/
#   make layout  draw jerram_array (build/layout/jerram_array.gds) and check the kit's LU.b
#                and wide-metal spacing rules on it with jerram/layout_rules.py
#   make cells   regenerate cells/jerram_array.sp from jerram/array_netlist.py
#   make benches regenerate the bench stimulus in tests/cases/ from jerram/benchgen.py
#                and jerram/array_stimulus.py
#   make plots   doc/jerram_array.png from the drawn array
#   make sweep-phase  disturbance phase sweep of macro_rw at ss and sf (long; recorded in notes/)
# Needs: ngspice, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy, pytest and
# klayout, and `signoff`, the project's sign-off command (only its SIGNOFF PASS line is a sign-off).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo check test signoff layout cells benches plots sweep-phase clean

GDS := build/layout/jerram_array.gds

demo: layout
	$(PYTHON) -m jerram.demo

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $$(nproc) $$c; done

check: test signoff

layout:
	$(PYTHON) layout/jerram_array.py $(GDS)
	$(PYTHON) -m jerram.layout_rules $(GDS) --top jerram_array

cells:
	$(PYTHON) -m jerram.array_netlist

benches:
	$(PYTHON) -m jerram.benchgen
	$(PYTHON) -m jerram.array_stimulus

plots: layout
	$(PYTHON) layout/plot.py $(GDS) doc/jerram_array.png

sweep-phase:
	$(PYTHON) -m jerram.sweep_phase $(if $(SPAN),--span $(SPAN))

clean:
	rm -rf build
