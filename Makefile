SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
LUC := $(PY) -m lucprim.cli
SOURCES := $(shell find src -name '*.py') pyproject.toml

CENTROID_CELLS := npn_1x8 npn_4x32 npn_9x72 npn_16x128 npn_1x8_cb
NPN_CELLS := $(CENTROID_CELLS) npn_1x7_plain
RING_CELLS := ring_vss ring_vdd
PRIMS := $(NPN_CELLS) $(RING_CELLS)

.PHONY: prims bandgap test unit check-geometry signoff trim-table study-ota-null bench study-cp-mirror study-finger-width clean

prims: $(PRIMS:%=$(BUILD)/%.gds)

$(VENV)/installed: $(SOURCES)
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

$(BUILD)/npn_1x8.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --out $(BUILD)
$(BUILD)/npn_4x32.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --units 4 --out $(BUILD)
$(BUILD)/npn_9x72.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --units 9 --out $(BUILD)
$(BUILD)/npn_16x128.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --units 16 --out $(BUILD)
$(BUILD)/npn_1x8_cb.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --tie --out $(BUILD)
$(BUILD)/npn_1x7_plain.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:7 --out $(BUILD)
$(BUILD)/ring_vss.gds: $(VENV)/installed
	$(LUC) prim ring --net VSS --box 0,0,20,20 --out $(BUILD)
$(BUILD)/ring_vdd.gds: $(VENV)/installed
	$(LUC) prim ring --net VDD --box 0,0,20,20 --out $(BUILD)

check-geometry: prims
	for cell in $(CENTROID_CELLS); do $(LUC) check npn $(BUILD)/$$cell.gds; done
	$(LUC) check ring $(BUILD)/ring_vss.gds --box 0,0,20,20 --net VSS
	$(LUC) check ring $(BUILD)/ring_vdd.gds --box 0,0,20,20 --net VDD

unit: $(VENV)/installed
	$(PY) -m pytest -q

signoff: prims
	signoff run signoff/primitives.toml

# the bandgap has no layout yet, so its sign-off holds the schematic to the rows
bandgap: prims
	signoff run signoff/bandgap.toml

trim-table:
	signoff sim signoff/bandgap.toml trim --schematic --at temp=27
	signoff sim signoff/bandgap.toml tc --schematic

study-ota-null:
	signoff sim signoff/bandgap.toml null --schematic

test: prims unit check-geometry signoff bandgap
	@echo "signoff/pending:"
	@cat signoff/pending

bench: $(VENV)/installed
	$(PY) bench/npn.py

# ngspice reads the kit's .spiceinit from the folder it runs in
study-cp-mirror:
	mkdir -p $(BUILD)/studies/cp_mirror
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/cp_mirror/
	cd $(BUILD)/studies/cp_mirror && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/designs/cp/mirror_mismatch.sp > run.log 2>&1
	cd $(BUILD)/studies/cp_mirror && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/designs/cp/mirror_gm.sp > gm.log 2>&1
	grep -E '^(iref|mean_ua|sigma_pct|three_sigma_pct) =' $(BUILD)/studies/cp_mirror/run.log
	grep -E '^(current|gm_over_i)\[' $(BUILD)/studies/cp_mirror/gm.log

study-finger-width:
	mkdir -p $(BUILD)/studies/finger_width
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/finger_width/
	cd $(BUILD)/studies/finger_width && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/designs/ota/finger_width.sp > run.log 2>&1
	grep -E '^(one_finger_na|four_fingers_na|ten_um_times_four_na) =' $(BUILD)/studies/finger_width/run.log

clean:
	rm -rf $(BUILD)
