export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

CELLS := $(filter-out hamor_vco_params,$(basename $(notdir $(wildcard cells/hamor_*.tcl))))
GDS := $(CELLS:%=build/gds/%.gds)
LIBRARY := $(wildcard hamor/*.tcl) $(wildcard measure/*.tcl) hamor/extblock.py cells/hamor_vco_params.tcl

.PHONY: all gds table check signoff test core-benches bank-bench noise-method clean
.DELETE_ON_ERROR:

all: table

gds: $(GDS)

# magic exits 0 after a Tcl error, so the log and the GDS decide
build/gds/%.gds: cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	@echo "build $*"
	@HAMOR_CELL=$* HAMOR_MAG=build/mag/$* HAMOR_GDS=$@ $(MAGIC) hamor/build.tcl \
		< /dev/null > build/log/$*.log 2>&1 || { cat build/log/$*.log; rm -f $@; exit 1; }
	@if grep -i error build/log/$*.log; then rm -f $@; exit 1; fi
	@test -s $@ || { echo "$@ was not written"; exit 1; }
	@$(PYTHON) hamor/extblock.py $@ > /dev/null

table: gds
	@$(PYTHON) hamor/cell_table.py $(GDS)

check:
	@mkdir -p build/log
	@$(MAGIC) tests/all.tcl < /dev/null > build/log/tests.log 2>&1; \
		sed -n '/^tcltest /,$$p' build/log/tests.log
	@tail -n 1 build/log/tests.log | grep -q ' 0 failed$$'

# only a verdict passes, so a signoff that stops without one fails the target
SIGNOFF_LOG ?= build/log/signoff.log
VERDICTS := PASS|OPEN$(if $(ONLY),|PARTIAL)

signoff: gds
	@mkdir -p $(dir $(SIGNOFF_LOG))
	@signoff run signoff/hamor.toml $(if $(ONLY),--only $(ONLY)) | tee $(SIGNOFF_LOG)
	@tail -n 1 $(SIGNOFF_LOG) | grep -q -E '^SIGNOFF ($(VERDICTS))( |$$)' || \
		{ echo "signoff: the last line is not SIGNOFF $(subst |, or ,$(VERDICTS))"; exit 1; }

test:
	@status=0; \
	$(MAKE) --no-print-directory check || status=1; \
	$(MAKE) --no-print-directory all || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; echo "tests/misses:"; cat tests/misses; \
	echo; tail -n 1 build/log/tests.log; \
	exit $$status

# the core's benches at schematic level, each corner in its own folder;
# signoff sim exits 1 here because the spec rows wait for hamor_vco, so the figures decide
CORNERS := tt slow_hot slow_cold fast_hot fast_cold
CORE_BENCHES := tune loop_gain capacitance noise startup supply stress
CORE_RUNS := $(foreach bench,$(CORE_BENCHES),$(foreach corner,$(CORNERS),build/core/$(bench).$(corner).out))

CORE_Q80_RUNS := $(foreach bench,noise startup supply stress,build/core/$(bench).q80.out)

core-benches: $(CORE_RUNS) $(CORE_Q80_RUNS)
	@for run in $^; do cat $$run; echo "$$run: $$(tail -n 1 $$run.time)"; done
	@tclsh benches/spread.tcl $(CORNERS:%=build/core/supply.%.out)

build/core/%.out: cells/hamor_core.spice $(wildcard benches/*) $(wildcard models/*) $(wildcard measure/*.tcl)
	@mkdir -p build/core
	@/usr/bin/time -f "%U s user" -o $@.time signoff sim signoff/hamor.toml $(word 1,$(subst ., ,$*)) --schematic \
		--corner $(word 2,$(subst ., ,$*)) --out build/core/sim.$* > $@.log 2>&1 || true
	@grep -q "^$(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)): [a-z0-9_]*=" $@.log || { cat $@.log; exit 1; }
	@sed 's/^/$(subst .,\ ,$*): /' build/core/sim.$*/spec/$(word 1,$(subst ., ,$*))/$(word 2,$(subst ., ,$*))/post.log > $@

# the coil at 80 % of its stated Q, at slow_hot
build/core/%.q80.out: cells/hamor_core.spice $(wildcard benches/*) $(wildcard models/*) $(wildcard measure/*.tcl)
	@mkdir -p build/core
	@/usr/bin/time -f "%U s user" -o $@.time signoff sim signoff/hamor.toml $* --schematic --corner slow_hot --at coil_q_scale=0.8 \
		--out build/core/sim.$*.q80 > $@.log 2>&1 || true
	@grep -q "^$* slow_hot coil_q_scale=0.8: [a-z0-9_]*=" $@.log || { cat $@.log; exit 1; }
	@sed 's/^/$* slow_hot q80: /' build/core/sim.$*.q80/spec/$*/slow_hot_coil_q_scale_0.8/post.log > $@

# the MIM bank on its extracted netlist and on its schematic at the five corners; the
# schematic's Q is the one the core's design assumed
BANK_RUNS := $(CORNERS:%=build/bank/%.out) $(CORNERS:%=build/bank/%.schematic.out)
BANK_INPUTS := cells/hamor_bank.spice benches/bank.sp benches/bank.tcl $(wildcard measure/*.tcl)

bank-bench: $(BANK_RUNS)
	@for run in $^; do cat $$run; echo "$$run: $$(tail -n 1 $$run.time)"; done

build/bank/%.out: build/gds/hamor_bank.gds $(BANK_INPUTS)
	@mkdir -p build/bank
	@/usr/bin/time -f "%e s wall, %U s user" -o $@.time signoff sim signoff/hamor.toml bank \
		--corner $* --out build/bank/sim.$* > $@.log 2>&1 || true
	@grep -q "^bank $*: [a-z0-9_]*=" $@.log || { cat $@.log; exit 1; }
	@sed 's/^/bank $*: /' build/bank/sim.$*/spec/bank/$*/post.log > $@

build/bank/%.schematic.out: $(BANK_INPUTS)
	@mkdir -p build/bank
	@/usr/bin/time -f "%e s wall, %U s user" -o $@.time signoff sim signoff/hamor.toml bank --schematic \
		--corner $* --out build/bank/sim.$*.schematic > $@.log 2>&1 || true
	@grep -q "^bank $*: [a-z0-9_]*=" $@.log || { cat $@.log; exit 1; }
	@sed 's/^/bank $* schematic: /' build/bank/sim.$*.schematic/spec/bank/$*/post.log > $@

# the noise method's checks at tt, outside CI; each long record takes about an hour on one core
METHOD_RUNS := static base gain wide0 wide1 wide2 shaped tone
METHOD_static := noise_static
METHOD_base := noise
METHOD_gain := noise --at noise_gain=10000
METHOD_wide0 := noise --at periods=40000 --at stream=0
METHOD_wide1 := noise --at periods=40000 --at stream=1
METHOD_wide2 := noise --at periods=40000 --at stream=2
METHOD_shaped := noise --at periods=40000 --at shaped_density=100n
METHOD_tone := noise --at periods=6000 --at tone_amplitude=20m

noise-method: $(METHOD_RUNS:%=build/noise_method/%.done)
	@tclsh benches/noise_method.tcl build/noise_method | tee build/noise_method/method.log

build/noise_method/%.done: cells/hamor_core.spice benches/noise.sp benches/noise_static.sp $(wildcard models/*)
	@mkdir -p build/noise_method
	@signoff sim signoff/hamor.toml $(METHOD_$*) --schematic --corner tt --out build/noise_method/$* > build/noise_method/$*.log 2>&1 || true
	@grep -q ": [a-z0-9_]*=-\?[0-9]" build/noise_method/$*.log || { cat build/noise_method/$*.log; exit 1; }
	@touch $@

clean:
	rm -rf build
