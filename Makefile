BUILD := build
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.DELETE_ON_ERROR:

.PHONY: all sequencer model train flow layout extracted plots test pulse supply block_power noise_summary overload crossings \
	signoff check clean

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

# the sequencer through the kit's OpenROAD flow, timed at its slow and fast corners
flow:
	tclsh flow/run.tcl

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

# The datasheet's plots, outside CI: the picture of the drawn core, and curves from benches with no row,
# simulated at typical on the extracted core and drawn by gnuplot (plots/). The PNGs in doc/ are generated
# files, committed with their scripts. signoff empties each run folder first, and a recipe stops when a
# run fails or leaves a data file missing or empty, so no plot is drawn from stale data.
PLOTS := $(BUILD)/plots
CHANNEL := ip/arbpulse.spice ip/core.spice ip/shaper.spice ip/buffer.spice ip/bias.spice ip/levelshift.spice \
	benches/fixture.spice signoff/arbpulse.toml $(BUILD)/layout/core_merged.spice
SHAPES := $(PLOTS)/shapes/spec/shapes/tt
TRANSFER := $(PLOTS)/transfer/spec/transfer/tt/transfer.txt
ENC_PAD := $(PLOTS)/enc_pad/spec/enc_pad/tt/enc_pad.txt
WAKE_TRACE := $(PLOTS)/wake_trace/spec/wake_trace/tt/wake_trace.txt
plot_run = signoff sim signoff/arbpulse.toml $(1) --corner tt --samples 0 -j 1 --out $(PLOTS)/$(1)
plot_draw = gnuplot -e "output='$@'; date='$$(date -r $(2) +%F)'; $(3)" $(1)

plots: doc/core_layout.png doc/pulse_shapes.png doc/transfer.png doc/enc_pad.png doc/wake.png

doc/core_layout.png: $(BUILD)/layout/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(PDK_ROOT)/ihp-sg13g2

$(SHAPES)/shape_physics_low.txt: benches/shapes.sp benches/awake.spice $(CHANNEL)
	$(call plot_run,shapes)
	for name in physics_low physics_high test_low test_high; do \
		test $$(wc -l < $(SHAPES)/shape_$$name.txt) -gt 100 || exit 1; \
	done

$(TRANSFER): benches/transfer.sp benches/linearity.sp benches/awake.spice $(CHANNEL)
	$(call plot_run,transfer)
	test $$(wc -l < $@) -eq 10

$(ENC_PAD): benches/enc_pad.sp $(CHANNEL)
	$(call plot_run,enc_pad)
	test $$(wc -l < $@) -eq 7

$(WAKE_TRACE): benches/wake_trace.sp benches/sequencer.spice $(BUILD)/rtl/wake_sequencer.vvp $(CHANNEL)
	$(call plot_run,wake_trace)
	test $$(wc -l < $@) -gt 3000

doc/pulse_shapes.png: $(SHAPES)/shape_physics_low.txt plots/shapes.gp plots/style.gp
	$(call plot_draw,plots/shapes.gp,$<,folder='$(SHAPES)')

doc/transfer.png: $(TRANSFER) plots/transfer.gp plots/style.gp
	$(call plot_draw,plots/transfer.gp,$<,data='$<')

doc/enc_pad.png: $(ENC_PAD) plots/enc_pad.gp plots/style.gp
	$(call plot_draw,plots/enc_pad.gp,$<,data='$<')

doc/wake.png: $(WAKE_TRACE) plots/wake.gp plots/style.gp
	$(call plot_draw,plots/wake.gp,$<,data='$<')

# the awake current and power of each block at typical, for the datasheet
block_power: all extracted
	signoff sim signoff/arbpulse.toml block_power --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/block_power

# kit devices only in the blocks, then the measurement tests
test: all
	tclsh tests/devices.tcl
	! tclsh tests/devices.tcl tests/cases/devices_ideal.spice > /dev/null
	tclsh tests/run.tcl
	tclsh tests/logic.tcl
	tclsh tests/train.tcl

# the channel's main pulse bench at typical
pulse: all extracted
	signoff sim signoff/arbpulse.toml pulse --corner tt --samples 0

# ten times full scale and six probes after it in each mode at typical, for the datasheet
overload: all extracted
	signoff sim signoff/arbpulse.toml overload --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/overload

# the model over a bunch train at typical, fitted through signoff, with the pile-up record; not in CI
train: all layout extracted
	signoff sim signoff/arbpulse.toml model --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/train
	tclsh model/train.tcl $(BUILD)/signoff/train/spec/model/tt doc/train.rst

# the channel's sensitivity to AVDD at typical, for the datasheet
supply: all extracted
	signoff sim signoff/arbpulse.toml supply --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/supply

# each block's share of the output noise power and the ENC at typical, both gains, outside CI
noise_summary: all layout extracted
	signoff sim signoff/arbpulse.toml noise_summary --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/noise_summary

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc
CROSSINGS := $(CROSSINGS),typical_mos_slow_rc_hot,fast_mos_slow_rc_hot,typical_mos_fast_rc_cold,slow_mos_fast_rc_cold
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
