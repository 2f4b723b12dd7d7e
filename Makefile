# lynstage build and checks

PYTHON ?= python3
CONFIG := signoff/lynstage.toml

.PHONY: all logic test stage signoff clean

all: logic

include Makefile.logic

# stage at typical, schematic
stage: logic
	signoff sim $(CONFIG) stage --corner tt

test: logic
	$(PYTHON) -m pytest -v tests

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build/logic
