SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
VVP := $(BUILD)/rtl/sar_ctrl_cosim.vvp
MODEL := $(BUILD)/model/linearity_tb.vvp
MODEL_SOURCES := rtl/sar_ctrl.sv model/ottsar_model.sv benches/linearity_tb.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERSION_LOG := $(BUILD)/signoff/ottsar.sim.conversion/spec/conversion/tt/command.log

.PHONY: all convert rtl model unit logic test signoff pending sweep plots clean

all: convert

include layout/Makefile.inc

convert: rtl layout
	$(SIGNOFF) sim signoff/ottsar.toml conversion --corner tt
	@grep '^# level' $(CONVERSION_LOG)

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	mkdir -p $(BUILD)/tests
	iverilog -g2012 -Wall -o $(BUILD)/tests/sar_ctrl_search_tb.vvp rtl/sar_ctrl.sv tests/sar_ctrl_search_tb.sv
	vvp -n $(BUILD)/tests/sar_ctrl_search_tb.vvp

signoff: rtl layout
	@mkdir -p $(BUILD); status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; echo 'signoff/pending, open items:'; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending, open items:"
	@cat signoff/pending

test: rtl model layout unit logic signoff

# outside CI: about an hour on 8 cores, and it rewrites sweep/blocks.md and sweep/conversions.md
sweep: rtl
	$(PYTHON) scripts/sweep.py

# outside CI: the datasheet's plots from the run folders of the last make test (needs matplotlib,
# requirements-doc.txt)
RUNS := $(BUILD)/signoff/ottsar/spec
PLOT_LABEL ?= sign-off run of commit $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) scripts/datasheet_plots.py --spectrum $(RUNS)/dynamic/tt/spectrum.txt \
	  --transfer $(RUNS)/linearity/tt_sample_1/transfer.txt \
	  --parameters $(foreach corner,tt ss_cold ff_hot,$(corner)=$(RUNS)/dynamic/$(corner)/ottsar_model.params) \
	  --comparator $(RUNS)/comparator/tt/comparator_sweep.txt \
	  --label "$(PLOT_LABEL)"

clean:
	rm -rf $(BUILD)
