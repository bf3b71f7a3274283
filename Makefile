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
GDS := build/layout/quad.gds
NETLIST := build/extracted/quad_reduced.spice

# The project's virtual environment, where `make setup` or .ci/run made one, comes first
# on PATH, so that signoff's post scripts and model bench find numba and scipy too.
VENV := $(CURDIR)/build/venv
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(VENV)/bin:$(PATH)
endif
PYTHON ?= python3
# one thread a process, as each ngspice run has one: the post scripts' linear algebra
# runs beside as many simulations as there are cores
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
# the klayout module: the machine's own Python, where it is set
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup tb mc test signoff layout extract quad-rc layout-png model clock-tolerance logic flow datasheet clean

setup:
	test -x $(VENV)/bin/python3 || /usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# every bench of cuniq.toml simulates the extracted quad: Magic's netlist of the GDS with
# each transistor's fingers merged into one device (layout/reduce.py)
$(GDS): layout/quad.py
	$(KLAYOUT_PYTHON) layout/quad.py

$(NETLIST): $(GDS) layout/reduce.py
	signoff extract signoff/quad.toml quad
	$(PYTHON) layout/reduce.py build/extracted/quad.spice $(NETLIST)

# nominal runs only: the mismatch samples are make mc's
tb: $(NETLIST)
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(CORNER) $(AT) --samples 0

mc: $(NETLIST)
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) $(AT) --samples $(SAMPLES)

test:
	$(PYTHON) -m pytest -q tests

signoff: $(NETLIST)
	signoff run $(CONFIG)

layout:
	$(KLAYOUT_PYTHON) layout/quad.py

extract: layout
	signoff extract signoff/quad.toml quad
	$(PYTHON) layout/reduce.py build/extracted/quad.spice $(NETLIST)

# the quad bench at ss with the wiring's resistance extracted too (outside CI)
quad-rc: layout
	mkdir -p build/quad-rc
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/quad.toml > build/quad-rc/quad_rc.toml
	grep -q '^parasitics = "rc"$$' build/quad-rc/quad_rc.toml
	signoff sim build/quad-rc/quad_rc.toml quad --corner ss --out build/quad-rc/run

layout-png: layout
	$(KLAYOUT_PYTHON) layout/quad_png.py

model: $(NETLIST)
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --samples 0

# rx over the mismatch samples with the clock at its stated tolerance (outside CI)
clock-tolerance: $(NETLIST)
	signoff sim $(CONFIG) rx -j $(JOBS) --corner $(CORNER) $(AT) \
		--at ck_duty=$(CK_DUTY) --at ck_skew=$(CK_SKEW) --samples $(SAMPLES) --out build/clock-tolerance

# the sequencer: its logic bench in Icarus, and the stock OpenROAD flow
logic:
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py

# the datasheet's tables and plots from a finished sign-off run; LABEL names that run,
# for example LABEL="CI on 1a2b3c4"
RUN ?= build/signoff/cuniq
datasheet:
	test -n "$(LABEL)" || { echo "make datasheet: give LABEL, the run's name" >&2; exit 2; }
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) -m measure.datasheet $(RUN) "$(LABEL)"
	$(PYTHON) -m measure.plots $(RUN) "$(LABEL)"

clean:
	rm -rf build
