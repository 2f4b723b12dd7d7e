# lynstage build and checks

PYTHON ?= python3
CONFIG := signoff/lynstage.toml

.PHONY: all logic test stage signoff crossings clean

all: logic

include Makefile.logic

# stage at typical, schematic
stage: logic
	signoff sim $(CONFIG) stage --corner tt

test: logic
	$(PYTHON) -m pytest -v tests

signoff: logic
	signoff run $(CONFIG)

# short benches once at the crossings, outside CI
# Each run has its own folder, so `make -j2 crossings` runs two at once. The
# summary fails when a run could not finish or a row is missed.
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := settle loop hd3 offset ladder_ron
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing.$(corner).$(bench)))

crossings: $(CROSSING_RUNS)
	@echo "== crossings"
	@cat $(foreach run,$(CROSSING_RUNS),build/crossings/$(run:crossing.%=%).status)
	@! grep -qv "^ok " $(foreach run,$(CROSSING_RUNS),build/crossings/$(run:crossing.%=%).status)

crossing.%:
	@mkdir -p build/crossings
	@echo "== $(word 2,$(subst ., ,$*)) at $(word 1,$(subst ., ,$*))"
	@if signoff sim $(CROSSINGS) $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
	    --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; then \
	  if grep "^row " build/crossings/$*.log | grep -qv "^row [^,]*, met"; then result=missed; else result=ok; fi; \
	else result=failed; fi; \
	grep "^row " build/crossings/$*.log | sed "s/^/$$result $*: /" > build/crossings/$*.status; \
	test -s build/crossings/$*.status || echo "failed $*: no row printed" > build/crossings/$*.status; \
	cat build/crossings/$*.status

clean:
	rm -rf build/logic
