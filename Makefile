RTL := rtl/fossa_search.sv rtl/fossa_ctrl.sv
PYTHON ?= python3

# BUILD

VENV := build/venv

.PHONY: setup build netlists test function-typ
setup: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt

build: netlists cosim

netlists:
	$(PYTHON) cells/gen_netlists.py build/netlists

test: setup build
	$(VENV)/bin/python -m pytest -q tests

function-typ: build
	signoff sim signoff/fossa.toml function --corner tt_1p20V_25C

# LOGIC

LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,build/logic)

.PHONY: logic-bench
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -s tb_ctrl -o $(LOGIC_DIR)/tb_ctrl.vvp $(RTL) \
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
