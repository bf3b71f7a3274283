# CUNIQ benches, mismatch run and tests

CONFIG := signoff/cuniq.toml
CORNER ?= tt
# the corner's own rail and temperature unless given
VDD ?=
TEMP ?=
AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
SAMPLES ?= 16
CK_DUTY ?= 0.5025
CK_SKEW ?= 8e-12
BENCHES ?= rx tia match lo quad model image
JOBS ?= 8
PYTHON ?= python3
# the klayout module: the machine's own Python, where it is set
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: tb mc test signoff layout extract layout-png model clock-tolerance logic flow clean

tb:
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(CORNER) $(AT)

mc:
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) $(AT) --samples $(SAMPLES)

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
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --samples 0

# rx over the mismatch samples with the clock at its stated tolerance (outside CI)
clock-tolerance:
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) $(AT) \
		--at ck_duty=$(CK_DUTY) --at ck_skew=$(CK_SKEW) --samples $(SAMPLES) --out build/clock-tolerance

# the sequencer: its logic bench in Icarus, and the stock OpenROAD flow
logic:
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
