# ------------------------------------------------------------------------------
# Makefile  build, test and demo of the bhanose channel
# ------------------------------------------------------------------------------
PYTHON   ?= python3
CONFIG   := signoff/bhanose.toml
BUILD    := build
IVERILOG ?= iverilog

RTL      := rtl/controller.sv
# One controller image for each R0 decade: its start and ready counts are set
# with IREF, as twice the slowest gate-line start-up of that decade (startup
# bench, the three gate lines from the supply ramp). The sink DAC's reference
# current comes from the coarse DAC, so the sink gate line settles with the
# coarse one, a few us after it at most, and the ready count equals the start
# count: the fine DACs are ready once the search may start.
# At 100 kOhm tracking steps every other clock: at Rs/R0 = 4 VS settles with
# 2.8 us and the comparator answers in 1.7 us at tt, so a sample half a clock
# after a step still saw the code before it, and one step a clock swung the
# sink code over five codes and out of the window.
BANDS    := r1k r10k r100k
START_r1k   := 8
READY_r1k   := 8
STEP_r1k    := 1
START_r10k  := 14
READY_r10k  := 14
STEP_r10k   := 1
START_r100k := 72
READY_r100k := 72
STEP_r100k  := 2
COSIM    := $(foreach band,$(BANDS),$(BUILD)/rtl/controller_cosim_$(band).vvp)

.PHONY: all rtl layout extract flow test pytest signoff demo corners crossings loop-steps records units clean

all: rtl

# ------------------------------------------------------------------------------
# controller for d_cosim
# ------------------------------------------------------------------------------
rtl: $(COSIM)

$(BUILD)/rtl/controller_cosim_%.vvp: $(RTL) benches/controller_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Pcontroller_cosim.START_CLOCKS=$(START_$*) \
	  -Pcontroller_cosim.READY_CLOCKS=$(READY_$*) \
	  -Pcontroller_cosim.STEP_CLOCKS=$(STEP_$*) -o $@ $^

# ------------------------------------------------------------------------------
# layout of the coarse DAC, array and op-amp
# ------------------------------------------------------------------------------
KLAYOUT     ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) OUT=$(BUILD)/layout $(KLAYOUT) -zz -r layout/coarse_dac.py

# Magic's netlist of the array, parallel units merged, for every simulation
extract: layout
	signoff extract signoff/coarse_dac.toml coarse_array -D array_netlist=
	$(PYTHON) layout/merge_parallel.py $(BUILD)/extracted/coarse_array.spice $(BUILD)/merged/coarse_array.spice

# ------------------------------------------------------------------------------
# controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------
flow:
	bash flow/run.sh $(BUILD)/flow

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: rtl extract
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/coarse_dac.toml
	signoff run $(CONFIG)

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl extract
	signoff run signoff/coarse_dac.toml
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# demo: the channel at typical, R0 = 10 kOhm, Rs/R0 = 4
# ------------------------------------------------------------------------------
demo: rtl
	signoff sim $(CONFIG) channel --corner tt --at r0=10000 --at ratio=4 --out $(BUILD)/demo -j 1 \
	  | grep -E 'coarse_code|baseline_code|rs_ratio|error_pct|power_mw'

# ------------------------------------------------------------------------------
# recorded sweeps, outside CI
# ------------------------------------------------------------------------------
corners: rtl
	for bench in flatness loop_coarse loop_source loop_sink window; do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out $(BUILD)/corners/$$bench-$$corner -j 2 \
	      > $(BUILD)/corners-$$bench-$$corner.log 2>&1 || true; \
	  done; \
	done

# every block bench at the crossings of the ranges (benches/crossings.toml)
crossings: rtl extract
	signoff sim benches/crossings.toml splitter flatness startup ratio window comparator \
	  --at r0=1000,10000,100000 -j 4 --out $(BUILD)/crossings/blocks > $(BUILD)/crossings.log 2>&1 || true
	signoff sim benches/crossings.toml loop_coarse loop_source loop_sink loop_splitter \
	  --at r0=1000,10000,100000 --at ratio=0.25,4 -j 4 --out $(BUILD)/crossings/loops >> $(BUILD)/crossings.log 2>&1 || true
	grep -E '^[a-z_]+ [a-z_]+ ' $(BUILD)/crossings.log

# the closed-loop step in the search state and at the fast, hot, low-supply
# crossing, which the sign-off rows judge by the return ratio alone
loop-steps: rtl extract
	signoff sim $(CONFIG) loop_coarse loop_source loop_sink --corner tt,ss_cold,ff_hot \
	  --at r0=1000,10000,100000 --at ratio=0.25,4 --at track=0 -j 8 --out $(BUILD)/loop-steps/search \
	  > $(BUILD)/loop-steps.log 2>&1 || true
	signoff sim $(CONFIG) loop_sink --corner ff_hot --at r0=1000,10000,100000 --at ratio=0.25,4 --at vdd=1.08 \
	  -j 8 --out $(BUILD)/loop-steps/low_vdd >> $(BUILD)/loop-steps.log 2>&1 || true
	grep -E '^loop_[a-z]+ ' $(BUILD)/loop-steps.log

# ------------------------------------------------------------------------------
# records of the model, outside CI: the nominal records at each corner; the
# spread of each DAC bit over 20 samples at each corner (bench bits), which
# writes the model's bit-spread files model/bit_spread_CORNER.txt; the spread
# of one sink unit on the per-unit view over 20 samples (bench
# sink_unit_spread) with the nominal sink gain of the model's DAC deck, which
# write model/unit_spread_CORNER.txt; then the 1000-run sample record at
# 100 kOhm, ss_cold, Rs/R0 = 4 (design review R4) from the model bench's
# samples. signoff sim of the model bench exits non-zero while a row that it
# feeds is open, so each step after it fails on its own when its runs are
# missing.
# ------------------------------------------------------------------------------
SPREAD_CORNERS := tt ss_cold ff_hot

records: rtl extract units
	signoff sim $(CONFIG) records --corner tt,ss_cold,ff_hot --out $(BUILD)/records/nominal -j 3 \
	  > $(BUILD)/records.log 2>&1
	for corner in $(SPREAD_CORNERS); do \
	  signoff sim $(CONFIG) bits --corner $$corner --samples 20 --out $(BUILD)/records/bits_$$corner -j 8 \
	    >> $(BUILD)/records.log 2>&1; \
	  $(PYTHON) -m bhanose.records --bit-spread $(BUILD)/records/bits_$$corner/spec/bits \
	    --out $(BUILD)/records/bit_record_$$corner.json --table model/bit_spread_$$corner.txt || exit 1; \
	done
	signoff sim $(CONFIG) model --corner ss_cold --out $(BUILD)/records/samples -j 8 \
	  >> $(BUILD)/records.log 2>&1 || true
	$(PYTHON) -m bhanose.records --samples $(BUILD)/records/samples/spec/model \
	  --out $(BUILD)/records/sample_record.json
	$(PYTHON) doc/plots.py model
	grep -H -E '^[a-z_]+ = ' $(BUILD)/records/nominal/spec/records/*/command.log

# the sink unit spread and nominal sink gain at each corner
units: rtl extract
	mkdir -p $(BUILD)/records
	for corner in $(SPREAD_CORNERS); do \
	  signoff sim $(CONFIG) sink_unit_spread --corner $$corner --samples 20 --out $(BUILD)/records/units_$$corner -j 8 \
	    >> $(BUILD)/records-units.log 2>&1 || exit 1; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(BUILD)/records/gain_$$corner -j 1 \
	    >> $(BUILD)/records-units.log 2>&1; \
	  $(PYTHON) -m bhanose.records --unit-spread $(BUILD)/records/units_$$corner/spec/sink_unit_spread \
	    --gain $(BUILD)/records/gain_$$corner/spec/model/$$corner/command.log \
	    --out $(BUILD)/records/unit_record_$$corner.json --table model/unit_spread_$$corner.txt || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# mismatch: the channel at typical, R0 = 10 kOhm, five fixed seeds, outside CI
# ------------------------------------------------------------------------------
.PHONY: mismatch ratio-samples

mismatch: rtl
	signoff sim $(CONFIG) channel --corner tt --at r0=10000 --at ratio=0.25,4 --samples 5 \
	  --out $(BUILD)/mismatch -j 2 > $(BUILD)/mismatch.log 2>&1 || true
	cat $(BUILD)/mismatch.log
	grep -H -E '^(coarse_code|error_pct|power_mw) ' $(BUILD)/mismatch/spec/channel/*/command.log

# the full-scale ratios over 200 mismatch samples at 100 kOhm, ss_cold (design
# review R4), outside CI; the ratio bench has the sink array as written, whose
# units share their length and width draws, so its sink ratio overstates the
# spread that the model bench draws unit by unit
ratio-samples: rtl extract
	signoff sim $(CONFIG) ratio --corner ss_cold --at r0=100000 --samples 200 \
	  --out $(BUILD)/ratio-samples -j 8 > $(BUILD)/ratio-samples.log 2>&1 || true
	grep -E 'mismatch|row ' $(BUILD)/ratio-samples.log

