IVERILOG ?= iverilog
IVERILOG_FLAGS := -g2012 -Wall
PYTHON ?= python3

BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# drawn blocks, built one KLayout run at a time because the kit's PCells are built on load
LAYOUTS := sense_frontend strongarm_latch trim_dac
GDS := $(LAYOUTS:%=$(BUILD)/gds/%.gds)
PORTS := $(LAYOUTS:%=$(BUILD)/gds/%.ports.json)

.PHONY: all logic netlist stimulus loads layout plots venv test column model crossings records records-sweep \
	records-dac records-yield reset flow noise datasheet clean

all: logic layout netlist stimulus loads

# d_cosim with simulation="ivlng" runs the vvp file through libvvp
logic: $(BUILD)/logic/cal_fsm.vvp

$(BUILD)/logic/cal_fsm.vvp: logic/cal_fsm.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_fsm -o $@ $<

netlist: circuits/read_column.spice benches/include/read_column_dac_probe.spice

# the netlist takes its wire estimates from the measurement package, which needs the venv,
# and from the drawn blocks' pins
circuits/read_column.spice: scripts/make_read_column.py measure/loads.py $(PORTS) $(VENV)/.installed
	$(VENV)/bin/python scripts/make_read_column.py

benches/include/read_column_dac_probe.spice: scripts/make_read_column.py measure/loads.py $(PORTS) $(VENV)/.installed
	$(VENV)/bin/python scripts/make_read_column.py --dac-probe

# the stimulus generator imports the measurement package, so it needs the venv
stimulus: venv measure/stimulus.py scripts/make_stimulus.py
	$(VENV)/bin/python scripts/make_stimulus.py

loads: benches/include/loads.spice

benches/include/loads.spice: scripts/make_loads.py measure/loads.py $(PORTS) $(VENV)/.installed
	$(VENV)/bin/python scripts/make_loads.py

layout: $(GDS) $(PORTS)

# The kit's PCell library writes each preprocessed module to TMPDIR under a fixed
# name and deletes it after loading, so two KLayout runs that share TMPDIR (the
# sign-off's fault copies build in parallel) can delete each other's module.
# Every run gets a TMPDIR of its own.
$(BUILD)/gds/%.gds: scripts/layout/%.py
	@mkdir -p $(dir $@)
	scratch=$$(mktemp -d) && \
	    TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<; \
	    status=$$?; rm -rf $$scratch; exit $$status

$(BUILD)/gds/%.ports.json: $(BUILD)/gds/%.gds scripts/layout_ports.py
	klayout -zz -r scripts/layout_ports.py -rd cell=$*

# the layout plots in doc/layout are committed, so this runs by hand after a layout change
plots: $(GDS)
	@mkdir -p doc/layout
	@for cell in $(LAYOUTS); do \
	    scratch=$$(mktemp -d) && \
	    TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py -rd cell=$$cell; \
	    status=$$?; rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

# pytest, then every configuration whole; the pending list is printed last
test: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python -m pytest -q
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending

# the whole column at typical: calibrate, write and read back all 32 cells
column: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/read_column.toml column --corner tt

# cal_fsm's reset test and model testbench in Icarus, and its ORFS flow for ihp-sg13g2, outside signoff
reset: venv
	$(VENV)/bin/python benches/logic.py $(BUILD)/logic/reset

flow: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" sh flow/run.sh

# the real-number model against a short access run on transistors, at typical
model: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/read_column.toml model --corner tt

# the comparator's noise estimate at tt and ss_hot, recorded in doc/noise.rst
noise: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/read_column.toml noise --corner tt,ss_hot --out $(BUILD)/noise

# the datasheet's plots and tables in doc/datasheet, from a finished sign-off run whose commit RUN_NAME names;
# matplotlib is installed for this target alone, so CI's venv goes without it
SIGNOFF_RUNS ?= $(BUILD)/signoff

datasheet: $(VENV)/.datasheet
	@test -n "$(RUN_NAME)" || { echo "give the run's name, e.g. make datasheet RUN_NAME=c4fa34d"; exit 1; }
	$(VENV)/bin/python scripts/plot_datasheet.py $(RUN_NAME) --read-column $(SIGNOFF_RUNS)/read_column --trim-dac $(SIGNOFF_RUNS)/trim_dac
	$(VENV)/bin/python scripts/datasheet_table.py $(RUN_NAME) $(SIGNOFF_RUNS)

$(VENV)/.datasheet: $(VENV)/.installed
	$(VENV)/bin/pip install -q -e '.[datasheet]'
	@touch $@

# corners between and beyond the locked ones, recorded in doc/crossings.rst; CI does not run it
crossings: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run crossings/crossings.toml

# records of the model at the five corners, kept in doc/records.rst; CI does not run them.
# SIGNOFF_FLAGS may hold -j N.
SIGNOFF_FLAGS ?=

records: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run records/records.toml --out $(BUILD)/records/all $(SIGNOFF_FLAGS)
	klayout -zz -r scripts/plot_records.py -rd run=$(BUILD)/records/all

# calibration at every half step across the DAC's reach
records-sweep: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim records/records.toml sweep --out $(BUILD)/records/sweep $(SIGNOFF_FLAGS)

# the model's DAC transfer against the drawn DAC's, and their plot in doc/records/
records-dac: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim records/records.toml dac_transfer dac_codes --out $(BUILD)/records/dac $(SIGNOFF_FLAGS)
	klayout -zz -r scripts/plot_records.py -rd run=$(BUILD)/records/dac

# 10000 drawn offsets at tt and ss_hot, each calibrated on the model
records-yield: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim records/records.toml trim_yield --out $(BUILD)/records/yield $(SIGNOFF_FLAGS)

clean:
	rm -rf $(BUILD)
