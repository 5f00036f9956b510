SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/gleq_pd_pair.sv rtl/gleq_pd.sv

# signoff's post scripts call python3: the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLBACKEND := Agg

.PHONY: all driver test pytest signoff tables cosim venv layout clean crossings logic plots flow model-records probe

all: cosim tables

# the whole driver at typical, with the drawn core in both halves: idle and THD figures, and the spectrum plot
driver: venv cosim layout
	$(SIGNOFF) sim signoff/gleq.toml idle thd --corner tt --samples 0
	$(PYTHON) -m gleq.plots.spectrum build/signoff/gleq.sim.idle+thd --out build/thd_spectrum_tt.png

# what CI runs
test: venv cosim pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the core's short checks overlap the driver's main phase; each
# one's output is printed whole once all have ended, and any that fails fails the target
signoff: venv cosim layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGURATIONS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGURATIONS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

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

# the phase detector's own benches: Verilator against its reference model, and the Icarus reset test
logic:
	sh benches/logic/run.sh

# the datasheet's transistor curves, from the folders of the last whole run (make signoff)
plots: venv
	$(PYTHON) -m gleq.plots.datasheet build/signoff/gleq --out doc
	$(PYTHON) -m gleq.plots.spectrum build/signoff/gleq --out doc/thd_spectrum_tt.png

# the drawn core, from the kit's PCells; always redrawn, since a planted fault patches the script
layout: venv
	$(PYTHON) layout/gleq_core.py --out build/gds/gleq_core.gds

doc/gleq_core_layout.png: layout layout/plot.py
	$(PYTHON) layout/plot.py build/gds/gleq_core.gds --out $@ --width 440 --height 1300

# the phase detectors through the stock OpenROAD flow and the kit's DRC, into build/flow/
flow:
	sh flow/run.sh

doc/gleq_pd_pair_routed.png: flow layout/plot.py | venv
	$(PYTHON) layout/plot.py build/flow/results/ihp-sg13g2/gleq_pd_pair/base/6_final.gds --out $@ \
	  --width 640 --height 640

# Model records outside CI, committed in doc/ with their CSV: THD over frequency and amplitude at each corner
# from that corner's block runs, and 1,000 power-ups of the Iq loop with the tt parameters. Each corner's
# model run also gives its transistor THD beside the model's. Run `make layout` first.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-records: $(foreach corner,$(MODEL_CORNERS),doc/model_thd_$(corner).csv) doc/model_powerup.csv

# the model runs are kept: each takes minutes
.PRECIOUS: build/model/%.json

build/model/%.json: | venv cosim
	$(SIGNOFF) sim signoff/gleq.toml model --corner $* --out build/model/$*
	cp build/model/$*/spec/model/$*/model.json $@

doc/model_thd_%.csv: build/model/%.json gleq/model/sweep.py
	$(PYTHON) -m gleq.model.sweep build/model/$*/spec/model/$* --work build/model/$*/sweep --out $@ \
	  --plot doc/model_thd_$*.png

doc/model_powerup.csv: build/model/tt.json gleq/model/powerup.py gleq/model/quiescent_loop.py
	$(PYTHON) -m gleq.model.powerup $< --runs 1000 --seed 1 --out $@ --plot doc/model_powerup.png

# sizing tables
TABLES := build/tables/mos_tt_27C.npz build/tables/mos_ss_105C.npz build/tables/mos_ss_-40C.npz \
          build/tables/mos_ff_-40C.npz build/tables/inverter_delay.csv

tables: venv $(TABLES)

build/tables/mos_%.npz: gleq/sizing/sweep.py gleq/sizing/kit.py | venv
	$(PYTHON) -m gleq.sizing.sweep --process $(word 1,$(subst _, ,$*)) --temp $(patsubst %C,%,$(word 2,$(subst _, ,$*)))

build/tables/inverter_delay.csv: gleq/sizing/delay.py gleq/sizing/kit.py | venv
	$(PYTHON) -m gleq.sizing.delay

# Crossings with the transistors and the passives at opposite corners, which the sign-off corners can't
# combine: the idle bench as its own deck on the kit's corner libraries, outside signoff. Each name is
# process_res/cap_temp_vdd_vddd; figures in build/crossings/NAME/run.log
CROSSINGS := ss_bcs_105_3.135_1.08 ff_wcs_-40_3.465_1.32
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
LEAVES := $(filter-out cells/gleq.spice cells/gleq_half.spice,$(wildcard cells/*.spice))

crossings: cosim $(foreach name,$(CROSSINGS),build/crossings/$(name)/run.log)

build/crossings/%/run.log: benches/idle.sp benches/driver.inc $(wildcard cells/*.spice) build/cosim/gleq_pd_pair.so
	@set -e; dir=$(@D); mkdir -p $$dir; set -- $(subst _, ,$*); \
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set xtrtol=7' \
	  $(foreach model,mosvar psp103 psp103_nqs r3_cmc,'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$(model).osdi') \
	  > $$dir/.spiceinit; \
	{ echo "* idle at mos $$1, res and cap $$2, $$3 C, vdd $$4 V, vddd $$5 V"; \
	  echo ".lib $(MODELS)/cornerMOShv.lib mos_$$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$$2"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_$$2"; \
	  echo ".option seed=1 method=gear reltol=1e-4"; \
	  echo ".temp $$3"; \
	  $(foreach leaf,$(LEAVES),echo ".include $(CURDIR)/$(leaf)";) \
	  sed -e 's|\$$ROOT|$(CURDIR)|' benches/driver.inc; \
	  sed -e '1d' -e '/^\.include/s|\.\./cells|$(CURDIR)/cells|' -e '/^\.include driver.inc/d' -e '/^\.end$$/d' benches/idle.sp; \
	  echo ".param vdd=$$4 vddd=$$5"; \
	  echo ".end"; } > $$dir/run.sp; \
	cd $$dir && ngspice -b run.sp > run.log 2>&1 || true; \
	tr '\r' '\n' < run.log | grep -E '^(iq_ua|iq_open_ua|vos_mv|p_mw|hold_v) =|Timestep too small'

# a diagnostic: the kit's PSP library wrapped so that ngspice logs runaway iterates (tools/osdi_probe.c, and
# doc/failures.md for its use); no bench or check depends on it
probe: build/probe/psp103_probe.osdi

build/probe/psp103_probe.osdi: tools/osdi_probe.c
	@mkdir -p $(@D)
	gcc -O2 -Wall -shared -fPIC -o $@ $< -ldl -lm

clean:
	rm -rf build
