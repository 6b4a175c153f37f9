# The loop bench's population of dies over twenty mismatch seeds at one corner (CORNER=tt by default),
# outside CI; DIES sets another count

DIES ?= 20

.PHONY: population

population: venv
	$(PYTHON) -m msc.loop --corner $(CORNER) --dies $(DIES)
