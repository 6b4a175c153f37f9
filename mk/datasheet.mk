# Figure table of the datasheet from a sign-off run, outside CI (doc/datasheet.rst)

VALUES ?= build/signoff/msc/spec/values.csv
RUN ?=

.PHONY: datasheet

datasheet: venv
	$(PYTHON) -m msc.datasheet --values $(VALUES) --run "$(RUN)" --output doc/datasheet_figures.rst
