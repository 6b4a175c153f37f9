# Gen-Adler lock range beside the transient's at one corner, outside CI (doc/genadler.rst)

.PHONY: genadler

genadler: venv
	$(PYTHON) -m msc.genadler_check --corner $(CORNER)
