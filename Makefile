# roadreach-retimer

BUILD ?= build
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3

.PHONY: all meas model model-test test log-check unit channel-check plot-check lane-check loads-check signoff lane record channel-record lane-record lane-cpu lane-no-taps lane-step wireload wireload-scan wireload-table wire-check crossed rtl-lint logic clean lane-short band-table-check vco-middle-check training-trace band-table-full

all: meas model

meas:
	$(MAKE) -C meas BUILD=$(abspath $(BUILD))

# link model with the Verilated logic, and its unit tests
model: meas
	$(MAKE) -C model BUILD=$(abspath $(BUILD))

model-test: model
	$(MAKE) -C model BUILD=$(abspath $(BUILD)) test

# unit tests, channel check and plot tools, then the whole sign-off run
test: unit model-test log-check channel-check plot-check wire-check lane-check loads-check band-table-check vco-middle-check monitor-lane-check front-end-check signoff

unit: meas
	$(MAKE) -C meas BUILD=$(abspath $(BUILD)) test

channel-check: meas
	MEAS_DIR=$(abspath $(BUILD))/meas bash bench/channel/check.sh $(abspath $(BUILD))/channel

# characterisation log and deck-cell checks on inputs of known shape
log-check:
	bash tests/log_check.sh
	bash tests/deck_cells_check.sh $(BUILD)/deck-cells-check

plot-check:
	bash tests/plot_check.sh $(PYTHON) $(BUILD)/plot-check

# band table deck writer on good and bad inputs
band-table-check:
	bash tests/band_table_check.sh $(BUILD)/band-table-check

vco-middle-check:
	bash tests/vco_middle_bands_check.sh $(BUILD)/vco-middle-bands-check

# The band deck over all 32 bands at tt, against the model's table from bands 0 and 31
band-table-full: meas model
	bash tools/record.sh --config bench/model/band_full.toml band_full tt

# Training trace from the recorded model run at tt, two band moves forced down, 18 dB channel
training-trace:
	$(PYTHON) tools/training_trace.py build/records/model_tt/spec/model/tt/training_trace.txt --out doc/training_trace.png \
	  --title "Training trace at tt, 18 dB channel, two band moves down, model, model_tt.txt"

wire-check:
	bash tests/wire_check.sh $(PYTHON) $(BUILD)/wire-check

lane-check:
	bash tests/lane_check.sh $(BUILD)/lane-check

.PHONY: monitor-lane-check
monitor-lane-check:
	bash tests/monitor_lane_check.sh

.PHONY: front-end-check
front-end-check:
	bash tests/front_end_check.sh $(BUILD)/front-end-check

# The bench half of the check stops before ngspice but needs the meas tools built
.PHONY: loads-check
loads-check: meas
	bash tests/loads_check.sh $(BUILD)/loads-check

signoff: meas model
	$(SIGNOFF) run signoff/rx_lane.toml

# Recorded lane runs at every corner, all at once, then the eye pictures. A picture is
# drawn even when signoff sim exits 1 for a row missed, and that status is kept.
CORNERS := tt ss_hot ss_cold ff_cold

lane: meas model
	status=0; pids=; for corner in $(CORNERS); do bash tools/record.sh lane $$corner & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
	  $(PYTHON) tools/plot_eye.py build/records/lane_$$corner/spec/lane/$$corner/eye.txt \
	    --out doc/eye_$$corner.png --title "$$corner, 18 dB channel, schematic, lane_$$corner.txt" || status=1; \
	done; exit $$status

# recorded runs into doc/runs, not part of CI
record: meas model
	@[ -n "$(BENCH)" ] && [ -n "$(CORNER)" ] || { echo "make record BENCH=name CORNER=name [LABEL=name]" >&2; exit 2; }
	bash tools/record.sh $(BENCH) $(CORNER) $(LABEL)

channel-record: meas
	MEAS_DIR=$(abspath $(BUILD))/meas bash tools/record_check.sh channel_check bash bench/channel/check.sh

lane-record: meas model
	bash tools/record.sh lane $(or $(CORNER),tt)

# The lane record carries cpu_s and lane_bits_simulated
lane-cpu: lane-record

lane-no-taps: meas model
	@mkdir -p $(BUILD)/records
	awk '$$1 == "dt_weight" || $$1 == "iir_weight" { print $$1, 0; next } { print }' \
	  bench/lane/codes_tt.txt > $(BUILD)/records/codes_tt_no_taps.txt
	LANE_CODES=$(abspath $(BUILD))/records/codes_tt_no_taps.txt bash tools/record.sh lane tt no_taps

# Both steps run at once, in their own folders
lane-step: meas model
	LANE_MAX_STEP=1.5p bash tools/record.sh lane tt step1p5 & fine=$$!; \
	LANE_MAX_STEP=3p bash tools/record.sh lane tt step3p & coarse=$$!; \
	status=0; wait $$fine || status=1; wait $$coarse || status=1; exit $$status

# Lane on the 6 dB trace at tt and ss_hot, each training its codes on that trace, both at
# once, then their eye pictures; not part of CI
SHORT_CORNERS := tt ss_hot

lane-short: meas model
	status=0; pids=; for corner in $(SHORT_CORNERS); do \
	  LANE_CHANNEL=6 bash tools/record.sh lane $$corner short6db & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SHORT_CORNERS); do \
	  $(PYTHON) tools/plot_eye.py build/records/lane_$${corner}_short6db/spec/lane/$$corner/eye.txt \
	    --out doc/eye_$${corner}_short6db.png --title "$$corner, 6 dB channel, schematic, lane_$${corner}_short6db.txt" || status=1; \
	done; exit $$status

# Wire-load estimate of the summer and DT feedback nets (doc/wireload.md). The summer, dfe
# and lane benches at every corner with WIRE_MULT = WIRE, all at once, recorded with LABEL;
# an empty LABEL writes the plain records of the product, which carries WIRE = 2.
WIRE ?= 2
LABEL ?=
wireload: meas model
	status=0; pids=; for corner in $(CORNERS); do for bench in summer dfe lane; do \
	  WIRE_MULT=$(WIRE) bash tools/record.sh $$bench $$corner $(LABEL) & pids="$$pids $$!"; done; done; \
	for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# The tap-timing margin and the eye at 1 and 3 times the estimate at ss_hot, the corner with
# the least of both; 2 times is the plain record
wireload-scan: meas model
	status=0; pids=; for wire in 1 3; do for bench in dfe lane; do \
	  WIRE_MULT=$$wire bash tools/record.sh $$bench ss_hot wire$$wire & pids="$$pids $$!"; done; done; \
	for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# the table and the plot from those records
wireload-table:
	$(PYTHON) tools/wireload_table.py --runs doc/runs --out doc/wireload.md --plot doc/wireload_ss_hot.png

# block testbenches at the crossed corners, into doc/runs/crossed
crossed: meas
	bash bench/crossed/sweep.sh

# demux testbench at 50% and 67.5% clock duty at the locked corners, into doc/runs
# DEMUX_LABEL names the records of a variant (old for the demux before its local complements)
.PHONY: demux-duty
demux-duty:
	bash bench/demux/sweep.sh $(DEMUX_LABEL)

# lint and synthesis of the training logic
RTL := $(shell cat rtl/rtl.f)

rtl-lint:
	verilator --lint-only -Wall $(RTL) --top-module rx_ctrl
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang -D SYNTHESIS $(RTL) --top rx_ctrl; synth -top rx_ctrl; stat"
	@grep -E '^ +[0-9]+ +cells$$' $(BUILD)/logic/synth.log | tail -1

# reset test, module testbenches and the closed loop of the logic
logic: model
	bash bench/logic/logic.sh

clean:
	rm -rf $(BUILD)

# Clock bench once at ff, 0.735 V and 125 C, outside CI
# clock bench load table, from the full deck at every corner, into bench/clock/loads.txt
.PHONY: clock-loads
clock-loads: meas
	bash tools/clock_loads.sh

.PHONY: clock-hot
clock-hot: meas
	bash tools/record.sh --config bench/clock/hot.toml clock ff_hot

# Eye-margin sweep on the model at tt and its picture, outside CI. The picture is drawn even
# when a row of the scan is missed, and that status is kept.
.PHONY: margin-scan monitor-lane
margin-scan: meas model
	status=0; bash tools/record.sh --config bench/margin/margin.toml margin tt || status=1; \
	$(PYTHON) tools/plot_margin_scan.py build/records/margin_tt/spec/margin/tt/scan.txt --out doc/margin_scan.png \
	  --title "tt, 18 dB channel, model, margin_tt.txt" || status=1; exit $$status

# The transistor lane at tt with the error threshold at each edge of doc/runs/margin_tt.txt,
# one code outside it and one code inside it, two decks at a time, outside CI
monitor-lane: meas model
	bash tools/monitor_lane.sh tt
