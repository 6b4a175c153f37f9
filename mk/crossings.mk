# Ring bench at the crossings of bench/crossings.toml, outside CI

CROSSINGS ?= $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossings.toml)
CROSSINGS_RUN := build/run

# figures against the ring rows of the limits file, one line a condition
define CROSSINGS_SUMMARY
import sys, tomllib
specs = [spec for spec in tomllib.load(open("signoff/msc.limits.toml", "rb"))["spec"] if spec["figure"].startswith("ring.")]
names = [spec["figure"].split(".")[1] for spec in specs]
print(f"{'condition':24s}" + "".join(f"{name:>19s}" for name in names) + "  result")
status = 0
for condition in sys.argv[1:]:
    figures = {}
    for line in open(f"$(CROSSINGS_RUN)/ring_{condition}.txt"):
        key, _, value = line.partition(" = ")
        figures[key.strip()] = float(value) if value else None
    if any(figures.get(name) is None for name in names):
        print(f"{condition:24s} bench failed, see $(CROSSINGS_RUN)/ring_{condition}.txt")
        status = 1
        continue
    met = all(spec.get("min", -1e9) <= figures[name] <= spec.get("max", 1e9) for spec, name in zip(specs, names))
    status |= not met
    print(f"{condition:24s}" + "".join(f"{figures[name]:19.3f}" for name in names) + ("  met" if met else "  FAIL"))
sys.exit(status)
endef
export CROSSINGS_SUMMARY

.PHONY: crossings

# Two benches at a time, each one ngspice process, whatever -j make was given.
crossings: venv
	@mkdir -p $(CROSSINGS_RUN)
	@printf '%s\n' $(CROSSINGS) | xargs -P 2 -I{} sh -c \
		'$(PYTHON) -m msc.bench ring --corner {} > $(CROSSINGS_RUN)/ring_{}.txt 2>&1 || true'
	@$(PYTHON) -c "$$CROSSINGS_SUMMARY" $(CROSSINGS)
