# Stock OpenROAD flow of the logic outside signoff, and the plot of its routed layout

.PHONY: flow flow-plot

flow: venv
	$(PYTHON) -m msc.bench flow

flow-plot: venv
	$(PYTHON) -m msc.bench flow --plot doc/plots/logic_layout.png
