# Ring period after a band change with the bank plates tied to their nodes, and floating or held on copies, one corner (CORNER=tt by default), outside CI

.PHONY: plate-drift

plate-drift: venv
	$(PYTHON) -m msc.plate_drift --corner $(CORNER) --plot doc/plots/plate_drift.png
