# Misolt: builds every GDS and netlist into build/, then signs off each configuration.

VENV := .venv
SIGNOFF ?= signoff

# the interpreter that makes the virtual environment, looked up before PATH changes
ifndef BASE_PYTHON
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
endif

# Every recipe, and every signoff run with its benches and fault copies, finds
# the project's Python first.
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := python3
CONFIGS := signoff/primitives.toml signoff/ota.toml
BUILD := build

.PHONY: all venv devices gds spice views views-update signoff check test benchmark diffpair-png mirror-png ota-png study-prototype captable behavioural coupled-settling shield-study dummy-study device-data noise-total noise-total-extracted clean

all: venv signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# every PCell variant of the sweep, drawn in one KLayout run and cached by its parameters
devices: venv
	$(PYTHON) -m misolt.build --out $(BUILD) --devices-only

# GDS, schematic and intent of every swept primitive
gds spice: venv
	$(PYTHON) -m misolt.build --out $(BUILD)

# the views as built, for signoff's [[rebuilt]] comparison with views/
views: venv
	$(PYTHON) -m misolt.views --out $(BUILD)/views

views-update: venv
	$(PYTHON) -m misolt.views --out views

signoff: gds views
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: venv gds
	$(PYTHON) -m misolt.check --table views/caparray_table.csv --gds $(BUILD)/gds
	$(PYTHON) -m misolt.check.diffpair --table views/diffpair_table.csv --gds $(BUILD)/gds
	$(PYTHON) -m misolt.check.mirror --table views/mirror_table.csv --gds $(BUILD)/gds
	$(PYTHON) -m misolt.check.ota --table views/ota_table.csv --gds $(BUILD)/gds
	$(PYTHON) -m misolt.check.mim signoff/primitives.toml
	$(PYTHON) -m misolt.check.widespace --gds $(BUILD)/gds

test: venv check
	$(PYTHON) -m pytest -q tests

# the pair's layout figure for its datasheet
diffpair-png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(BUILD)/gds/diffpair_ref.gds \
		-rd png=doc/diffpair_layout.png -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd width=1400 -rd height=420 -r scripts/render_layout.py

# the mirror's layout figure for its datasheet
mirror-png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(BUILD)/gds/mirror_ref.gds \
		-rd png=doc/mirror_layout.png -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd width=800 -rd height=900 -r scripts/render_layout.py

# one OTA's layout figure for its datasheet
ota-png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(BUILD)/gds/ota_i4.gds \
		-rd png=doc/ota_layout.png -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd width=420 -rd height=900 -r scripts/render_layout.py

benchmark: venv
	$(PYTHON) scripts/benchmark_caparray.py --out $(BUILD)/benchmark

# the filter's capacitor table and budgets, printed; make views-update rewrites its view
captable: venv
	$(PYTHON) -m misolt.filter.captable
	$(PYTHON) -m misolt.views --out views

# ngspice AC loss of the LC prototype against its ABCD analysis
study-prototype: venv
	$(PYTHON) -m misolt.filter.lc_study --out $(BUILD)/study/lc_prototype

# the behavioural SC deck against the z-model of the drawn table, held and plain sine inputs, and the
# response rows' figures of the deck and of its copy with one switch on the other phase; outside CI
behavioural: venv
	$(PYTHON) -m misolt.filter.behavioural --out $(BUILD)/study/behavioural
	@# a plain sine misses the 0.01 dB limit above about 18 kHz, which this run shows
	-$(PYTHON) -m misolt.filter.behavioural --sine --out $(BUILD)/study/behavioural
	$(PYTHON) -m misolt.filter.behavioural --deviation --out $(BUILD)/study/behavioural/base
	rm -rf $(BUILD)/study/behavioural/swap && mkdir -p $(BUILD)/study/behavioural/swap
	cp benches/study/bitas_behavioural.sp $(BUILD)/study/behavioural/swap/
	patch -s $(BUILD)/study/behavioural/swap/bitas_behavioural.sp benches/study/bitas_behavioural_phase_swap.patch
	$(PYTHON) -m misolt.filter.behavioural --deviation --deck $(BUILD)/study/behavioural/swap/bitas_behavioural.sp \
		--out $(BUILD)/study/behavioural/swap

# every integrator's settling residual with the transistor-level OTAs, ideal switches and the table's
# capacitors, at tt, ss and ff and at 45 % and 55 % duty; outside CI
coupled-settling: spice
	$(PYTHON) -m misolt.filter.coupled_settling --second-method --out $(BUILD)/study/coupled_settling
	$(PYTHON) -m misolt.filter.coupled_settling --out $(BUILD)/study/coupled_settling

clean:
	rm -rf $(BUILD)

# coupling from a clock line beside caparray_ref, with and without the shield
shield-study: venv
	$(PYTHON) scripts/shield_study.py --out $(BUILD)/study/shield

# every unit's extracted capacitance at the array's edge and inside, with full and reduced ring dummies
dummy-study: venv
	$(PYTHON) scripts/dummy_study.py --out $(BUILD)/study/dummy

# gm/Id, fT and noise of sg13_hv_nmos and sg13_hv_pmos at three corners into views/device_data.csv, and
# the datasheet's figure drawn from it; outside CI
device-data: venv
	$(PYTHON) -m misolt.measure.device_data --out views --work $(BUILD)/study/device_data
	$(PYTHON) scripts/plot_device_data.py views/device_data.csv doc/device_data_gm_id.png

# the noise total with the OTAs' own spectra at every corner and the worst crossing, and its second method
noise-total: venv
	$(PYTHON) -m misolt.filter.noise_total --out $(BUILD)/study/noise_total

# the same with the OTAs' extracted netlists (wire resistance and capacitance) from signoff/ota.toml
noise-total-extracted: gds
	$(SIGNOFF) extract signoff/ota.toml
	$(PYTHON) -m misolt.filter.noise_total --out $(BUILD)/study/noise_total_extracted --netlists $(BUILD)/extracted
