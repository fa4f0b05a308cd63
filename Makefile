# Barloop: `make` runs every bench at typical and prints the table; `make test` is what CI runs.
SIGNOFF ?= signoff
BENCHES := gain s11 noise stab wake power pd func
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical test unit signoff clean

all: typical

# one bench at a time at tt, as while designing; then the rows at tt with their limits
typical:
	@for b in $(BENCHES); do $(SIGNOFF) sim signoff/barloop.toml $$b --corner tt || exit 1; done
	@python3 tools/typical_table.py $(BENCHES)

# CI: the measurement code's tests, then the sign-off, whole, on every configuration in signoff/
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build
