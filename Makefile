# maeellipticsc

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/filter.toml

.PHONY: setup test response capacitors signoff lock bench blocks crossings plots layout extract layout-plot ota-offset noise cosim-reset logic flow model-response model-sndr corners-report common-mode clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

response: setup extract
	signoff sim $(CONFIG) passband --corner tt
	signoff sim $(CONFIG) stopband --corner tt

capacitors:
	$(PYTHON) -m filtertools.capacitors --write

signoff: setup extract
	signoff run $(CONFIG)

lock:
	signoff lock

# one bench at one corner: make bench BENCH=thd CORNER=ss_hot
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# every block testbench at one corner: make blocks CORNER=ss_hot
# ota_offset, ota_noise and antialias_noise are no benches of the configuration; make ota-offset and make noise run them
BLOCKS := $(filter-out ota_offset ota_noise antialias_noise,$(basename $(notdir $(wildcard benches/blocks/*.sp))))
blocks: setup extract
	@failed=""; for block in $(BLOCKS); do \
		echo "== $$block at $(or $(CORNER),tt)"; \
		signoff sim $(CONFIG) $$block --corner $(or $(CORNER),tt) || failed="$$failed $$block"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed or missed:$$failed"; exit 1; fi

# block testbenches at the corner crossings, outside CI; writes doc/crossings.md
crossings: setup
	$(PYTHON) scripts/crossings.py --run

# datasheet response from the last signoff run
plots: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_response.py --build build/signoff --output doc/response.png

# the OTA cell and the drawn sections, from the kit's device generators, into build/layout, and the
# sections' schematics without their estimated wire loads, which LVS compares against the drawn blocks
layout:
	mkdir -p build/layout build/lvs
	for file in biquad_lq lq_core section1 s1_core; do sed '/^Cw_/d' spice/$$file.spice > build/lvs/$$file.spice; done
	rm -f build/layout/ota.gds build/layout/ota.ports build/layout/biquad_hq.gds build/layout/biquad_lq.gds build/layout/section1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl </dev/null > build/layout/ota.log 2>&1
	grep '^ota' build/layout/ota.log
	test -s build/layout/ota.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad_hq.tcl </dev/null > build/layout/biquad_hq.log 2>&1
	grep '^biquad_hq' build/layout/biquad_hq.log
	test -s build/layout/biquad_hq.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad_lq.tcl </dev/null > build/layout/biquad_lq.log 2>&1
	grep '^biquad_lq' build/layout/biquad_lq.log
	test -s build/layout/biquad_lq.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/section1.tcl </dev/null > build/layout/section1.log 2>&1
	grep '^section1' build/layout/section1.log
	test -s build/layout/section1.gds

# the drawn sections as Magic extracts them, then with their parallel fingers merged into multi-finger devices, into build/extracted
extract: layout
	rm -f build/extracted/biquad_hq.spice build/extracted/biquad_hq_merged.spice
	signoff extract signoff/biquad_hq.toml biquad_hq
	$(PYTHON) -m filtertools.merge_fingers build/extracted/biquad_hq.spice build/extracted/biquad_hq_merged.spice
	rm -f build/extracted/biquad_lq.spice build/extracted/biquad_lq_merged.spice
	signoff extract signoff/biquad_lq.toml biquad_lq
	$(PYTHON) -m filtertools.merge_fingers build/extracted/biquad_lq.spice build/extracted/biquad_lq_merged.spice
	rm -f build/extracted/section1.spice build/extracted/section1_merged.spice
	signoff extract signoff/section1.toml section1
	$(PYTHON) -m filtertools.merge_fingers build/extracted/section1.spice build/extracted/section1_merged.spice

# pictures of the drawn sections and the OTA cell, rendered by KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/biquad_hq.gds --output doc/biquad_hq_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/ota.gds --output doc/ota_layout.png --width 480
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/biquad_lq.gds --output doc/biquad_lq_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/section1.gds --output doc/section1_layout.png --width 480

# offset spread of one OTA over 8 mismatch samples, schematic against the drawn OTA
ota-offset: layout
	signoff extract signoff/biquad_hq.toml
	$(PYTHON) -m filtertools.ota_offset

# in-band output noise from .noise and kT/C at tt, outside CI; writes doc/noise.md and build/noise/noise.json
noise: setup
	$(PYTHON) -m filtertools.noise

# whether d_cosim runs Icarus again after an ngspice reset, outside CI
cosim-reset:
	$(PYTHON) scripts/cosim_reset.py

# trim register testbench around the model, in Icarus, into build/logic
logic:
	$(PYTHON) -m filtertools.logic_bench --out build/logic

# trim register through the stock flow and OpenSTA at the slow and fast corners, into build/flow
flow:
	$(PYTHON) -m filtertools.flow_bench --out build/flow

# the model's 0 to 5 MHz response at typical parameters, outside CI; writes doc/model_response.png and doc/model.md
model-response: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m filtertools.model_report response

# the model's SNDR over a long coherent record, outside CI; noise from build/noise/noise.json when make noise has run
model-sndr: setup noise
	$(PYTHON) -m filtertools.model_report sndr

# the model at every corner with the parameters of the last signoff run's model bench, outside CI; writes doc/corners.md
# make corners-report RUN="the CI run of commit abc1234"
corners-report: setup
	$(PYTHON) -m filtertools.corners_report --run "$(RUN)"

# output common mode at every corner on the last signoff run's netlists, outside CI; writes doc/common_mode.md
common-mode: setup
	$(PYTHON) -m filtertools.common_mode --run "$(RUN)"

clean:
	rm -rf build
