CONFIG := signoff/dhow_lane.toml
TYPICAL_BENCHES := ac noise loop dc startup lane
SIZING_DENSITIES := 6u,8u,10u,12u,14u,16u,18u,20u,23u,26u,30u,35u,40u,50u
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CROSSINGS := crossings/dhow_lane_crossings.toml
CROSSING_CORNERS := ff_hot_low_vdd,ss_cold_low_rc,ff_cold_high_rc,ss_cold_high_vdd
CROSSING_BENCHES := ac noise loop dc startup dac_check comp_check comp_timing

include rtl/build.mk

.PHONY: all typ signoff test stimulus sizing mc crossings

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

# device figures over current density, then the sweep over C_I at the tia's fixed current
sizing:
	signoff sim $(CONFIG) device --corner tt --at density=$(SIZING_DENSITIES)
	python3 benches/tia_sizing.py build/signoff/dhow_lane.sim.device/spec/device/tt_density_*/run.log

# mismatch of the offset, dac and comparator benches, 30 fixed-seed samples at typical
mc: rtl
	@for bench in offset dac_check comp_check; do signoff sim $(CONFIG) $$bench --corner tt --samples 30 || exit 1; done

# short benches at the crossings of the ranges, outside make test
# signoff run follows a miss in signoff sim, so that the verdict is always printed
crossings:
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/run; \
	sim_status=$$?; \
	signoff run $(CROSSINGS) -j 2 --out build/crossings/signoff || exit 1; \
	exit $$sim_status
