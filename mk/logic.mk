# Logic bench around the model, and the model's data tables

MODEL_CORNER ?= tt

.PHONY: logic model-params

logic: venv
	$(PYTHON) -m msc.bench logic

# The injection table stays the stand-in of full realignment until the inject bench writes one.
model-params: venv
	$(PYTHON) -m msc.bench ring --corner $(MODEL_CORNER)
	$(PYTHON) -m model.params $(MODEL_CORNER) build/run/ring_$(MODEL_CORNER)/bands.txt
