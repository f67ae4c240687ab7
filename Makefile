# roadreach-retimer

BUILD ?= build
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3

.PHONY: all meas test unit channel-check signoff lane lane-no-taps lane-cpu crossed rtl-lint logic clean

all: meas

meas:
	$(MAKE) -C meas BUILD=$(abspath $(BUILD))

# unit tests, channel check, then the whole sign-off run
test: unit channel-check signoff

unit: meas
	$(MAKE) -C meas BUILD=$(abspath $(BUILD)) test

channel-check: meas
	bash bench/channel/check.sh

signoff: meas
	$(SIGNOFF) run signoff/rx_lane.toml

# lane at tt, with the eye picture
lane: meas
	$(SIGNOFF) sim signoff/rx_lane.toml lane --corner tt
	$(PYTHON) tools/plot_eye.py $(BUILD)/signoff/rx_lane.sim.lane/spec/lane/tt/eye.txt \
	  --out doc/eye_tt.png --title "18 dB channel, tt, schematic (make lane)"

# recorded runs, not part of CI
lane-no-taps: meas
	bash tools/recorded_run.sh no_taps

lane-cpu: meas
	bash tools/recorded_run.sh cpu

# block testbenches at the crossed corners, into doc/runs/crossed
crossed: meas
	bash bench/crossed/sweep.sh

# lint and synthesis of the training logic
RTL := $(shell cat rtl/rtl.f)

rtl-lint:
	verilator --lint-only -Wall $(RTL) --top-module rx_ctrl
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang -D SYNTHESIS $(RTL) --top rx_ctrl; synth -top rx_ctrl; stat"
	@grep -E '^ +[0-9]+ +cells$$' $(BUILD)/logic/synth.log | tail -1

# reset test and module testbenches of the logic
logic:
	bash bench/logic/logic.sh

clean:
	rm -rf $(BUILD)
