# Phase-domain model runs outside CI, one corner at a time (CORNER=tt by default)

.PHONY: ppv jitter duty model-bench

# PPV, pulse current and the Gen-Adler lock range against the transient (doc/genadler.rst)
ppv: all
	$(PYTHON) -m msc.ppv --corner $(CORNER) --transient --plot doc/plots/ppv_$(CORNER).png

# random jitter by source, an estimate from .noise and the ISF (doc/jitter.rst)
jitter: all
	$(PYTHON) -m msc.jitter --corner $(CORNER) --plot doc/plots/phase_noise_$(CORNER).png

# duty cycle at the ADC load over the mismatch seeds
duty: all
	$(PYTHON) -m msc.bench buffer --corner $(CORNER) --plot doc/plots/duty_$(CORNER).png

# block runs, then lock time, step hold, tracking bandwidth (and jitter at tt)
model-bench: all
	$(PYTHON) -m msc.bench model --corner $(CORNER)
