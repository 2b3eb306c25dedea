CONFIG := signoff/dhow_lane.toml
TYPICAL_BENCHES := ac noise loop dc startup lane
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)

include rtl/build.mk

.PHONY: all typ signoff test stimulus sizing mc

all: rtl

# the light stimulus is committed, so that a bench never depends on a generator run
stimulus:
	python3 -m eye.stimulus tests/cases/lane_light.spice

typ: rtl
	@for bench in $(TYPICAL_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: rtl
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do signoff run $$config || exit 1; done

test: rtl
	python3 -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

sizing:
	signoff sim $(CONFIG) device --corner tt
	python3 benches/tia_sizing.py build/signoff/dhow_lane.sim.device/spec/device/tt/run.log

# mismatch of the offset, dac and comparator benches, 30 fixed-seed samples at typical
mc: rtl
	@for bench in offset dac_check comp_check; do signoff sim $(CONFIG) $$bench --corner tt --samples 30 || exit 1; done
