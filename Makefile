export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

CELLS := $(filter-out hamor_vco_params,$(basename $(notdir $(wildcard cells/hamor_*.tcl))))
GDS := $(CELLS:%=build/gds/%.gds)
LIBRARY := $(wildcard hamor/*.tcl) hamor/extblock.py cells/hamor_vco_params.tcl

.PHONY: all gds table check signoff test core-benches clean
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

signoff: gds
	@signoff run signoff/hamor.toml | tee build/log/signoff.log
	@! tail -n 1 build/log/signoff.log | grep -q '^SIGNOFF \(FAIL\|ERROR\)'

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
CORE_BENCHES := tune loop_gain capacitance
CORE_RUNS := $(foreach bench,$(CORE_BENCHES),$(foreach corner,$(CORNERS),build/core/$(bench).$(corner).out))

core-benches: $(CORE_RUNS)
	@cat $^

build/core/%.out: cells/hamor_core.spice $(wildcard benches/*) $(wildcard models/*) $(wildcard measure/*.tcl)
	@mkdir -p build/core
	@signoff sim signoff/hamor.toml $(word 1,$(subst ., ,$*)) --schematic \
		--corner $(word 2,$(subst ., ,$*)) --out build/core/sim.$* > $@.log 2>&1 || true
	@grep -q "^$(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)): [a-z0-9_]*=" $@.log || { cat $@.log; exit 1; }
	@sed 's/^/$(subst .,\ ,$*): /' build/core/sim.$*/spec/$(word 1,$(subst ., ,$*))/$(word 2,$(subst ., ,$*))/post.log > $@

clean:
	rm -rf build
