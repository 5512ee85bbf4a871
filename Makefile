# ==============================================================================
# Makefile : build, simulate and sign off the mixer
# ==============================================================================
PYTHON  ?= python3
BUILD   := build
OUT     ?= $(BUILD)/seq
RTL     := rtl/test_seq.sv
LOGIC   := $(RTL) rtl/gain_decoder.sv rtl/mixer_logic.sv
SIGNOFF := signoff
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := $(BUILD)/layout/mixer_core.gds
CORE_IMG := doc/img/mixer_core_layout.png
CORE_NET := $(BUILD)/extracted/mixer_core.merged.spice

.PHONY: all main rtl gds layout seq-bench flow unit test pending plots crossings model sweeps clean

# ------------------------------------------------------------------------------
# Whole circuit at tt
# ------------------------------------------------------------------------------
all: main

main: rtl layout
	$(SIGNOFF) sim signoff/mixer.toml main --corner tt

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# The co-simulated logic block of the whole-circuit benches runs from this
# image.
rtl: $(BUILD)/rtl/mixer_logic.vvp

$(BUILD)/rtl/mixer_logic.vvp: $(LOGIC)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s mixer_logic -o $@ $(LOGIC)

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
gds: $(CORE_GDS)

layout: $(CORE_GDS) $(CORE_IMG) $(CORE_NET)

$(CORE_GDS): layout/mixer_core.tcl
	$(MAGIC) layout/mixer_core.tcl </dev/null
	test -s $@

$(CORE_IMG): $(CORE_GDS) tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(CORE_GDS) $@

# The benches simulate Magic's extraction with its MOS fingers joined.
$(CORE_NET): $(CORE_GDS) tools/merge_fingers.py
	$(SIGNOFF) extract -D core_netlist= --out $(BUILD)/signoff/extract signoff/mixer_core.toml mixer_core
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/mixer_core.spice $@

seq-bench:
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -o $(OUT)/test_seq_tb.vvp $(RTL) tb/test_seq_tb.sv
	iverilog -g2012 -Wall -o $(OUT)/gain_decoder_tb.vvp $(LOGIC) tb/gain_decoder_tb.sv
	iverilog -g2012 -Wall -o $(OUT)/mixer_logic_reset_tb.vvp $(LOGIC) tb/mixer_logic_reset_tb.sv
	vvp -n $(OUT)/test_seq_tb.vvp
	vvp -n $(OUT)/gain_decoder_tb.vvp
	vvp -n $(OUT)/mixer_logic_reset_tb.vvp

# The stock OpenROAD flow places and routes the logic block on sky130hd.
flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit layout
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
# The curves are drawn from the run of make test and the model's sweep records.
plots:
	$(PYTHON) tools/plot_datasheet.py

# ------------------------------------------------------------------------------
# Behavioural model, outside CI
# ------------------------------------------------------------------------------
# The model bench fits the model at the three corners and compares it with
# the transistors. It exits 1 when a row misses, and then no sweep is made.
MODEL_FITS := $(BUILD)/model

model: rtl layout
	$(SIGNOFF) sim signoff/mixer.toml model --corner tt,ss_cold,ff_hot --out $(MODEL_FITS)

sweeps: model
	$(PYTHON) model/sweep.py $(MODEL_FITS)

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------
CROSS       := $(BUILD)/crossings
CROSS_AT    := --at vdd=1.71,1.89 --at temp=-20,85
CROSS_WHOLE := main band ip3 test startup cmloop codes bankloop noise

# signoff sim exits 1 when a row misses, which a crossing may, so each run goes
# on to the next. The table fails on any run that left a value out. The
# passives are also swept over supply and temperature, because rows that set
# their own supply or temperature would otherwise stand at places of their
# own, which the table reads as a run that failed.
crossings: rtl layout
	mkdir -p $(CROSS)
	$(SIGNOFF) sim signoff/crossings/mixer_crossings.toml $(CROSS_WHOLE) --corner ss_cold,ff_hot $(CROSS_AT) --out $(CROSS)/whole_pvt > $(CROSS)/whole_pvt.log 2>&1 || true
	$(SIGNOFF) sim signoff/crossings/mixer_crossings.toml $(CROSS_WHOLE) --corner ss_rc_low,ff_rc_high $(CROSS_AT) --out $(CROSS)/whole_rc > $(CROSS)/whole_rc.log 2>&1 || true
	$(SIGNOFF) sim signoff/crossings/mixer_core_crossings.toml core --corner ss_cold,ff_hot $(CROSS_AT) --out $(CROSS)/core_pvt > $(CROSS)/core_pvt.log 2>&1 || true
	$(SIGNOFF) sim signoff/crossings/mixer_core_crossings.toml core --corner ss_rc_low,ff_rc_high --out $(CROSS)/core_rc > $(CROSS)/core_rc.log 2>&1 || true
	$(PYTHON) tools/crossings_table.py $(CROSS)/whole_pvt $(CROSS)/whole_rc $(CROSS)/core_pvt $(CROSS)/core_rc
