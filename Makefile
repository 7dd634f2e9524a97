CONFIG ?= signoff/crest_pipe.toml
CORNER ?= tt
BENCH ?= settle
VINCM ?= 0.6
SEED ?= 11
# corner: MOS, resistor and capacitor sections, temperature, supply
SWING_CORNERS = tt:tt:typ:27:1.2 ss_hot:ss:wcs:105:1.08 ss_cold:ss:wcs:-40:1.08 ff_cold:ff:bcs:-40:1.32
CROSSING_BENCHES = settle ota_loop cmfb_start boot_start cmp_offset ladder_check

.PHONY: help ramp sine model engine flow power picture mismatch ron cm swing crossings sim layout test unit signoff pending clean

help: ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/'

ramp: ## whole transistor converter through the 128-step ramp at CORNER
	signoff sim $(CONFIG) adc_ramp --corner $(CORNER)

# signoff sim exits 1 here, because the ramp's rows find no err_lsb_max in a
# sine run, so the bench's own figures decide: it prints them only once every
# chunk has converted and the record has been analysed.
sine: ## whole transistor converter through a -1 dBFS coherent sine at bin 61 of 128 at CORNER (a recorded run)
	mkdir -p build
	ADC_RAMP_INPUT=sine signoff sim $(CONFIG) adc_ramp --corner $(CORNER) --out build/sine_$(CORNER) | tee build/sine_$(CORNER).log
	grep -q '^sine_sndr_db = ' build/sine_$(CORNER)/spec/adc_ramp/$(CORNER)/command.log

model: ## the real-number model with the engine at CORNER, from block simulations of the stage cells
	signoff sim $(CONFIG) model --corner $(CORNER)

engine: ## the start-up engine's testbench around the model, its reset test and its flow
	signoff sim $(CONFIG) engine engine_reset engine_flow

flow: ## the engine through the stock OpenROAD flow into build/flow
	bash flow/run.sh

mismatch: ## the ramp at tt with one fixed mismatch draw (SEED), every stage fitted in the converter (a recorded run)
	mkdir -p build
	ADC_RAMP_SEED=$(SEED) signoff sim $(CONFIG) adc_ramp --corner tt --out build/mismatch | tee build/mismatch.log

ron: ## on-resistance and stress of every switch type (a recorded run, corners set in the deck)
	mkdir -p build/ron && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/ron/
	cd build/ron && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/switch_ron.sp | tee switch_ron.log

cm: ## residue common mode of stages 1 to 4 at tt (a recorded run; VINCM sets the input common mode)
	mkdir -p build/cm && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cm/
	sed -e 's/^.param vincm=.*/.param vincm=$(VINCM)/' -e 's|\.\./spice/|$(CURDIR)/spice/|' benches/residue_cm.sp > build/cm/residue_cm.sp
	cd build/cm && PDK=ihp-sg13g2 ngspice -b residue_cm.sp | grep -a '_mv =' | tee residue_cm.log

swing: ## stage-1 OTA's residue linearity in its amplify configuration at four corners (a recorded run)
	mkdir -p build/swing && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/swing/
	for c in $(SWING_CORNERS); do set -- $$(echo $$c | tr : ' '); \
	sed -e "s/mos_tt/mos_$$2/" -e "s/dio_tt/dio_$$2/" -e "s/cap_typ/cap_$$3/" -e "s/res_typ/res_$$3/" \
	    -e "s/^\.temp .*/.temp $$4/" -e "s/^\.param vdd=.*/.param vdd=$$5/" -e 's|\.\./spice/|$(CURDIR)/spice/|' \
	    benches/ota_swing.sp > build/swing/ota_swing_$$1.sp; \
	(cd build/swing && echo "corner $$1" && { PDK=ihp-sg13g2 ngspice -b ota_swing_$$1.sp > ota_swing_$$1.log 2>&1; \
	    status=$$?; grep -a -E '^(residue|closed)|rror|_(db|mv|v) =' ota_swing_$$1.log; exit $$status; }) \
	    || exit 1; done | tee build/swing/ota_swing.log; test $$(grep -c '^corner ' build/swing/ota_swing.log) -eq 4

crossings: ## each block's shortest bench where the ranges cross (a recorded run, corners in signoff/crossings.toml)
	mkdir -p build
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/crossings | tee build/crossings.log

sim: ## one bench (BENCH) at one corner (CORNER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout: ## draw the stage-1 slice into build/stage1.gds (and its leaf cells beside it)
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stage1.py

test: unit signoff pending ## everything that CI runs

unit: ## tests of the measurement code
	python3 -m pytest -q tests

# The drawn stage 1 is judged beside the converter and its report follows the
# converter's. It runs at the same priority: at a lower one, its settle runs
# starved behind the converter's benches until they timed out.
signoff: layout ## every bench at every corner against the specification, and the drawn stage 1
	signoff run signoff/stage1.toml > build/stage1_signoff.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); converter=$$?; \
	wait $$drawn; stage1=$$?; cat build/stage1_signoff.log; \
	test $$converter -eq 0 -a $$stage1 -eq 0

pending: ## rows, cells and faults not met or not built yet
	@echo "signoff/pending:"
	@cat signoff/pending

clean: ## remove simulation output
	rm -rf build

picture: layout ## the drawn stage-1 slice as doc/plots/stage1_layout.png
	$(PYTHON_EXE) layout/picture.py

power: ## power of each block of the whole converter at tt (a recorded run)
	mkdir -p build/power && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/power/
	sed -e 's|\.\./spice/|$(CURDIR)/spice/|' benches/power_blocks.sp > build/power/power_blocks.sp
	cd build/power && PDK=ihp-sg13g2 ngspice -b power_blocks.sp > power_blocks.log 2>&1; status=$$?; \
	    grep -a -E '_mw =|rror' power_blocks.log | tee power.txt; test $$status -eq 0 -a $$(grep -c '_mw =' power.txt) -eq 13
