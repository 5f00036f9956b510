SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/gleq_pd_pair.sv rtl/gleq_pd.sv

# signoff's post scripts call python3: the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLBACKEND := Agg

.PHONY: all driver test pytest signoff tables cosim venv layout clean

all: cosim tables

# the whole driver at typical: idle and THD figures, and the spectrum plot
driver: venv cosim
	$(SIGNOFF) sim signoff/gleq.toml idle thd --corner tt --samples 0
	$(PYTHON) -m gleq.plots.spectrum build/signoff/gleq.sim.idle+thd --out build/thd_spectrum_tt.png

# what CI runs
test: venv cosim pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv cosim layout
	@set -e; for config in $(CONFIGURATIONS); do $(SIGNOFF) run $$config; done

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# phase detectors for d_cosim; vlnggen names its library after the first .v source, and
# with SystemVerilog sources writes .so, so the library is renamed
cosim: build/cosim/gleq_pd_pair.so

build/cosim/gleq_pd_pair.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module gleq_pd_pair -Wall $(addprefix ../../,$(RTL))
	mv build/cosim/.so $@

# the drawn core, from the kit's PCells; always redrawn, since a planted fault patches the script
layout: venv
	$(PYTHON) layout/gleq_core.py --out build/gds/gleq_core.gds

doc/gleq_core_layout.png: layout layout/plot.py
	$(PYTHON) layout/plot.py build/gds/gleq_core.gds --out $@ --width 440 --height 1300

# sizing tables
TABLES := build/tables/mos_tt_27C.npz build/tables/mos_ss_105C.npz build/tables/mos_ss_-40C.npz \
          build/tables/mos_ff_-40C.npz build/tables/inverter_delay.csv

tables: venv $(TABLES)

build/tables/mos_%.npz: gleq/sizing/sweep.py gleq/sizing/kit.py | venv
	$(PYTHON) -m gleq.sizing.sweep --process $(word 1,$(subst _, ,$*)) --temp $(patsubst %C,%,$(word 2,$(subst _, ,$*)))

build/tables/inverter_delay.csv: gleq/sizing/delay.py gleq/sizing/kit.py | venv
	$(PYTHON) -m gleq.sizing.delay

clean:
	rm -rf build
