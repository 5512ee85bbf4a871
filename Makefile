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
DRAWN    := mixer_core lo_buffer if_buffer
GDS      := $(DRAWN:%=$(BUILD)/layout/%.gds)
IMAGES   := $(DRAWN:%=doc/img/%_layout.png)
NETLISTS := $(BUILD)/extracted/mixer_core.merged.spice \
            $(BUILD)/extracted/lo_buffer.merged.spice \
            $(BUILD)/extracted/if_buffer.wells.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard $(SIGNOFF)/*.toml))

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
# Drawn blocks
# ------------------------------------------------------------------------------
# A block is redrawn when its schematic changes too, because the IF buffer's
# script reads its sinks' size from the schematic.
gds: $(GDS)

layout: $(GDS) $(IMAGES) $(NETLISTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl cells/%.spice
	$(MAGIC) layout/$*.tcl </dev/null
	test -s $@

doc/img/%_layout.png: $(BUILD)/layout/%.gds tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< $@

# The benches simulate Magic's extraction with its MOS fingers joined. Each
# block's configuration names its own netlist in netlist, so signoff extract
# runs with it set empty to write Magic's.
$(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds tools/merge_fingers.py
	$(SIGNOFF) extract -D netlist= --out $(BUILD)/signoff/extract/$* signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# Magic gives the followers' p-well over deep n-well no junction, so the
# shortfall against the kit's junction model is added.
.SECONDARY: $(BUILD)/extracted/if_buffer.merged.spice
$(BUILD)/extracted/if_buffer.wells.spice: $(BUILD)/extracted/if_buffer.merged.spice tools/well_junctions.py
	$(PYTHON) tools/well_junctions.py $(BUILD)/extracted/if_buffer.merged.spice $(BUILD)/layout/if_buffer.wells $@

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

# The whole circuit's run takes most of the time, so the unit tests and the
# drawn blocks' own configurations run beside it. Each log is printed whole
# once all have ended.
test: rtl layout
	@mkdir -p $(BUILD)/test
	@( $(PYTHON) -m pytest -q tests > $(BUILD)/test/unit.log 2>&1; echo $$? > $(BUILD)/test/unit.status ) & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(BUILD)/test/$$name.log 2>&1; echo $$? > $(BUILD)/test/$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	echo "==== unit tests"; \
	cat $(BUILD)/test/unit.log; \
	[ "$$(cat $(BUILD)/test/unit.status 2>/dev/null)" = 0 ] || failed=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; \
	  cat $(BUILD)/test/$$name.log; \
	  [ "$$(cat $(BUILD)/test/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	$(MAKE) -s pending; \
	exit $$failed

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
