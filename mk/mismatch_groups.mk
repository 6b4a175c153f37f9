# Ring frequency over mismatch seeds, grouped netlist against its split, outside CI

.PHONY: mismatch-groups

# two ngspice runs at a time, whatever -j make was given
mismatch-groups: venv
	$(PYTHON) -m msc.mismatch_groups --corner $(CORNER)
