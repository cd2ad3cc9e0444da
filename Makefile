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

CENTROID_CELLS := npn_1x8 npn_4x32 npn_9x72 npn_16x128 npn_25x200 npn_1x8_cb
NPN_CELLS := $(CENTROID_CELLS) npn_1x7_plain
# the 1:1 mirrors, the w2p005 and w3p005 pairs and ring_vss_20p005_15p005 are the smallest cases of sizes on odd
# multiples of the grid and of the kit's shortest gate (doc/primitives.md, Drawing grid)
RING_CELLS := ring_vss ring_vdd ring_vss_20p005_15p005
MIRROR_CELLS := mirror_pmos_1_1_2_w4_l1 mirror_nmos_1_4_w2_l2 mirror_nmos_2_1_1_w0p5_l0p13 mirror_nmos_1_1_w2_l1p005 mirror_nmos_1_1_w2_l0p13
PAIR_CENTROID_CELLS := pair_nmos_abba_4_w2_l1 pair_nmos_quad_2_w1_l0p13 pair_pmos_quad_4_w2_l2 pair_nmos_quad_2_w2p005_l2p005
PAIR_CELLS := $(PAIR_CENTROID_CELLS) pair_pmos_abab_3_w4_l0p5 pair_nmos_abab_3_w3p005_l0p515
RES_CELLS := res_rppd_5k_12_t3 res_rppd_2k_2_5
CAP_RING_CELLS := cap_cmim_16_100f cap_cmim_16_1_3_100f cap_cmim_100_3_2_90f
CAP_BARE_CELLS := cap_cmim_9_938p87f_bare
CAP_CELLS := $(CAP_RING_CELLS) $(CAP_BARE_CELLS)
MOS_CELLS := mos_pmos_4_w10_l2
PRIMS := $(NPN_CELLS) $(RING_CELLS) $(MIRROR_CELLS) $(PAIR_CELLS) $(RES_CELLS) $(CAP_CELLS) $(MOS_CELLS)
OTA_CELLS := ota_a1 ota_a2
GROUP_CELLS := bandgap_npn bandgap_res bandgap_src bandgap_copy

.PHONY: prims ota ota-pictures groups group-pictures check-groups bandgap test unit check-geometry check-rules signoff trim-table study-ota-null bench study-cp-mirror study-finger-width hand-model bandgap-ib vref-plot study-npn-mc study-noise mc study-mirror-mc study-offsets study-switch-ron startup-check study-crossings clean

prims: $(PRIMS:%=$(BUILD)/%.gds)

ota: $(OTA_CELLS:%=$(BUILD)/%.gds)

groups: $(GROUP_CELLS:%=$(BUILD)/%.gds)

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
$(BUILD)/npn_25x200.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --units 25 --out $(BUILD)
$(BUILD)/npn_1x8_cb.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:8 --centroid --tie --out $(BUILD)
$(BUILD)/npn_1x7_plain.gds: $(VENV)/installed
	$(LUC) prim npn --ratio 1:7 --out $(BUILD)
$(BUILD)/ring_vss.gds: $(VENV)/installed
	$(LUC) prim ring --net VSS --box 0,0,20,20 --out $(BUILD)
$(BUILD)/ring_vdd.gds: $(VENV)/installed
	$(LUC) prim ring --net VDD --box 0,0,20,20 --out $(BUILD)
$(BUILD)/ring_vss_20p005_15p005.gds: $(VENV)/installed
	$(LUC) prim ring --net VSS --box 0,0,20.005,15.005 --name ring_vss_20p005_15p005 --out $(BUILD)

$(BUILD)/mirror_pmos_1_1_2_w4_l1.gds: $(VENV)/installed
	$(LUC) prim mirror --dev sg13_lv_pmos --w 4 --l 1 --ratio 1:1:2 --dummies 1 --out $(BUILD)
$(BUILD)/mirror_nmos_1_4_w2_l2.gds: $(VENV)/installed
	$(LUC) prim mirror --dev sg13_lv_nmos --w 2 --l 2 --ratio 1:4 --dummies 2 --out $(BUILD)
$(BUILD)/mirror_nmos_2_1_1_w0p5_l0p13.gds: $(VENV)/installed
	$(LUC) prim mirror --dev sg13_lv_nmos --w 0.5 --l 0.13 --ratio 2:1:1 --dummies 0 --out $(BUILD)
$(BUILD)/mirror_nmos_1_1_w2_l1p005.gds: $(VENV)/installed
	$(LUC) prim mirror --dev sg13_lv_nmos --w 2 --l 1.005 --ratio 1:1 --out $(BUILD)
$(BUILD)/mirror_nmos_1_1_w2_l0p13.gds: $(VENV)/installed
	$(LUC) prim mirror --dev sg13_lv_nmos --w 2 --l 0.13 --ratio 1:1 --out $(BUILD)
$(BUILD)/pair_nmos_abba_4_w2_l1.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_nmos --w 2 --l 1 --fingers 4 --style abba --out $(BUILD)
$(BUILD)/pair_pmos_abab_3_w4_l0p5.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_pmos --w 4 --l 0.5 --fingers 3 --style abab --dummies 2 --out $(BUILD)
$(BUILD)/pair_nmos_quad_2_w1_l0p13.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_nmos --w 1 --l 0.13 --fingers 2 --style quad --dummies 0 --out $(BUILD)
$(BUILD)/pair_pmos_quad_4_w2_l2.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_pmos --w 2 --l 2 --fingers 4 --style quad --dummies 1 --out $(BUILD)
$(BUILD)/pair_nmos_abab_3_w3p005_l0p515.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_nmos --w 3.005 --l 0.515 --fingers 3 --style abab --out $(BUILD)
$(BUILD)/pair_nmos_quad_2_w2p005_l2p005.gds: $(VENV)/installed
	$(LUC) prim pair --dev sg13_lv_nmos --w 2.005 --l 2.005 --fingers 2 --style quad --out $(BUILD)
$(BUILD)/res_rppd_5k_12_t3.gds: $(VENV)/installed
	$(LUC) prim res --dev rppd --unit 5k --series 12 --trim 3 --out $(BUILD)
$(BUILD)/res_rppd_2k_2_5.gds: $(VENV)/installed
	$(LUC) prim res --dev rppd --unit 2k --resistors 2:5 --out $(BUILD)
$(BUILD)/cap_cmim_16_100f.gds: $(VENV)/installed
	$(LUC) prim cap --dev cap_cmim --units 16 --out $(BUILD)
$(BUILD)/cap_cmim_16_1_3_100f.gds: $(VENV)/installed
	$(LUC) prim cap --dev cap_cmim --units 16 --ratio 1:3 --out $(BUILD)
$(BUILD)/cap_cmim_100_3_2_90f.gds: $(VENV)/installed
	$(LUC) prim cap --dev cap_cmim --units 100 --ratio 3:2 --unit 90f --out $(BUILD)
$(BUILD)/cap_cmim_9_938p87f_bare.gds: $(VENV)/installed
	$(LUC) prim cap --dev cap_cmim --units 9 --unit 938.87f --no-dummies --out $(BUILD)
$(BUILD)/mos_pmos_4_w10_l2.gds: $(VENV)/installed
	$(LUC) prim mos --dev sg13_lv_pmos --w 10 --l 2 --fingers 4 --out $(BUILD)

$(BUILD)/ota_%.gds: designs/ota/layout.py $(VENV)/installed
	$(PY) designs/ota/layout.py ota_$* --out $(BUILD)

$(BUILD)/bandgap_%.gds: designs/bandgap/groups.py designs/bandgap/bandgap_res.toml $(VENV)/installed
	$(PY) designs/bandgap/groups.py bandgap_$* --out $(BUILD)

check-geometry: prims
	for cell in $(CENTROID_CELLS); do $(LUC) check npn $(BUILD)/$$cell.gds; done
	$(LUC) check ring $(BUILD)/ring_vss.gds --box 0,0,20,20 --net VSS
	$(LUC) check ring $(BUILD)/ring_vdd.gds --box 0,0,20,20 --net VDD
	$(LUC) check ring $(BUILD)/ring_vss_20p005_15p005.gds --box 0,0,20.005,15.005 --net VSS
	for cell in $(MIRROR_CELLS); do $(LUC) check mirror $(BUILD)/$$cell.gds; done
	for cell in $(PAIR_CENTROID_CELLS); do $(LUC) check pair $(BUILD)/$$cell.gds; done
	for cell in $(RES_CELLS); do $(LUC) check res $(BUILD)/$$cell.gds; done
	for cell in $(CAP_RING_CELLS); do $(LUC) check cap $(BUILD)/$$cell.gds; done
	for cell in $(CAP_BARE_CELLS); do $(LUC) check cap $(BUILD)/$$cell.gds --bare; done
	$(LUC) check grid $(PRIMS:%=$(BUILD)/%.gds)

# margins to LU.b and the wide-metal spacing rules on every primitive cell, both amplifiers and the groups
check-rules: prims ota groups
	$(LUC) check rules $(PRIMS:%=$(BUILD)/%.gds) $(OTA_CELLS:%=$(BUILD)/%.gds) $(GROUP_CELLS:%=$(BUILD)/%.gds)

# the bandgap's groups: the npn centroid, dummies and guard ring, the resistor centroids and the mirror rows
check-groups: groups
	$(LUC) check npn $(BUILD)/bandgap_npn.gds --q1 VSS_Q1 --q2 VE2
	$(LUC) check res $(BUILD)/bandgap_res.gds --resistor R1=VE2,VSS_R1 --resistor R2=VREF,VSS_R2 --resistor R4=VR4,VSS \
	  --resistor RS4=VDD,VS4 --resistor RS5=VDD,VS5
	$(LUC) check mirror $(BUILD)/bandgap_src.gds --reference VX2 --outputs VX1,VREF,IPTAT,NB,DET
	$(LUC) check mirror $(BUILD)/bandgap_copy.gds --reference VR4 --outputs VREF
	$(LUC) check ring $(BUILD)/bandgap_src.gds --net VDD
	$(LUC) check ring $(BUILD)/bandgap_copy.gds --net VDD

unit: $(VENV)/installed
	$(PY) -m pytest -q

signoff: prims
	signoff run signoff/primitives.toml

# the bandgap has no top cell yet, so its sign-off holds the schematic to the rows; the amplifiers and the
# groups have their layouts
bandgap: prims ota groups
	signoff run signoff/bandgap.toml

trim-table:
	signoff sim signoff/bandgap.toml trim --schematic --at temp=27
	signoff sim signoff/bandgap.toml tc_codes --schematic

study-ota-null:
	signoff sim signoff/bandgap.toml null --schematic

# the pictures of doc/ota.md, rendered from the amplifiers' GDS with the kit's layer colours
ota-pictures: ota
	for cell in $(OTA_CELLS); do $(PY) designs/picture.py $(BUILD)/$$cell.gds doc/figures/$$cell.png; done

# the pictures of doc/bandgap_layout.md, rendered in the same way from the groups' GDS
group-pictures: groups
	$(PY) designs/picture.py $(BUILD)/bandgap_npn.gds doc/figures/bandgap_npn.png --width 900 --height 900
	$(PY) designs/picture.py $(BUILD)/bandgap_res.gds doc/figures/bandgap_res.png --width 1600 --height 220
	$(PY) designs/picture.py $(BUILD)/bandgap_src.gds doc/figures/bandgap_src.png --width 1600 --height 260
	$(PY) designs/picture.py $(BUILD)/bandgap_copy.gds doc/figures/bandgap_copy.png --width 1400 --height 320

test: prims unit check-geometry check-groups check-rules signoff bandgap
	@echo "signoff/pending:"
	@cat signoff/pending

bench: $(VENV)/installed
	$(PY) bench/npn.py

# the hand model's table, and its comparison with ngspice at tt
hand-model: $(VENV)/installed
	$(PY) -m lucprim.model.hand --compare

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

# the start-up at tt as a plain transient with no uic and no nodeset, against the startup bench
startup-check:
	mkdir -p $(BUILD)/studies/startup_check
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/startup_check/
	cd $(BUILD)/studies/startup_check && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/designs/bandgap/startup_check.sp > run.log 2>&1
	grep -E '^(vdd_start_v|vbp_start_v|vref_final_mv|settle_us) *=' $(BUILD)/studies/startup_check/run.log

# the base-current variant on every bench of the plain block; its runs go to build/signoff/bandgap-ib
bandgap-ib: $(VENV)/installed
	signoff run signoff/bandgap.toml -D variant=ib --only spec

# the npn pair alone, 200 fixed-seed samples, against the plan's 13.3 mV/sqrt(n)
study-npn-mc:
	mkdir -p $(BUILD)/studies/npn_mc
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/npn_mc/
	cd $(BUILD)/studies/npn_mc && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/designs/bandgap/npn_mc.sp > run.log 2>&1
	$(PYTHON) designs/bandgap/npn_mc_report.py $(BUILD)/studies/npn_mc/run.log

# VREF noise against gate area: the 100 kOhm resistor hand check through the study's own reading of
# ngspice's noise totals, then every variant of noise_study.py on the noise, loop and tc benches at three
# corners, with the committed netlist's noise by device group at tt
NOISE_CORES ?= 3

study-noise:
	mkdir -p $(BUILD)/noise_study/resistor
	rm -f $(BUILD)/noise_study/resistor/noise_totals.raw
	cd $(BUILD)/noise_study/resistor && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/designs/bandgap/noise_resistor.sp > run.log 2>&1
	grep -E '^(vn_uvrms|expected_uvrms) =' $(BUILD)/noise_study/resistor/run.log
	$(PYTHON) designs/bandgap/noise_study.py groups --table $(BUILD)/noise_study/resistor
	$(PYTHON) designs/bandgap/noise_study.py variants --cores $(NOISE_CORES)

# The codes are those that the tc bench chooses at 27 C at each corner. They must be
# changed here when it chooses others, as the vref_temp bench does not search.
VREF_TEMP_CONFIG ?= signoff/bandgap.toml
VREF_TEMP_CODES := tt=4 slow_cold_low=3 fast_hot_high=4

vref-plot: $(VENV)/installed
	for pair in $(VREF_TEMP_CODES); do \
	  corner=$${pair%=*}; code=$${pair#*=}; \
	  signoff sim $(VREF_TEMP_CONFIG) vref_temp --schematic --corner $$corner --out $(BUILD)/vref_temp/$$corner \
	    --at b0=$$((code & 1)) --at b1=$$((code >> 1 & 1)) --at b2=$$((code >> 2 & 1)) || exit 1; \
	done
	$(PY) designs/bandgap/plot_vref_temp.py --out doc/figures/bandgap_vref_temp.png \
	  $(foreach pair,$(VREF_TEMP_CODES),--corner $(word 1,$(subst =, ,$(pair))) $(BUILD)/vref_temp/$(word 1,$(subst =, ,$(pair)))/spec/vref_temp/*/vref_temp.dat)

# mismatch study at tt, N fixed-seed samples of the mc and tc benches
# The runs have their own folders, so that trim-table and other runs of the config without --out
# neither empty nor lock them.
N ?= 300
MC_CORES ?= 4
MC_OUT := $(BUILD)/mc

mc: $(VENV)/installed
	signoff sim signoff/bandgap.toml mc --schematic --corner tt --samples $(N) -j $(MC_CORES) --out $(MC_OUT)/mc
	signoff sim signoff/bandgap.toml tc --schematic --corner tt --samples $(N) -j $(MC_CORES) --out $(MC_OUT)/tc
	$(PY) designs/bandgap/mc_report.py --samples $(N) --mc $(MC_OUT)/mc/spec/mc --tc $(MC_OUT)/tc/spec/tc \
	  --figure doc/figures/bandgap_mc.png

# the mirror bench over fixed-seed mismatch samples at tt, against a hand estimate from the kit's mismatch parameters
MIRROR_N ?= 200

study-mirror-mc: prims
	signoff sim signoff/primitives.toml mirror --corner tt --samples $(MIRROR_N) -j $(MC_CORES) --out $(BUILD)/studies/mirror_mc
	$(PY) designs/mos/mirror_mc_report.py --bench $(BUILD)/studies/mirror_mc/spec/mirror --samples $(MIRROR_N) --cells $(BUILD)

# A1's and A2's offsets and the MP5 to MP4 ratio over fixed-seed mismatch samples at tt, against hand estimates
# from the kit's mismatch parameters
OFFSETS_N ?= 300

study-offsets: $(VENV)/installed
	signoff sim signoff/bandgap.toml offsets --schematic --corner tt --samples $(OFFSETS_N) -j $(MC_CORES) --out $(BUILD)/studies/offsets
	$(PY) designs/bandgap/offsets_report.py --bench $(BUILD)/studies/offsets/spec/offsets --samples $(OFFSETS_N) --netlist designs/bandgap/bandgap.spice

# the trim switch's on-resistance at the three corners, behind SWITCH_RON_WIDTH in lucprim.prims.res
SWITCH_CORNERS := tt:mos_tt:27:1.2 slow_cold_low:mos_ss:-40:1.08 fast_hot_high:mos_ff:125:1.32

study-switch-ron:
	for corner in $(SWITCH_CORNERS); do \
	  IFS=: read -r name library temperature supply <<< "$$corner"; \
	  folder=$(BUILD)/studies/switch_ron/$$name; mkdir -p $$folder; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	  printf '.lib cornerMOSlv.lib %s\n.temp %s\n.param vg=%s\n' $$library $$temperature $$supply > $$folder/corner.inc; \
	  (cd $$folder && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/designs/res/switch_ron.sp > run.log 2>&1) || exit 1; \
	  echo "$$name $$(grep -E '^ron_width_ohm_um =' $$folder/run.log)"; \
	done

# the shortest benches of the plain block at the crossings of the specification's ranges that the
# three sign-off corners leave out, run once outside CI
CROSSING_CORES ?= 2

study-crossings:
	signoff sim designs/bandgap/crossings.toml op line startup startup_dead loop tc --schematic \
	  --corner ss_fast_passives,ff_slow_passives,slow_cold_high,fast_hot_low,fast_mos_slow_hbt,sf,fs \
	  -j $(CROSSING_CORES) --out $(BUILD)/studies/crossings

clean:
	rm -rf $(BUILD)
