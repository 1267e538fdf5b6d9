# BOAS build and test targets

SHELL := /bin/bash
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COSIM := $(ROOT)/build/cosim

.PHONY: run cosim layout test test-logic test-own signoff-run clean records untrimmed_record sign_mismatch_record \
	first_valid_after_range overload_record crossed_corners model_dies threshold_codes \
	column_curve plots

# the channel at typical, with its decisions
run: cosim
	signoff sim signoff/boas.toml function --corner tt --out build/run
	@grep "decision:" build/run/spec/function/tt/run.log

# what CI runs: every build, the project's own tests, the whole sign-off, and the open items
test: cosim layout test-logic test-own signoff-run

# d_cosim libraries
# vlnggen names the library after its first .v source, so the top is passed through a link of that
# name. Its link exports every Verilator symbol, and two such libraries in one ngspice process bind to one
# another's model code, so the objects are linked again with nothing but Cosim_setup exported.
STIM_PARTS   := $(addprefix bench/lib/stim_,pkg.sv watchdog.sv trim_search.sv threshold_search.sv sign_cases.sv \
	function_cases.sv column_cases.sv power_cases.sv run_cases.sv power_up_cases.sv range.sv runner.sv)
STIM_BENCHES := offset sign function column power run power_up

cosim: $(COSIM)/boas_seq.so $(STIM_BENCHES:%=$(COSIM)/stim_%.so)

define vlnggen
	rm -rf $(COSIM)/$(1).d
	mkdir -p $(COSIM)/$(1).d
	ln -s $(ROOT)/$(2) $(COSIM)/$(1).d/$(1).v
	cd $(COSIM)/$(1).d && ngspice vlnggen -- --top-module $(basename $(notdir $(2))) $(3) $(1).v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM)/$(1).d/$(1).so || { cat $(COSIM)/$(1).d/vlnggen.log; exit 1; }
	printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > $(COSIM)/$(1).d/exports.map
	cd $(COSIM)/$(1).d/$(1)_obj_dir && g++ --shared -Wl,--version-script=../exports.map \
		verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a -pthread -lpthread -o $(COSIM)/$(1).so.new \
		&& mv $(COSIM)/$(1).so.new $(COSIM)/$(1).so
endef

$(COSIM)/boas_seq.so: rtl/boas_seq.sv bench/lib/boas_seq_vec.sv
	$(call vlnggen,boas_seq,bench/lib/boas_seq_vec.sv,$(ROOT)/rtl/boas_seq.sv)

# stimulus, one library a bench; its three output vectors must reach d_cosim in declaration order
$(COSIM)/stim_%.so: bench/lib/stim_%.sv $(STIM_PARTS)
	$(call vlnggen,stim_$*,bench/lib/stim_$*.sv,$(addprefix $(ROOT)/,$(STIM_PARTS)))
	test "$$(grep -o 'outputs_[abc]' $(COSIM)/stim_$*.d/stim_$*_obj_dir/outputs.h | tr -d '\n')" \
		= outputs_aoutputs_boutputs_c || { rm -f $@; echo "stim_$*: output vectors out of order"; exit 1; }

# logic tests: sequencer and stimulus in Icarus, then the cosimulation in ngspice
test-logic: cosim
	bash tests/logic/run.sh

# measurement fragments of the benches
test-own:
	python3 tests/run_tests.py tests/bench
	python3 -m unittest discover -s tests/model
	python3 -m unittest discover -s tests/flow
	bash bench/logic/icarus_test.sh

# drawn blocks, each by its Magic script from the project root
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	test -f $@ || { cat build/layout/$*.log; echo "$<: no $@"; exit 1; }

# Every configuration in signoff/, one after the other, since each run takes every core. Only SIGNOFF
# PASS is signed off. SIGNOFF OPEN exits 0 with every failing item in signoff/pending, which is printed
# whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff-run: cosim layout
	status=0; for config in $(CONFIGS); do \
		echo "--- signoff run $$config"; signoff run $$config || status=$$?; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

# records: sweeps too long for CI, each a signoff sim on bench/records.toml, whose rows carry the
# project's own limits; every line is kept in build/records/NAME.txt, failures too
RECORDS := bench/records.toml
RECORD   = mkdir -p build/records && set -o pipefail && signoff sim $(RECORDS)
CROSSED := ss_cold_lowrc,ff_hot_lowvdd_highrc,tt_lowrc,tt_highrc

records: untrimmed_record sign_mismatch_record first_valid_after_range overload_record crossed_corners model_dies \
	threshold_codes column_curve

untrimmed_record: cosim
	$(RECORD) untrimmed_low untrimmed_high --corner tt --samples 20 --out build/records/$@ | tee build/records/$@.txt

sign_mismatch_record: cosim
	$(RECORD) sign_low sign_high --corner tt --samples 6 --out build/records/$@ | tee build/records/$@.txt

first_valid_after_range: cosim
	$(RECORD) function --corner ss --samples 3 --out build/records/$@ | tee build/records/$@.txt

overload_record: cosim
	$(RECORD) function --corner tt,ss,ff --samples 0 --out build/records/$@ | tee build/records/$@.txt

# the channel model on 200 dies, with the front end and DAC of 20 mismatch samples at five conditions
model_dies:
	$(RECORD) model_blocks --corner tt --samples 20 --out build/records/$@ | tee build/records/$@_blocks.txt
	python3 model/dies.py build/records/$@ build/records/$@/dies | tee build/records/$@.txt

# the datasheet's curves of threshold against trim code and of column voltage against current
threshold_codes: cosim
	$(RECORD) threshold_code_low threshold_code_high --corner tt --samples 0 --out build/records/$@ \
		| tee build/records/$@.txt

column_curve:
	$(RECORD) column_curve --corner tt,ss,ff --samples 0 --out build/records/$@ | tee build/records/$@.txt

# the datasheet's plots, from the records above, the drawn layouts and the last whole signoff run
plots: layout
	python3 doc/plots/make_plots.py build doc/plots

# the shortest bench of each block, the clamp loops and the VRST buffer, once at each crossed corner
CROSSED_BENCHES := clamp_tail loop_low loop_high mirror_tau trimdac_settle integrator_reset_high integrator_run_low \
	integrator_run_high vrst_loop catch_levels \
	latch_decision

crossed_corners:
	$(RECORD) $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/records/$@ | tee build/records/$@.txt

clean:
	rm -rf build
