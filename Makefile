# lynstage build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/lynstage.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic model logic-bench test stage signoff layout layout-png flow crossings clean \
	pr-low stage-mismatch model-linearity model-mismatch datasheet

all: logic layout

include Makefile.logic

# real-number model, and the logic bench around it
model:
	$(PYTHON) -m lynstage.model build/model

logic-bench:
	SIGNOFF_DIR=$(abspath build/logic_bench) $(PYTHON) benches/logic.py

# stage at typical, extracted core
stage: logic layout
	signoff sim $(CONFIG) stage --corner tt

test: logic
	$(PYTHON) -m pytest -v tests

signoff: logic layout
	signoff run $(CONFIG)

# drawn blocks, device cells from Magic, placed and wired by klayout.db, LEF by Magic
DRAWN := mdac_core bootsw mdac_switches

layout:
	mkdir -p build/gds/devices
	$(MAGIC) layout/devices.tcl > build/gds/devices/magic.log 2>&1
	$(PYTHON_EXE) layout/mdac_core.py
	$(PYTHON_EXE) layout/bootsw.py
	$(PYTHON_EXE) layout/mdac_switches.py
	mkdir -p build/lef
	DRAWN="$(DRAWN)" $(MAGIC) layout/lef.tcl > build/lef/magic.log 2>&1

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/render.py $$cell || exit 1; done

# logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py --work build/flow

# short benches once at the crossings, outside CI
# Each run has its own folder, so `make -j2 crossings` runs two at once. The
# summary fails when a run could not finish or a row is missed.
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := bootsw settle loop hd3 offset ladder_ron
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
	rm -rf build/logic build/gds build/lef build/model build/logic_bench build/flow

# long records outside CI, each printed into build/records/NAME.log
RECORDS := signoff/records/records.toml

pr-low: logic layout
	mkdir -p build/records
	signoff sim $(RECORDS) stage_pr_low --corner ss_hot --out build/records/pr_low \
	    | tee build/records/pr_low.log

stage-mismatch: logic layout
	mkdir -p build/records
	signoff sim $(RECORDS) stage_mismatch --corner tt,ss_hot --samples 6 -j 6 --out build/records/stage_mismatch \
	    | tee build/records/stage_mismatch.log

model-linearity: logic layout
	mkdir -p build/records
	signoff sim $(RECORDS) model_linearity --corner ss_hot --out build/records/linearity \
	    | tee build/records/linearity.log

model-mismatch: logic layout
	mkdir -p build/records
	signoff sim $(RECORDS) model_mismatch --corner tt,ss_hot --out build/records/mismatch \
	    | tee build/records/mismatch.log

# datasheet plots from the last signoff run and the long records
RUNS ?= build/signoff/lynstage
RECORD_RUNS ?= build/records

datasheet: layout-png
	$(PYTHON) doc/plots.py $(RUNS) $(RECORD_RUNS)
