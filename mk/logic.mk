# Logic bench around the model, and the model's data tables

MODEL_CORNER ?= tt

.PHONY: logic model-params model-params-ring model-params-injection

logic: venv
	$(PYTHON) -m msc.bench logic

model-params: model-params-ring model-params-injection

model-params-ring: venv
	$(PYTHON) -m msc.bench ring --corner $(MODEL_CORNER)
	$(PYTHON) -m model.params ring $(MODEL_CORNER) build/run/ring_$(MODEL_CORNER)/bands.txt

# replaces the stand-in of full realignment with the inject bench's table at N = 16
model-params-injection: venv
	$(PYTHON) -m msc.bench inject --corner $(MODEL_CORNER)
	$(PYTHON) -m model.params injection $(MODEL_CORNER) build/run/inject_$(MODEL_CORNER)/prc_n16.txt
