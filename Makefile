# ==============================================================================
# Makefile                           Build, test and sign off isagate
# ==============================================================================
CONFIG  ?= signoff/isagate.toml
CORNER  ?= tt
BUILD   := build
PYTHON  ?= python3

.PHONY: all rtl ladder top test signoff sim clean

all: rtl

# ------------------------------------------------------------------------------
# Trim search for d_cosim
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/isagate_trim.vvp

$(BUILD)/rtl/isagate_trim.vvp: rtl/isagate_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Generated ladder netlist
# ------------------------------------------------------------------------------
ladder:
	$(PYTHON) design/gen_ladder.py

# ------------------------------------------------------------------------------
# Main job: the whole macro at one corner
# ------------------------------------------------------------------------------
top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

# One testbench at one corner while designing: make sim BENCH=stability
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
VENV := $(BUILD)/venv

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest

test: rtl $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: rtl
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
