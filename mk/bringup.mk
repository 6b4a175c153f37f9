# C bring-up code, its library for the ctypes shim and its run against the RTL and the model

BRINGUP_CC ?= gcc
BRINGUP_CFLAGS := -std=c99 -O2 -Wall -Wextra -Werror -fPIC
BRINGUP_BUILD := build/sw
BRINGUP_LIBRARY := $(BRINGUP_BUILD)/libmsc_bringup.so

.PHONY: bringup-code bringup-code-test

TEST_EXTRA += bringup-code-test

bringup-code: $(BRINGUP_LIBRARY)

$(BRINGUP_LIBRARY): sw/msc_bringup.c sw/msc_bringup.h
	@mkdir -p $(@D)
	$(BRINGUP_CC) $(BRINGUP_CFLAGS) -shared -o $@ sw/msc_bringup.c

bringup-code-test: venv $(BRINGUP_LIBRARY)
	$(PYTHON) tests/bringup/run.py
