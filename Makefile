# roadreach-retimer

BUILD ?= build
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3

.PHONY: all meas model model-test test unit channel-check signoff lane lane-no-taps lane-cpu clean

all: meas model

meas:
	$(MAKE) -C meas BUILD=$(abspath $(BUILD))

# link model and its unit tests
model: meas
	$(MAKE) -C model BUILD=$(abspath $(BUILD))

model-test: model
	$(MAKE) -C model BUILD=$(abspath $(BUILD)) test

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

clean:
	rm -rf $(BUILD)
