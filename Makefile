PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -m gibladder cells)
BENCHES := tap_delay ron mirror_ratio pair_offset capacitance taps ref_pulses latch_words latch_delta latch_ladder \
	settling vtc_linearity ramp_memory ramp_top gain_range comparator_delay comparator_kickback comparator_offset \
	offset_sweep offset_steps offset_kick
MISMATCH_BENCHES := mirror_ratio pair_offset taps ref_pulses latch_delta comparator_offset offset_sweep offset_steps
NOT_DRAWN := gibladder/layout_check.py gibladder/benches/% gibladder/converter/%  # no view depends on them
SOURCES := $(filter-out $(NOT_DRAWN),$(wildcard gibladder/*.py gibladder/*/*.py))

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all views figures study test clean
all: $(SPICE) $(GDS) $(LEF)

build/spice/%.spice: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m gibladder spice $* > $@.tmp && mv $@.tmp $@

# The kit's PCell library preprocesses its code into fixed file names under the temporary folder and
# deletes them after loading, so two klayout runs at once must not share that folder.
build/gds/%.gds build/gds/%.matched.json build/lef/%.lef &: $(SOURCES)
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r gibladder/draw.py -rd cell=$* -rd gds=build/gds/$*.gds -rd lef=build/lef/$*.lef

# copies of the small views that are committed and held equal by signoff's rebuilt check
views: all
	@mkdir -p views/spice views/lef
	cp $(SPICE) views/spice/
	cp $(LEF) views/lef/

# cell benches on the extracted netlists, one corner at a time (signoff sim shares a run folder per bench)
figures: all
	@mkdir -p build/figures
	for bench in $(BENCHES); do for corner in tt ss ff; do \
		rm -f build/figures/$$bench-$$corner.post; \
		signoff sim signoff/pulse_adc.toml $$bench --corner $$corner > build/figures/$$bench-$$corner.txt || exit 1; \
		cat build/figures/$$bench-$$corner.txt; \
		post=build/signoff/pulse_adc.sim.$$bench/spec/$$bench/$$corner/post.log; \
		if [ -f $$post ]; then cp $$post build/figures/$$bench-$$corner.post; fi; \
	done; done
	signoff sim signoff/pulse_adc.toml latch_cold --corner ss --at temp=-40 > build/figures/latch_cold-ss-cold.txt || exit 1
	cat build/figures/latch_cold-ss-cold.txt
	signoff sim signoff/pulse_adc.toml ramp_top --corner ss --at temp=-40 --at window=2.57e-9 > build/figures/ramp_top-ss-cold.txt || exit 1
	cat build/figures/ramp_top-ss-cold.txt
	for bench in $(MISMATCH_BENCHES); do \
		signoff sim signoff/pulse_adc.toml $$bench --corner tt --samples 40 > build/figures/$$bench-mismatch.txt || exit 1; \
		cat build/figures/$$bench-mismatch.txt; \
	done
	$(PYTHON) -m gibladder widest build/figures/taps-mismatch.txt 'tap_error_[0-9]+_ppm'
	$(MAKE) study

# characterisation records from the benches' post outputs that figures keeps (the summary line of signoff sim
# shortens a long list of figures), then the model study that reads them
study:
	$(PYTHON) -m gibladder.converter.characterise --figures build/figures --commit $$(git describe --always --dirty --abbrev=7)
	$(PYTHON) -m gibladder study > doc/model_study.rst.tmp && mv doc/model_study.rst.tmp doc/model_study.rst

test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m gibladder.layout_check $(GDS)
	$(PYTHON) -m gibladder.converter.decoder_check
	signoff run signoff/pulse_adc.toml

clean:
	rm -rf build
