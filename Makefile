# CUNIQ benches, mismatch run and tests

CONFIG := signoff/cuniq.toml
CORNER ?= tt
VDD ?= 1.5
TEMP ?= 27
SAMPLES ?= 16
BENCHES ?= rx tia match lo quad
JOBS ?= 8
PYTHON ?= python3
# the klayout module: the machine's own Python, where it is set
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tb mc test signoff layout extract layout-png model clean

tb:
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

mc:
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples $(SAMPLES)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout:
	$(KLAYOUT_PYTHON) layout/quad.py

extract: layout
	signoff extract signoff/quad.toml quad

layout-png: layout
	$(KLAYOUT_PYTHON) layout/quad_png.py

model:
	@echo "make model: the model is not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
