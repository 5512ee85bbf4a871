# ==============================================================================
# Makefile : build, simulate and sign off the mixer
# ==============================================================================
PYTHON  ?= python3
BUILD   := build
OUT     ?= $(BUILD)/seq
RTL     := rtl/test_seq.sv
SIGNOFF := signoff

.PHONY: all main rtl seq-bench unit test pending plots clean

# ------------------------------------------------------------------------------
# Whole circuit at tt
# ------------------------------------------------------------------------------
all: main

main: rtl
	$(SIGNOFF) sim signoff/mixer.toml main --corner tt

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# The co-simulated sequencer of the test bench runs from this compiled image.
rtl: $(BUILD)/rtl/test_seq.vvp

$(BUILD)/rtl/test_seq.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

seq-bench:
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -o $(OUT)/test_seq_tb.vvp $(RTL) tb/test_seq_tb.sv
	iverilog -g2012 -Wall -o $(OUT)/test_seq_reset_tb.vvp $(RTL) tb/test_seq_reset_tb.sv
	vvp -n $(OUT)/test_seq_tb.vvp
	vvp -n $(OUT)/test_seq_reset_tb.vvp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "==== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) -s pending

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
plots: rtl
	$(SIGNOFF) sim signoff/mixer.toml main --corner tt
	$(SIGNOFF) sim signoff/mixer.toml test --corner tt
	$(PYTHON) tools/plot_datasheet.py
