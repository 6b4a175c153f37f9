# Ring period after a band change with floating bank plates and with plate holds on a copy, one corner (CORNER=tt by default), outside CI

.PHONY: plate-drift

plate-drift: venv
	$(PYTHON) -m msc.plate_drift --corner $(CORNER) --plot doc/plots/plate_drift.png
