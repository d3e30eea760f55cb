BUILD := build
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.DELETE_ON_ERROR:

.PHONY: all sequencer model train layout extracted plots test pulse supply crossings signoff check clean

all: sequencer model

sequencer: $(BUILD)/rtl/wake_sequencer.vvp

# the sequencer for ngspice's d_cosim, in Icarus
$(BUILD)/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the channel's Verilog-A model for ngspice
model: $(BUILD)/model/arbpulse.osdi

$(BUILD)/model/arbpulse.osdi: model/arbpulse.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

layout: $(BUILD)/layout/core.gds

# the drawn core: Magic's generators place the kit devices, then the resistor implants that Magic's
# GDS leaves out are added
$(BUILD)/layout/core.gds: layout/core.tcl layout/implants.py
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > $(BUILD)/layout/magic.log 2>&1 \
		|| { cat $(BUILD)/layout/magic.log; exit 1; }
	grep -q '^core:' $(BUILD)/layout/magic.log || { cat $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/implants.py $@

extracted: $(BUILD)/layout/core_merged.spice

# the core's own extraction for simulation: Magic's netlist from signoff, with parallel fingers merged
$(BUILD)/layout/core_merged.spice: $(BUILD)/layout/core.gds layout/merge.tcl layout/names.tcl ip/core.spice signoff/core.toml
	signoff extract signoff/core.toml core -D merged=
	tclsh layout/merge.tcl $(BUILD)/extracted/core.spice $@
	tclsh layout/names.tcl $@

# the picture of the drawn core in the documentation
plots: doc/core_layout.png

doc/core_layout.png: $(BUILD)/layout/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(PDK_ROOT)/ihp-sg13g2

# kit devices only in the blocks, then the measurement tests
test: all
	tclsh tests/devices.tcl
	! tclsh tests/devices.tcl tests/cases/devices_ideal.spice > /dev/null
	tclsh tests/run.tcl

# the channel's main pulse bench at typical
pulse: all
	signoff sim signoff/arbpulse.toml pulse --corner tt --samples 0

# the model over a bunch train at typical, fitted through signoff, with the pile-up record; not in CI
train: all layout extracted
	signoff sim signoff/arbpulse.toml model --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/train
	tclsh model/train.tcl $(BUILD)/signoff/train/spec/model/tt doc/train.rst

# the channel's sensitivity to AVDD at typical, for the datasheet
supply: all
	signoff sim signoff/arbpulse.toml supply --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/supply

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc
CROSSING_BENCHES := loop startup pulse
CROSSING_JOBS ?= 4

crossings: all layout extracted
	signoff sim crossings/arbpulse.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --at cdet=20p,120p \
		--samples 0 -j $(CROSSING_JOBS) --out $(BUILD)/crossings

# every configuration, whole and side by side, then the open items
signoff: all layout extracted
	mkdir -p $(BUILD)/logs
	status=0; pids=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config > $(BUILD)/logs/signoff-$$name.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		cat $(BUILD)/logs/signoff-$$(basename $$config .toml).txt; echo; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)
