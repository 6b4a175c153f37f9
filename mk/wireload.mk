# Every bench at every corner with doubled wire loads, outside CI

WIRELOAD_BENCHES ?= ring buffer model inject loop
WIRELOAD_CORNERS ?= tt ss_hot ff_cold
WIRELOAD_RUN := build/wireload
WIRELOAD_REFERENCE ?= build/signoff/msc

.PHONY: wire-load

# One signoff sim at a time, cheapest bench first. A failed run stays in the table as missing figures,
# so the loop goes on past it.
wire-load: all
	@mkdir -p $(WIRELOAD_RUN)
	@for bench in $(WIRELOAD_BENCHES); do for corner in $(WIRELOAD_CORNERS); do \
		echo "signoff sim $$bench at $$corner, wire_scale = 2"; \
		signoff sim signoff/msc.toml $$bench --corner $$corner --at wire_scale=2 -j 1 \
			--out $(WIRELOAD_RUN)/$${bench}_$$corner > $(WIRELOAD_RUN)/$${bench}_$$corner.txt 2>&1 || true; \
	done; done
	$(PYTHON) -m msc.wireload --runs $(WIRELOAD_RUN) --reference $(WIRELOAD_REFERENCE) --out doc/wire_load.rst
