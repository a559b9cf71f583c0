CONFIG := signoff/downlink.toml
PYTHON := python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup stimuli test layout receiver bench signoff plots crossed datasheet-runs clean

setup:
	$(PYTHON) -m pip install -q -e ".[test,plot]"

stimuli:
	mkdir -p build/stimuli
	$(PYTHON) -m downlink.stimulus build/stimuli
	@for file in build/stimuli/*; do \
	  cmp -s $$file tests/cases/$$(basename $$file) || \
	    { echo "tests/cases/$$(basename $$file) differs from its generator's output"; exit 1; }; \
	done

test: setup stimuli
	$(PYTHON) -m pytest -q

layout:
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sdl_postamp.tcl > magic.log
	test -s build/gds/sdl_postamp.gds

receiver: setup layout
	signoff sim $(CONFIG) chips200n --corner tt

bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: setup stimuli layout
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) -m downlink.plots datasheet build/signoff/downlink doc/plots

CROSSED_CORNERS := ss_cold_rc_low,ff_hot_1v62,ff_cold_rc_high,ss_hot_1v98
CROSSED_BENCHES := tia_op tia_ac diffamp_ac diffamp_settle postamp_gain postamp_loop comparator_tran stability noise

crossed: setup
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossed

DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

datasheet-runs: setup stimuli layout
	signoff sim benches/datasheet.toml background_rise background_fall dark --corner $(DATASHEET_CORNERS) --out build/datasheet

clean:
	rm -rf build spec
