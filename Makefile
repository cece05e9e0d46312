RTL := rtl/fossa_search.sv rtl/fossa_ctrl.sv
PYTHON ?= python3

# BUILD

VENV := build/venv

LAYOUT_DIR := build/layout

.PHONY: setup build netlists layout test function-typ budget
setup: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: netlists cosim layout

netlists:
	$(PYTHON) cells/gen_netlists.py build/netlists

layout: setup
	$(VENV)/bin/python layout/array.py $(LAYOUT_DIR)

test: setup build
	$(VENV)/bin/python -m pytest -q tests

function-typ: build
	signoff sim signoff/fossa.toml function --corner tt_1p20V_25C

# Split of leakage and write energy by block, outside CI, about 20 minutes of one core.
# Each run fails when its shares miss the whole-macro figure by more than 0.1 %.
budget: build
	signoff sim signoff/fossa.toml budget --corner ff_1p32V_85C --samples 0 --out build/signoff/budget_ff
	signoff sim signoff/fossa.toml budget --corner tt_1p20V_25C --samples 0 --out build/signoff/budget_tt

# LOGIC

LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,build/logic)

.PHONY: logic-bench
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -I model -s tb_ctrl -o $(LOGIC_DIR)/tb_ctrl.vvp $(RTL) \
		tb/fossa_macro_model.sv tb/fossa_pattern.sv tb/tb_ctrl.sv >$(LOGIC_DIR)/compile.log 2>&1 \
		|| { cat $(LOGIC_DIR)/compile.log >&2; exit 1; }
	@iverilog -g2012 -s tb_reset -o $(LOGIC_DIR)/tb_reset.vvp $(RTL) tb/tb_reset.sv >>$(LOGIC_DIR)/compile.log 2>&1 \
		|| { cat $(LOGIC_DIR)/compile.log >&2; exit 1; }
	@vvp -n $(LOGIC_DIR)/tb_ctrl.vvp >$(LOGIC_DIR)/tb_ctrl.log 2>&1 || { cat $(LOGIC_DIR)/tb_ctrl.log >&2; exit 1; }
	@vvp -n $(LOGIC_DIR)/tb_reset.vvp >$(LOGIC_DIR)/tb_reset.log 2>&1 || { cat $(LOGIC_DIR)/tb_reset.log >&2; exit 1; }
	@grep -m1 -x 'failures = [0-9]*' $(LOGIC_DIR)/tb_ctrl.log \
		|| { echo "no failures line in $(LOGIC_DIR)/tb_ctrl.log" >&2; exit 1; }
	@grep -m1 -x 'reset_unknowns = [0-9]*' $(LOGIC_DIR)/tb_reset.log \
		|| { echo "no reset_unknowns line in $(LOGIC_DIR)/tb_reset.log" >&2; exit 1; }

.PHONY: logic-check
logic-check: logic-bench
	@failures=$$(sed -n 's/^failures = //p' $(LOGIC_DIR)/tb_ctrl.log); \
	if [ "$$failures" != 0 ]; then echo "logic testbench failures: $$failures"; exit 1; fi

# COSIM

COSIM_DIR := build/cosim

.PHONY: cosim
cosim: $(COSIM_DIR)/fossa_cosim.vvp

$(COSIM_DIR)/fossa_cosim.vvp: $(RTL) tb/fossa_pattern.sv tb/fossa_cosim.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -s fossa_cosim -o $@ $^

# FLOW

FLOW_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,build/flow)

.PHONY: flow-bench
flow-bench:
	@sh flow/run_flow.sh $(FLOW_DIR)

# LAYOUT RULES

RULES_DIR := build/layout_rules

.PHONY: layout-check
layout-check: setup
	@mkdir -p $(RULES_DIR)
	@for cell in array16x16 array_cut array_row; do \
	  $(VENV)/bin/python layout/rules.py $(LAYOUT_DIR)/$$cell.gds $$cell --check >$(RULES_DIR)/$$cell.txt \
	    || { cat $(RULES_DIR)/$$cell.txt; exit 1; }; \
	  echo "cell = $$cell"; cat $(RULES_DIR)/$$cell.txt; \
	done

# LAYOUT PLOT
# doc/bitcell8t_layout.png and doc/array16x16_layout.png are written here and committed

.PHONY: layout-plot
layout-plot: layout
	for cell in bitcell8t array16x16; do \
	  klayout -zz -rd gds=$(LAYOUT_DIR)/array16x16.gds -rd cell=$$cell \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd out=doc/$${cell}_layout.png -r doc/plot_layout.py || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside
# CI, with the figures recorded in doc/crossings.rst. signoff sets no MIM corner of its
# own, so the opposite MIM corner reruns the booster and pulse generator decks of the ss
# and ff runs in plain ngspice with the capacitor library switched.

CROSS_DIR := build/crossings
CROSS_SIM := signoff sim signoff/fossa.toml booster read timing_block pulse_gen --samples 0 -j 4
HALF_SIM := signoff sim signoff/fossa.toml halfselect --samples 2 -j 2

.PHONY: crossings
crossings: build
	$(CROSS_SIM) --corner ss_1p08V_m40C --at temp=85 --out $(CROSS_DIR)/ss_hot
	$(HALF_SIM) --corner ss_1p08V_m40C --at temp=85 --out $(CROSS_DIR)/ss_hot_half
	$(CROSS_SIM) --corner ff_1p32V_85C --at temp=-40 --out $(CROSS_DIR)/ff_cold
	$(HALF_SIM) --corner ff_1p32V_85C --at temp=-40 --out $(CROSS_DIR)/ff_cold_half
	$(CROSS_SIM) --corner ff_1p32V_85C --at vdd=1.08 --out $(CROSS_DIR)/ff_low
	$(HALF_SIM) --corner ff_1p32V_85C --at vdd=1.08 --out $(CROSS_DIR)/ff_low_half
	$(CROSS_SIM) --corner fs_1p08V_85C --at vdd=1.32 --out $(CROSS_DIR)/fs_high
	$(HALF_SIM) --corner fs_1p08V_85C --at vdd=1.32 --out $(CROSS_DIR)/fs_high_half
	signoff sim signoff/fossa.toml booster pulse_gen -j 2 --corner ss_1p08V_m40C,ff_1p32V_85C --out $(CROSS_DIR)/mim
	for run in $(CROSS_DIR)/mim/spec/*/ss_1p08V_m40C $(CROSS_DIR)/mim/spec/*/ff_1p32V_85C; do \
	  opposite=$$run-opposite_mim; rm -rf $$opposite; cp -r $$run $$opposite; cp $(CROSS_DIR)/mim/spice/.spiceinit $$opposite/; \
	  sed -i -e 's/cornerCAP.lib cap_bcs/cornerCAP.lib cap_WCS_SWAP/' -e 's/cornerCAP.lib cap_wcs/cornerCAP.lib cap_bcs/' \
	    -e 's/cap_WCS_SWAP/cap_wcs/' $$opposite/run.sp; \
	  grep -m1 cornerCAP $$opposite/run.sp; \
	  (cd $$opposite && ngspice -b run.sp >run.log 2>&1) || { echo "$$opposite failed"; exit 1; }; \
	  grep -E '^[a-z_0-9]+ = ' $$opposite/run.log; \
	done

# The d_cosim output delay is stepped on the writability search, from the header and
# netlist of one writability run at each corner
.PHONY: crossings-logic
crossings-logic: build
	for corner in ss_1p08V_m40C:1.08 ff_1p32V_85C:1.32; do \
	  name=$${corner%%:*}; vdd=$${corner##*:}; base=$(CROSS_DIR)/logic_$$name; \
	  signoff sim signoff/fossa.toml writability --corner $$name --out $$base; \
	  header=$$(find $$base -name header.spice | head -1); [ -n "$$header" ] || exit 1; \
	  folder=$$(dirname $$header); \
	  for delay in 20e-12 1e-9; do \
	    run=$(CURDIR)/$(CROSS_DIR)/logic_$${name}_$$delay; rm -rf $$run; mkdir -p $$run; \
	    cp $$folder/header.spice $$folder/cells.spice $$base/spice/.spiceinit $$run/; \
	    SIGNOFF_DIR=$$run SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice SIGNOFF_VDD=$$vdd \
	      python3 benches/writability.py --search-only --logic-delay $$delay >$$run/search_only.log 2>&1; \
	    echo "$$name delay $$delay: $$(tr '\n' ' ' <$$run/search_only.log)"; \
	  done; \
	done

# WINDOW
# The window model's curves at the five corners against the cell block's own T_crit,
# outside CI. Writes doc/window_curves.csv, doc/window_tcrit.png and
# model/fossa_model_codes.svh, which the logic bench includes.

WINDOW_DIR := build/window
WINDOW_CORNERS := tt_1p20V_25C ss_1p08V_m40C ff_1p32V_85C sf_1p08V_m40C fs_1p08V_85C

.PHONY: window
window: build
	@mkdir -p $(WINDOW_DIR)
	@pids=""; for corner in $(WINDOW_CORNERS); do \
	  rm -rf $(WINDOW_DIR)/$$corner; \
	  signoff sim signoff/fossa.toml window_curves --corner $$corner --out $(WINDOW_DIR)/$$corner \
	    >$(WINDOW_DIR)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(WINDOW_CORNERS); do tail -n 3 $(WINDOW_DIR)/$$corner.log; done; exit $$status
	$(VENV)/bin/python model/window_report.py $(WINDOW_DIR)

# PLOTS
# doc/wwl_code0_31.png, doc/read_waveform.png and doc/leakage_by_block.png are written here
# and committed. The budget run takes about 7 minutes of one core, each of the others about one.

PLOTS_DIR := build/plots
PLOTS_SIM := signoff sim signoff/fossa.toml

.PHONY: plots
plots: build
	$(PLOTS_SIM) booster --corner ff_1p32V_85C --out $(PLOTS_DIR)/booster_ff_1p32V_85C
	$(PLOTS_SIM) booster --corner sf_1p08V_m40C --out $(PLOTS_DIR)/booster_sf_1p08V_m40C
	$(PLOTS_SIM) read --corner ss_1p08V_m40C --out $(PLOTS_DIR)/read_ss_1p08V_m40C
	$(PLOTS_SIM) budget --corner ff_1p32V_85C --samples 0 --out $(PLOTS_DIR)/budget_ff_1p32V_85C
	$(VENV)/bin/python doc/plots.py \
		--booster $(PLOTS_DIR)/booster_ff_1p32V_85C $(PLOTS_DIR)/booster_sf_1p08V_m40C \
		--read $(PLOTS_DIR)/read_ss_1p08V_m40C --budget $(PLOTS_DIR)/budget_ff_1p32V_85C
