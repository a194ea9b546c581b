PYTHON_VERSION ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/pll.toml
CORNER ?= tt
BENCHES := transformer vco_tune vco_drift vco_pn quad tspc pfd pump bias off model loop reset logic flow
SIM = . $(VENV)/bin/activate && $(SIGNOFF) sim $(CONFIG)

.PHONY: all venv tables loop test unit signoff pending plots phase-noise-plot loop-behavioural gain-step settle-run settle-runs vco-pn-bands vco-pn-linearity loop-fine-step devices gds layout layout-plot $(addprefix bench-,$(BENCHES)) clean

all: loop

$(VENV)/.done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

tables: venv
	$(PY) sizing/make_tables.py build/tables

# main job: the closed loop at typical and its lock transient (LOCK_PLOT=doc/lock_transient.png renews the datasheet's)
LOCK_PLOT ?= build/lock_transient.png
loop: venv layout
	$(SIM) loop --corner $(CORNER)
	$(PY) tools/plots.py lock build/signoff/pll.sim.loop/spec/loop/$(CORNER)/phase_error.csv $(LOCK_PLOT) \
		"loop bench at $(CORNER), schematic with extracted quad_gen, commit $$(git rev-parse --short HEAD)"

$(addprefix bench-,$(BENCHES)): bench-%: venv layout
	$(SIM) $* --corner $(CORNER)

loop-behavioural: venv
	$(PY) benches/loop.py --behavioural

# the oscillator's gain against time at a 20 mV step of vctrl, band 7 at 0.90 V (two 4 us runs, about 33 CPU-minutes each)
gain-step: venv layout
	$(SIM) vco_tune --corner $(CORNER)
	$(PY) tools/gain_step.py build/signoff/pll.sim.vco_tune/spec/vco_tune/$(CORNER) --band 7 --vctrl 0.90

# a tuning point run long from the tuning bench's settled start, against the bench's own reading (BAND, VCTRL in volts
# or low or high for the window's ends, STOP_NS; 1 us is about 15 CPU-minutes)
BAND ?= 7
VCTRL ?= 0.90
STOP_NS ?= 1000
settle-run: venv layout
	$(SIM) vco_tune --corner $(CORNER)
	$(PY) tools/settle_run.py build/signoff/pll.sim.vco_tune/spec/vco_tune/$(CORNER) --band $(BAND) --vctrl $(VCTRL) \
		--stop-ns $(STOP_NS) --dir build/settle_run/$(CORNER)_band$(BAND)_$(VCTRL)

# the rows' worst points: the bottom of band 15 at ff_cold (osc_low), the top of band 0 at ss_hot (osc_high), and
# band 7 at 0.90 V at tt (500 ns)
settle-runs:
	$(MAKE) settle-run CORNER=ff_cold BAND=15 VCTRL=low
	$(MAKE) settle-run CORNER=ss_hot BAND=0 VCTRL=high
	$(MAKE) settle-run CORNER=tt BAND=7 VCTRL=0.90 STOP_NS=500

# phase noise estimate in every band at vdd/2, tt (16 estimates of about 2 CPU-minutes each, two bands a run)
PN_BAND_PAIRS := 0-1 2-3 4-5 6-7 8-9 10-11 12-13 14-15
vco-pn-bands: venv layout
	. $(VENV)/bin/activate && for bands in $(PN_BAND_PAIRS); do \
		PN_SWEEP=bands PN_BANDS=$$bands $(SIGNOFF) sim $(CONFIG) vco_pn --corner tt --out build/vco_pn_bands/$$bands || exit 1; \
	done
	$(PY) benches/vco_pn.py --merge build/vco_pn_bands.csv $(foreach bands,$(PN_BAND_PAIRS),build/vco_pn_bands/$(bands)/spec/vco_pn/tt/bands.csv)

# the ISF at the kick charge against half of it, in the corner's lock band
vco-pn-linearity: venv layout
	. $(VENV)/bin/activate && PN_SWEEP=linearity $(SIGNOFF) sim $(CONFIG) vco_pn --corner $(CORNER) --out build/vco_pn_linearity

# one phase's phase noise by source at tt from the model bench (about 7 CPU-minutes)
phase-noise-plot: venv layout
	$(SIM) model --corner tt
	$(PY) tools/plots.py phase-noise build/signoff/pll.sim.model/spec/model/tt/phase_noise.csv doc/phase_noise.png \
		"model bench at tt, schematic with extracted quad_gen, commit $$(git rev-parse --short HEAD)"

# the loop at tt at half the bench's time step, from the cells and header of make loop's run (about 40 CPU-minutes)
LOOP_RUN := build/signoff/pll.sim.loop/spec/loop/tt
loop-fine-step: venv layout
	$(SIM) loop --corner tt
	$(PY) benches/loop.py --netlist $(LOOP_RUN)/cells.spice --header $(LOOP_RUN)/header.spice --dir build/loop_fine_step \
		--time-step-ps 2.5

tuning-plot: venv layout
	$(SIM) vco_tune --corner $(CORNER)
	$(PY) tools/plots.py tuning build/signoff/pll.sim.vco_tune/spec/vco_tune/$(CORNER)/tuning.csv doc/tuning_curves.png

# layout: the kit's device cells from Magic, placed and wired by the quadrature generator's script
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICES := build/layout/devices

$(DEVICES)/.done: layout/devices.tcl
	mkdir -p $(DEVICES)
	cd $(DEVICES) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/devices.tcl > magic.log 2>&1
	touch $@

devices: $(DEVICES)/.done

gds: venv devices
	$(PY) layout/quad_gen.py $(DEVICES) build/gds

# Magic's extraction with each transistor's fingers joined again, which the benches simulate
layout: gds
	$(SIGNOFF) extract layout/extract.toml quad_gen
	$(PY) layout/merge_fingers.py build/extracted/quad_gen.spice build/extracted/quad_gen_merged.spice

layout-plot: layout
	$$PYTHON_EXE tools/layout_png.py build/gds/quad_gen.gds doc/quad_gen_layout.png --width 600 \
		--title "quad_gen as drawn, commit $$(git rev-parse --short HEAD)"

# tests: known-answer tests, then the whole sign-off
test: unit signoff

unit: venv
	$(PY) -m pytest tests -q

# the drawn quadrature generator first, then the whole PLL, which simulates its extraction; both always run
signoff: venv layout
	. $(VENV)/bin/activate; status=0; \
	$(SIGNOFF) run signoff/quad_gen.toml $(if $(JOBS),-j $(JOBS)) || status=1; \
	$(SIGNOFF) run $(CONFIG) $(if $(JOBS),-j $(JOBS)) || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
