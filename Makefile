# anode-mux build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
BENCHES := $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/anode_mux.toml)

.PHONY: all rtl gates gds flow rules plots datasheet-plots long-scan interface test pytest signoff pending typical crossings clean

all: rtl gates gds

rtl: build/rtl/amux_sequencer.vvp

build/rtl/amux_sequencer.vvp: rtl/amux_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gates: build/rtl/amux_sequencer_gates.cdl

build/rtl/amux_sequencer_gates.v: rtl/amux_sequencer.sv flow/synth_sequencer.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/amux_sequencer_synth.log -c flow/synth_sequencer.tcl

build/rtl/amux_sequencer_gates.cdl: build/rtl/amux_sequencer_gates.v flow/gates_cdl.tcl
	openroad -exit -no_init -no_splash -log build/rtl/amux_sequencer_cdl.log flow/gates_cdl.tcl > /dev/null

# the sequencer through the stock OpenROAD flow, outside all
flow:
	bash flow/run_flow.sh build/flow

# layouts, drawn with the kit's PCells
gds: build/gds/amux_array.gds build/gds/amux_tia.gds build/gds/amux_bias.gds

build/gds/amux_array.gds: layout/amux_array.py layout/drawing.py spice/amux_channel.sp spice/amux_idle.sp
	mkdir -p build/gds
	$(PYTHON_EXE) layout/amux_array.py $@

build/gds/amux_tia.gds: layout/amux_tia.py layout/drawing.py spice/amux_tia.sp
	mkdir -p build/gds
	$(PYTHON_EXE) layout/amux_tia.py $@

build/gds/amux_bias.gds: layout/amux_bias.py layout/drawing.py spice/amux_bias.sp
	mkdir -p build/gds
	$(PYTHON_EXE) layout/amux_bias.py $@

# the layout pictures in doc/, committed, so this is not part of all
plots: gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py build/gds/amux_array.gds doc/amux_array_layout.png 1200
	$(PYTHON_EXE) layout/layout_png.py build/gds/amux_tia.gds doc/amux_tia_layout.png 800
	$(PYTHON_EXE) layout/layout_png.py build/gds/amux_bias.gds doc/amux_bias_layout.png 800

# the datasheet curves in doc/, committed, from whole-circuit runs at tt and the locked corners,
# then the gain over supply and input common mode that the datasheet quotes
datasheet-plots: rtl gds
	signoff sim signoff/anode_mux.toml linearity --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/datasheet/linearity/corners
	signoff sim signoff/anode_mux.toml linearity --corner tt --at temp=-20,0,27,55,85 -j 2 --out build/datasheet/linearity/temperature
	signoff sim signoff/anode_mux.toml settling --corner tt -j 1 --out build/datasheet/settling
	signoff sim signoff/anode_mux.toml noise --corner tt -j 1 --out build/datasheet/noise
	python3 doc/plot_datasheet.py build/datasheet
	signoff sim signoff/anode_mux.toml linearity --corner tt --at vdd=3.0,3.6 -j 2 --out build/datasheet_figures/supply
	signoff sim signoff/anode_mux.toml linearity --corner tt --at cm=-0.3,0.3 -j 2 --out build/datasheet_figures/common_mode

# the front end's side of the mux: the charge that the inputs draw at enable edges at every locked
# corner, and settling at tt and the slow corners with 250 and 280 kOhm in every input leg, the two
# ends of the bracket on the largest source resistance
# then the ADC's side at every locked corner: acquisition after a conversion, VM under a load
# current, wide-band noise
interface: all
	signoff sim benches/interface.toml input_charge --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/interface/input_charge
	signoff sim benches/interface.toml settling --corner tt,ss_cold,ss_hot --at rsource=250000 -j 3 --out build/interface/rsource_250k
	@echo "280 kOhm ends the bracket, so a settling row must miss there at one corner at least"
	signoff sim benches/interface.toml settling --corner tt,ss_cold,ss_hot --at rsource=280000 -j 3 \
	  --out build/interface/rsource_280k; grep -q missed build/interface/rsource_280k/spec/table.md
	signoff sim benches/interface.toml acquisition --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/interface/acquisition
	signoff sim benches/interface.toml vm_load --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/interface/vm_load
	signoff sim benches/interface.toml noise_wide --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/interface/noise_wide

# the project's own measurement of LU.b and the wide-metal spacing
rules: gds
	$(PYTHON_EXE) layout/check_rules.py build/gds/amux_array.gds
	$(PYTHON_EXE) layout/check_rules.py build/gds/amux_tia.gds
	$(PYTHON_EXE) layout/check_rules.py build/gds/amux_bias.gds

# the checks that CI runs
test: all rules pytest signoff pending

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn when both have ended.
signoff: all
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the whole mux at the typical corner, every bench side by side, one ngspice thread each
JOBS ?= $(shell nproc)
typical: all
	@signoff sim signoff/anode_mux.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical; \
	status=$$?; echo; cat build/typical/spec/table.md; \
	if [ $$status -ne 0 ]; then echo "make typical: a row missed or a run failed (table above)"; exit 1; fi; \
	echo "make typical: every bench ran, and no row that binds missed at tt (a missed stretch row is printed above)"

clean:
	rm -rf build

# block benches and the whole-circuit stability and power-down benches once at the crossings outside the locked
# corners, side by side
CROSSINGS := ss_cold,ss_cold_hv,ff_bcs_hot_lv,sf_cold,ss_bcs_cold,ff_wcs_cold
BLOCK_BENCHES := bias_block bias_startup channel_block idle_block level_flip level_powerup tia_loop tia_step linearity stability \
  powerdown
crossings: all
	@signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings; \
	status=$$?; echo; cat build/crossings/spec/table.md; exit $$status

# one second of eight tones through the channel model, fitted at tt, recorded in doc/long_scan.md
# together with the model against three transistor-level frames at tt and ss_cold, and channel 0
# alone at both ends of its range for the crosstalk that the bias lines could carry
LONG_SCAN := build/long_scan
long-scan: all
	signoff sim signoff/anode_mux.toml model --corner tt,ss_cold -j 1 --out $(LONG_SCAN)/model
	signoff sim benches/long_scan.toml scan_frames --corner tt,ss_cold -j 2 --out $(LONG_SCAN)/frames
	signoff sim benches/long_scan.toml scan_lone --corner tt --at lone=0.175,-0.175 -j 2 --out $(LONG_SCAN)/lone
	python3 model/scan.py $(LONG_SCAN)/model/spec/model/tt/model_parameters.json --seconds 1 --seed 1 \
	  --frame $(LONG_SCAN)/model/spec/model/tt/model_parameters.json $(LONG_SCAN)/frames/spec/scan_frames/tt/scan_frames.txt \
	  --frame $(LONG_SCAN)/model/spec/model/ss_cold/model_parameters.json \
	  $(LONG_SCAN)/frames/spec/scan_frames/ss_cold/scan_frames.txt \
	  --lone $(LONG_SCAN)/lone/spec/scan_lone/tt_lone_0.175/scan_frames.txt $(LONG_SCAN)/lone/spec/scan_lone/tt_lone_-0.175/scan_frames.txt \
	  --record doc/long_scan.md
