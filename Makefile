# CUNIQ benches, mismatch run and tests

CONFIG := signoff/cuniq.toml
CORNER ?= tt
VDD ?= 1.5
TEMP ?= 27
SAMPLES ?= 16
BENCHES ?= rx tia match lo quad
JOBS ?= 8
PYTHON ?= python3

.PHONY: tb mc test signoff layout extract model clean

tb:
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

mc:
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples $(SAMPLES)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout extract:
	@echo "make $@: the quad is not drawn yet (listed in signoff/pending)" >&2
	@exit 1

model:
	@echo "make model: the model is not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
