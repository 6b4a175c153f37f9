# Duty cycle over the twenty-die mismatch population at one corner (CORNER=tt by default), outside CI

.PHONY: duty-population

duty-population: venv
	$(PYTHON) -m msc.buffer --corner $(CORNER)
