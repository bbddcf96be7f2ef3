# jerram: 16 x 16 SRAM hard macro on IHP SG13G2 (sg13_lv).
#   make demo    macro_rw at the typical corner: each address's written and read word
#                (one run on one core, about 30 CPU-minutes, its progress every minute)
#   make check   the product code's tests, then every sign-off configuration in signoff/
#                side by side (logs in build/signoff-logs/, printed when all have ended)
#   make layout  draw jerram_array, jerram_rowdec, jerram_column and jerram_bank, which places
#                them (build/layout/), and check the kit's LU.b and wide-metal spacing rules
#                on each with jerram/layout_rules.py
#   make cells   regenerate cells/jerram_array.sp from jerram/array_netlist.py
#   make benches regenerate the bench stimulus in tests/cases/ from jerram/benchgen.py
#                and jerram/array_stimulus.py
#   make nodesets  regenerate the .nodeset guesses in tests/cases/ from one typical-corner run
#                of each bench that includes one (jerram/nodeset.py); CI does not run it, as it
#                needs the ngspice runs
#   make plots   doc/jerram_array.png, doc/jerram_rowdec.png, doc/jerram_column.png and
#                doc/jerram_bank.png from the drawn blocks; doc/figures.md and the datasheet's plots from the last whole
#                signoff run (BUILD=build/signoff/jerram)
#   make bist-flow  the self-test controller through the stock OpenROAD flow (build/flow/),
#                its routed netlist as SPICE for the standby bench
#   make test-mode  jerram_macro (the routed controller with jerram_core) in ngspice at ss and ff, a stuck
#                cell planted (about 35 CPU-minutes a corner; recorded in notes/test-mode.md)
#   make sweep-phase  disturbance phase sweep of macro_rw at ss and sf (long; recorded in notes/)
# Needs: ngspice, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy, pytest, klayout
# and matplotlib, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`,
# the project's sign-off command (only its SIGNOFF PASS line is a sign-off).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo check test signoff layout bist-flow test-mode cells benches nodesets plots sweep-phase clean

GDS := build/layout/jerram_array.gds
ROWDEC_GDS := build/layout/jerram_rowdec.gds
COLUMN_GDS := build/layout/jerram_column.gds
BANK_GDS := build/layout/jerram_bank.gds

demo: layout
	$(PYTHON) -m jerram.demo

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed whole when all have
# ended. signoff hands its runs out in the order of the rows, and the locked rows' ten
# macro_rw runs (about 35 CPU-minutes each) come first: the model configuration gets at
# least ten runs at once, so that on 8 cores two of them no longer wait for the first eight
# and end last. The drawn blocks' configurations run while the self-test flow builds the
# routed controller that the macro's standby bench needs.
MODEL_CONFIG := signoff/jerram.toml
DRAWN_CONFIGS := $(filter-out $(MODEL_CONFIG),$(CONFIGS))
MODEL_JOBS = $$(( $$(nproc) > 10 ? $$(nproc) : 10 ))
LOGS := build/signoff-logs

signoff: layout
	@mkdir -p $(LOGS); rm -f $(LOGS)/*.log; \
	( $(MAKE) -s bist-flow > $(LOGS)/bist-flow.log 2>&1 && \
	  signoff run -j $(MODEL_JOBS) $(MODEL_CONFIG) > $(LOGS)/jerram.log 2>&1 ) & model=$$!; \
	( status=0; for c in $(DRAWN_CONFIGS); do \
	    signoff run -j 2 $$c > $(LOGS)/$$(basename $$c .toml).log 2>&1 || status=1; done; \
	  exit $$status ) & drawn=$$!; \
	status=0; wait $$model || status=1; wait $$drawn || status=1; \
	for log in bist-flow jerram $(patsubst signoff/%.toml,%,$(DRAWN_CONFIGS)); do \
	    echo "== $(LOGS)/$$log.log"; cat $(LOGS)/$$log.log 2>/dev/null || echo "(not written)"; done; \
	exit $$status

check: test signoff

layout:
	$(PYTHON) layout/jerram_array.py $(GDS)
	$(PYTHON) -m jerram.layout_rules $(GDS) --top jerram_array
	$(PYTHON) layout/jerram_rowdec.py $(ROWDEC_GDS)
	$(PYTHON) -m jerram.layout_rules $(ROWDEC_GDS) --top jerram_rowdec
	$(PYTHON) layout/jerram_column.py $(COLUMN_GDS)
	$(PYTHON) -m jerram.layout_rules $(COLUMN_GDS) --top jerram_column
	$(PYTHON) layout/jerram_bank.py $(BANK_GDS)
	$(PYTHON) -m jerram.layout_rules $(BANK_GDS) --top jerram_bank

cells:
	$(PYTHON) -m jerram.array_netlist

benches:
	$(PYTHON) -m jerram.benchgen
	$(PYTHON) -m jerram.array_stimulus

nodesets: layout
	$(PYTHON) -m jerram.nodeset write_pulse --out tests/cases/row_slice_nodeset.inc
	$(PYTHON) -m jerram.nodeset read_margin --out tests/cases/read_slice_nodeset.inc
	$(PYTHON) -m jerram.nodeset model_agreement --deck model_core_read
	$(PYTHON) -m jerram.nodeset address_race

BUILD ?= build/signoff/jerram

bist-flow:
	flow/bist_flow.sh build/flow

plots: layout
	$(PYTHON) layout/plot.py $(GDS) doc/jerram_array.png
	$(PYTHON) layout/plot.py $(ROWDEC_GDS) doc/jerram_rowdec.png
	$(PYTHON) layout/plot.py $(COLUMN_GDS) doc/jerram_column.png
	$(PYTHON) layout/plot.py $(BANK_GDS) doc/jerram_bank.png
	$(PYTHON) -m jerram.datasheet $(BUILD)

test-mode: layout bist-flow
	signoff sim signoff/jerram.toml test_mode --corner ss --samples 0 -j 1
	signoff sim signoff/jerram.toml test_mode --corner ff --samples 0 -j 1

sweep-phase:
	$(PYTHON) -m jerram.sweep_phase $(if $(SPAN),--span $(SPAN))

clean:
	rm -rf build
