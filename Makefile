# ==============================================================================
# Makefile                           Build, test and sign off isagate
# ==============================================================================
CONFIG  ?= signoff/isagate.toml
CORNER  ?= tt
BUILD   := build
PYTHON  ?= python3

.PHONY: all rtl ladder top test signoff sim clean trim-codes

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

# ------------------------------------------------------------------------------
# Trim search on transistors with targets whose ideal codes are 0, 12, 20, 31
# ------------------------------------------------------------------------------
# The targets sit half a step above the sense tap at each code, taken from
# the untrimmed output at tt and 10 mA (1.8056 V at code 16).
trim-codes: rtl
	-signoff sim $(CONFIG) top --corner tt --out $(BUILD)/signoff/trim_codes \
	    --at vtarget=1.12910,1.18687,1.22540,1.27836 > $(BUILD)/trim_codes.log
	@# the rows miss on purpose here, only the final codes are judged
	@codes=$$(grep -h '^final_code = ' $(BUILD)/signoff/trim_codes/spec/top/*/run.log | awk '{printf "%d ", $$3}'); \
	    echo "final codes: $$codes"; test "$$(echo $$codes)" = "0 12 20 31"
