# managed-sampling-clock
PYTHON := build/venv/bin/python
CORNER ?= tt

.PHONY: all rtl rtl-synth venv test pytest signoff lock ring bringup clean

all: venv rtl

rtl: rtl-cosim

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

include mk/rtl.mk
# one file a flow outside the main targets (crossings, logic, ...)
include $(filter-out mk/rtl.mk,$(wildcard mk/*.mk))

# tests
# TEST_EXTRA collects the test targets of the mk/ files
test: all pytest rtl-test rtl-synth rtl-test-gates $(TEST_EXTRA) signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/msc.toml

# closed loop at one corner, outside signoff
lock: all
	$(PYTHON) -m msc.bench loop --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

ring: all
	$(PYTHON) -m msc.bench ring --corner $(CORNER) --plot doc/plots/tuning_$(CORNER).png

bringup: all
	$(PYTHON) -m msc.bringup

clean:
	rm -rf build spec

# the logic must synthesise onto the kit's cells with no latch
rtl-synth: rtl-synth-logic

