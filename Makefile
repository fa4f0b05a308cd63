SHELL := /bin/bash
SIGNOFF ?= signoff
# the runs of `make` at tt, one a bench (signoff runs a bench once more for each row's `at` setting)
TYPICAL := gain s11 noise stab wake power pd func model steps law_tone
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := bias stage2 gainctl stage1
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typical crossings stress twotone layout extracted plots datasheet test unit signoff clean FORCE

all: extracted
	@$(MAKE) --no-print-directory -j$(words $(TYPICAL)) typical

# every bench at tt side by side without mismatch samples, each in its own run folder, on the drawn
# blocks' extraction; then the rows at tt with their limits
typical: $(TYPICAL:%=build/typical/%.log)
	@python3 tools/typical_table.py $(TYPICAL:%=build/typical/%)

build/typical/%.log: FORCE
	@mkdir -p build/typical; rm -rf $@ build/typical/$*
	@echo "== signoff sim signoff/barloop.toml $* --corner tt --samples 0"
	@$(SIGNOFF) sim signoff/barloop.toml $* --corner tt --samples 0 --out build/typical/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

FORCE:

# the short benches at the crossings of the specification's ranges on the drawn blocks' extraction,
# three simulations at once, outside CI; a missed row is recorded in doc/crossings.md, not fatal
CROSSING_BENCHES := gain s11 noise stab wake headroom

crossings: extracted
	@rm -rf build/crossings; mkdir -p build/crossings
	@echo "== signoff sim tools/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 3"
	@start=$$(date +%s); \
	$(SIGNOFF) sim tools/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 3 --out build/crossings/run > build/crossings/sim.log 2>&1; \
	echo "exit $$?" >> build/crossings/sim.log; echo $$(( $$(date +%s) - start )) > build/crossings/seconds; \
	echo "$$(cat build/crossings/seconds) s, log in build/crossings/sim.log"
	python3 tools/crossings_table.py $(CROSSING_BENCHES) > doc/crossings.md.part || { rm -f doc/crossings.md.part; exit 1; }
	mv doc/crossings.md.part doc/crossings.md

# the largest-input sweep on the schematic at the cold corners and both ends of each range, outside CI,
# three runs side by side; a failed run stops doc/stress.md
STRESS_CORNERS := ff_cold ss_cold
STRESS_SETTINGS := high_vdd high_0 low_vdd low_0
STRESS_RUNS := $(foreach corner,$(STRESS_CORNERS),$(foreach setting,$(STRESS_SETTINGS),$(corner).$(setting)))
setting_high_vdd := --at rng=1 --at ctl=1
setting_high_0 := --at rng=1 --at ctl=0
setting_low_vdd := --at rng=0 --at ctl=1
setting_low_0 := --at rng=0 --at ctl=0

stress:
	@$(MAKE) --no-print-directory -j3 $(STRESS_RUNS:%=build/stress/%.log)
	python3 tools/stress_table.py $(STRESS_RUNS) > doc/stress.md.part
	mv doc/stress.md.part doc/stress.md

build/stress/%.log: FORCE
	@mkdir -p build/stress; rm -rf $@ build/stress/$*
	@$(SIGNOFF) sim tools/stress.toml stress --schematic --samples 0 -j 1 --corner $(word 1,$(subst ., ,$*)) \
	  $(setting_$(word 2,$(subst ., ,$*))) --out build/stress/$* > $@ 2>&1; echo "exit $$?" >> $@

# the two-tone IIP3 at minimum gain on the drawn blocks' extraction at tt and ss_cold, side by side, then
# the model bench at each corner for the model's IIP3, outside CI; a failed run stops doc/stress.md's
# two-tone section. The model bench runs four simulations of its own, so its runs go one at a time
TWOTONE_CORNERS := tt ss_cold

twotone: extracted
	@$(MAKE) --no-print-directory -j$(words $(TWOTONE_CORNERS)) $(TWOTONE_CORNERS:%=build/twotone/twotone.%.log)
	@$(MAKE) --no-print-directory -j1 $(TWOTONE_CORNERS:%=build/twotone/model.%.log)
	python3 tools/twotone_table.py $(TWOTONE_CORNERS) > doc/stress.md.part
	mv doc/stress.md.part doc/stress.md

build/twotone/twotone.%.log: FORCE
	@mkdir -p build/twotone; rm -rf $@ build/twotone/twotone.$*
	@echo "== signoff sim tools/stress.toml twotone --corner $* --samples 0"
	@$(SIGNOFF) sim tools/stress.toml twotone --samples 0 -j 1 --corner $* --out build/twotone/twotone.$* > $@ 2>&1; echo "exit $$?" >> $@

build/twotone/model.%.log: FORCE
	@mkdir -p build/twotone; rm -rf $@ build/twotone/model.$*
	@echo "== signoff sim signoff/barloop.toml model --corner $* --samples 0"
	@$(SIGNOFF) sim signoff/barloop.toml model --corner $* --samples 0 --out build/twotone/model.$* > $@ 2>&1; echo "exit $$?" >> $@

# the drawn blocks from their Magic scripts, into build/layout
layout:
	@mkdir -p build/layout
	@for b in $(LAYOUTS); do \
	  echo "== magic layout/$$b.tcl"; rm -rf build/layout/$$b; \
	  $(MAGIC) layout/$$b.tcl < /dev/null > build/layout/$$b.log 2>&1 || { cat build/layout/$$b.log; exit 1; }; \
	  test -s build/layout/$$b/$$b.mag -a -s build/layout/$$b/$$b.gds || { cat build/layout/$$b.log; echo "layout/$$b.tcl wrote no layout"; exit 1; }; \
	done

# each drawn block's extraction by signoff (Magic, capacitance only), with the parallel fingers of each
# transistor merged into one instance by tools/merge_fingers.py: the netlists that signoff/barloop.toml
# simulates, which ngspice then evaluates once a transistor instead of once a finger
extracted: layout
	@for b in $(LAYOUTS); do \
	  echo "== signoff extract signoff/$$b.toml $$b"; rm -f build/extracted/$$b.spice build/layout/$$b/$$b.merged.spice; \
	  $(SIGNOFF) extract signoff/$$b.toml $$b > build/layout/$$b.extract.log 2>&1 || { cat build/layout/$$b.extract.log; exit 1; }; \
	  python3 tools/merge_fingers.py build/extracted/$$b.spice build/layout/$$b/$$b.merged.spice || exit 1; \
	done

# the datasheet's layout pictures (doc/layout_*.png), from the built GDS
plots: layout
	@for b in $(LAYOUTS); do $(PYTHON_EXE) tools/layout_plot.py build/layout/$$b/$$b.gds doc/layout_$$b.png || exit 1; done

# the datasheet's curves (doc/datasheet_*.png) and tables (doc/datasheet_tables.md) from the sign-off run in
# RUN, with the freq bench at tt run here on the layouts built here; outside CI
RUN ?= build/signoff/barloop

datasheet: extracted
	@$(PYTHON_EXE) -c "import matplotlib" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	@rm -rf build/signoff/barloop.sim.freq
	$(SIGNOFF) sim tools/datasheet.toml freq --corner tt
	$(PYTHON_EXE) tools/datasheet.py $(RUN) > doc/datasheet_tables.md.part || { rm -f doc/datasheet_tables.md.part; exit 1; }
	mv doc/datasheet_tables.md.part doc/datasheet_tables.md

# CI: the measurement code's tests, the layouts and their merged extractions, then the sign-off, whole,
# on every configuration in signoff/
# the unit tests run beside the sign-off, which leaves a core to spare while its longest runs finish
test: extracted
	@$(MAKE) --no-print-directory -j2 unit signoff

unit:
	python3 -m pytest -q tests

# every configuration runs, side by side, whatever the others give; then each one's log and verdict
# with its time in turn, and the exit status fails if any configuration failed
signoff:
	@mkdir -p build/ci; rm -f build/ci/verdicts build/ci/*.rc build/ci/*.verdict; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( start=$$(date +%s); $(SIGNOFF) run $$c > build/ci/$$n.log 2>&1; rc=$$?; \
	    echo "$$c: $$(tail -n 1 build/ci/$$n.log) (exit $$rc, $$(( $$(date +%s) - start )) s)" > build/ci/$$n.verdict; \
	    echo $$rc > build/ci/$$n.rc ) & \
	done; wait; status=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/ci/$$n.log; \
	  cat build/ci/$$n.verdict >> build/ci/verdicts || status=1; \
	  [ "$$(cat build/ci/$$n.rc)" = 0 ] || status=1; \
	done; \
	echo "== verdicts"; cat build/ci/verdicts; exit $$status

clean:
	rm -rf build
