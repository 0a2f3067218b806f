CONFIG := signoff/alcora.toml
PDK_ROOT ?= /opt/pdk
BENCHES := xfmr buffer vvar_buffer bias vco tune startup noise bank settle settle_cold band_step prescaler prescaler_sweep logic model closed_loop flow
COPY = rm -rf $(1) && mkdir -p $(1) && git ls-files | tar -cT - | tar -xC $(1)

.PHONY: spice qvco-search qvco-plane qvco-k qmodel-fit qvco-mismatch test typical signoff sweep startup-step settle-step lead-effect crossings layout layout-png model-fit model-sweep plots settle-long band-step-long closed-loop

# what the tests and plots import goes into a virtual environment under build/, because a
# distribution's own python3 refuses pip installs into it
PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PIP = $(PYTHON) -m pip install -q --disable-pip-version-check

$(PYTHON):
	$(PYTHON3) -m venv $(VENV)

# the transformer pair is generated from the single transformer
spice:
	python3 spice/xfmr_pair.py

test: $(PYTHON)
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PIP) pytest
	$(PYTHON) -m pytest -q tests

# whole circuit at typical, every bench
typical: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# code 3 over vtune 0.1 to 1.1 V at each corner
sweep: layout
	signoff sim benches/studies.toml sweep --corner tt,slow,fast --out build/sweep

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSINGS := fast_hot_low,fast_cold_high,slow_hot,slow_passives_low,fast_passives_high
crossings: layout
	signoff sim benches/crossings.toml xfmr buffer vvar_buffer bias vco tune startup prescaler_sweep --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# t90 at a 4 ps and a 2 ps maximum step, same two mismatch samples at slow
startup-step: layout
	$(call COPY,build/copy/step)
	sed -i 's/^tran 4p 102n 0 4p/tran 2p 102n 0 2p/' build/copy/step/benches/startup.sp
	grep -q '^tran 2p 102n 0 2p' build/copy/step/benches/startup.sp
	signoff sim $(CONFIG) startup --corner slow --samples 2 --out build/step_4ps
	$(MAKE) -C build/copy/step layout
	cd build/copy/step && signoff sim $(CONFIG) startup --corner slow --samples 2 --out ../../step_2ps

# the settling bench at its 8 ps step and at 4 ps, at slow and fast
settle-step: layout
	$(call COPY,build/copy/settle_step)
	sed -i 's/^tran 8p \(524\|58\)n 0 8p/tran 4p \1n 0 4p/' build/copy/settle_step/benches/settle.sp
	test $$(grep -c '^tran 4p' build/copy/settle_step/benches/settle.sp) -eq 2
	signoff sim $(CONFIG) settle --corner slow,fast --samples 0 -j 2 --out build/settle_8ps
	$(MAKE) -C build/copy/settle_step layout
	cd build/copy/settle_step && signoff sim $(CONFIG) settle --corner slow,fast --samples 0 -j 2 --out ../../settle_4ps

# clock at tt with the transformer's leads and with them shorted
lead-effect: layout
	$(call COPY,build/copy/lead)
	sed -i 's/^\(l\(drain\|source\)_[pn] [a-z_]* [a-z_]*\) 50p/\1 1f/' build/copy/lead/spice/alcora_xfmr.spice
	test $$(grep -c ' 1f$$' build/copy/lead/spice/alcora_xfmr.spice) -eq 4
	signoff sim $(CONFIG) vco --corner tt --samples 0 --out build/lead_with
	$(MAKE) -C build/copy/lead layout
	cd build/copy/lead && signoff sim $(CONFIG) vco --corner tt --samples 0 --out ../../lead_without

# the settling run at tt carried on to 2 us after en, at band codes 3 and 0
settle-long: layout
	$(call COPY,build/copy/long)
	sed -i 's/^tran 8p 524n 0 8p/tran 8p 2004n 0 8p/' build/copy/long/benches/settle.sp
	grep -q '^tran 8p 2004n 0 8p' build/copy/long/benches/settle.sp
	$(MAKE) -C build/copy/long layout
	cd build/copy/long && signoff sim $(CONFIG) settle --corner tt --samples 0 --out ../../settle_long

# the band changes at slow held 1 us each, to show that the bench's reference 180 to 200 ns
# after a change has settled
band-step-long: layout
	$(call COPY,build/copy/band)
	sed -i -e 's/260n/1060n/g; s/260.1n/1060.1n/g; s/460n/2060n/g; s/460.1n/2060.1n/g' \
		-e 's/660n/3060n/g; s/660.1n/3060.1n/g; s/^tran 8p 860n 0 8p/tran 8p 4060n 0 8p/' build/copy/band/benches/band_step.sp
	grep -q '^tran 8p 4060n 0 8p' build/copy/band/benches/band_step.sp
	$(MAKE) -C build/copy/band layout
	cd build/copy/band && signoff sim $(CONFIG) band_step --corner slow --samples 0 --out ../../band_step_long
	python3 benches/measure.py band_step_windows --dir build/band_step_long/spec/band_step/slow

# the search through d_cosim around the whole circuit at three targets and three corners, each
# corner's targets and model codes in benches/closed_loop.py; CI runs the middle target at tt
closed-loop: layout
	signoff sim benches/studies.toml closed_loop_all --corner tt,slow,fast --samples 0 -j 2 --out build/closed_loop

# model parameters at each corner, fitted and compared on the extracted core
model-fit: layout
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 2 --out build/model

# the model over the whole tuning plane and the supply range, with each corner's parameters
model-sweep:
	@for corner in tt slow fast; do \
		test -s build/model/spec/model/$$corner/parameters.csv || { echo "no $$corner parameters, run make model-fit"; exit 1; }; \
		echo "$$corner:"; python3 model/sweep.py build/model/spec/model/$$corner/parameters.csv build/model_sweep/$$corner || exit 1; \
	done

# the pair's tuning plane at each corner, every code at Vtune 0.1, 0.6 and 1.1 V, on the extracted pair
qvco-plane: layout
	signoff sim benches/qvco_studies.toml qvco_plane --corner tt,slow,fast --samples 0 --out build/qvco_plane

# the pair's phase and amplitude at tt over the coupling k between its transformers
qvco-k: layout
	signoff sim benches/qvco_studies.toml qvco_k --corner tt --samples 0 --out build/qvco_k

# the pair's model parameters at each corner, fitted and compared on the pair's own runs
qmodel-fit: layout
	signoff sim signoff/alcora_qvco.toml qmodel --corner tt,slow,fast --samples 0 --out build/qmodel

# the band-select search on the pair's fitted plane at each corner, with the single core's
# boundaries unchanged; needs make qmodel-fit and make model-fit
qvco-search:
	@for corner in tt slow fast; do \
		test -s build/qmodel/spec/qmodel/$$corner/parameters.csv || { echo "no $$corner pair fit, run make qmodel-fit"; exit 1; }; \
		test -s build/model/spec/model/$$corner/parameters.csv || { echo "no $$corner fit, run make model-fit"; exit 1; }; \
		mkdir -p build/qvco_search/$$corner; \
		python3 model/pair_plane.py build/qmodel/spec/qmodel/$$corner/parameters.csv \
			build/model/spec/model/$$corner/parameters.csv build/qvco_search/$$corner/parameters.csv || exit 1; \
	done
	python3 rtl/search.py --fits 'build/qvco_search/{corner}/parameters.csv' --out build/qvco_search

# the pair's 20 mismatch samples at slow, for the phase histogram
qvco-mismatch: layout
	signoff sim signoff/alcora_qvco.toml qvco_mismatch --corner slow --out build/qvco_mismatch

# datasheet plots from the model runs; matplotlib is fetched on first use, because a fresh machine lacks it
plots: $(PYTHON)
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PIP) matplotlib
	$(PYTHON) doc/plots.py build/model build/model_sweep doc
	$(PYTHON) doc/qvco_histogram.py build/qvco_mismatch/spec/qvco_mismatch doc/qvco_phase_histogram.png

signoff: layout
	signoff run $(CONFIG)

# the core cell, drawn by Magic from the kit's generators into build/layout/alcora_core.gds, and
# the quadrature pair, two of its instances with their coupling, into build/layout/alcora_qcore.gds
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/alcora_core.gds build/layout/alcora_qcore.gds
	$(MAGIC) layout/alcora_core.tcl </dev/null
	test -s build/layout/alcora_core.gds
	$(MAGIC) layout/alcora_qcore.tcl </dev/null
	test -s build/layout/alcora_qcore.gds

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/alcora_core.gds -rd png=doc/alcora_core_layout.png
	klayout -zz -r layout/png.py -rd gds=build/layout/alcora_qcore.gds -rd png=doc/alcora_qcore_layout.png -rd width=640

# the band-select search through OpenROAD-flow-scripts, built afresh under FLOW_WORK, because
# ORFS does not rebuild after a change to flow/; make lvs fails as installed, so the flow stops at finish
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= build/flow
FLOW_CORES ?= 2
FLOW_RTL ?= $(wildcard rtl/*.sv)

.PHONY: flow
flow:
	test -n "$(FLOW_RTL)"
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	$(MAKE) -C $(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) VERILOG_FILES="$(abspath $(FLOW_RTL))" finish
