# mallard-drive

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/md_*.py))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all venv demo schematic layout latchup model test pytest signoff clean

all: test

# Python environment for the tests and the benches' post scripts
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# whole driver at the typical corner: output current, output common mode, THD
demo: venv layout
	signoff sim signoff/mallard_drive.toml drive thd_100k --corner tt -j 2

# top cell with the wire load estimates added before its .ends, for the schematic runs
LOADED := build/spice/mallard_drive.spice
$(LOADED): spice/mallard_drive.spice spice/wire_loads.inc
	@mkdir -p $(@D)
	awk '/^\.include / {$$2 = "../../spice/" $$2} /^\.ends mallard_drive/ {while ((getline line < "spice/wire_loads.inc") > 0) print line} {print}' \
	  spice/mallard_drive.spice > $@

# every bench of the driver on the schematic mirrors, for the README's side-by-side table
BENCHES := $(shell awk '/^\[\[/ {bench = ($$0 == "[[bench]]")} bench && /^name = / {gsub(/"/, "", $$3); print $$3}' signoff/mallard_drive.toml)
schematic: venv layout $(LOADED)
	signoff sim signoff/mallard_drive.toml $(BENCHES) --schematic -D top_schematic=$(LOADED) -j 4 --out build/signoff/schematic

# shortest bench of each block at the crossings of the ranges, schematic, outside CI
# The start-up variants run at the locked corners. iref steps in at 110 us, 100 us after
# the 10 us supply ramp. The drive bench runs on the extracted macro, as in sign-off,
# at the two crossings that bound the transconductance before calibration; there
# function_corners is the row, and function_typical, which judges the typical
# transistors alone, is expected to miss.
.PHONY: crossings
crossings: venv layout $(LOADED)
	@failed=""; \
	echo "== crossings of process, supply, temperature and passives"; \
	signoff sim bench/crossings.toml mirror_n mirror_p idd drive cm_loop startup powerdown wake overstress --schematic -j 3 \
	  -D top_schematic=$(LOADED) \
	  --corner ff_3v0_hot,ss_3v6_cold,tt_wcs,tt_bcs --out build/signoff/crossings || failed="$$failed crossings"; \
	echo "== start-up with a 1 ms supply ramp"; \
	signoff sim bench/crossings.toml startup --schematic -D top_schematic=$(LOADED) -j 3 --corner tt,ss_cold,ff_hot \
	  --at ramp=1m --out build/signoff/crossings.ramp || failed="$$failed ramp"; \
	echo "== start-up with iref 100 us after the supply"; \
	signoff sim bench/crossings.toml startup --schematic -D top_schematic=$(LOADED) -j 3 --corner tt,ss_cold,ff_hot \
	  --at iref_at=110u --out build/signoff/crossings.iref || failed="$$failed iref"; \
	echo "== output current at the ends of the transconductance, extracted macro"; \
	signoff sim bench/crossings.toml drive -j 2 --corner ss_3v0_hot,ff_3v6_cold \
	  --out build/signoff/crossings.gm > build/signoff/crossings.gm.log 2>&1; \
	cat build/signoff/crossings.gm.log; \
	grep -q '^row function_corners, met:' build/signoff/crossings.gm.log \
	  && ! grep '^row ' build/signoff/crossings.gm.log | grep -v '^row function_typical,' | grep -qv ', met:' \
	  || failed="$$failed gm"; \
	if [ -n "$$failed" ]; then echo "crossings missed rows:$$failed"; exit 1; fi

# THD, Gm and current-error sweeps on the model, output impedance sweep on the extracted mirrors, outside CI
.PHONY: sweeps
sweeps: venv layout
	$(PYTHON) bench/sweeps.py

# spread of the differential DC current by mismatch group, schematic, outside CI
.PHONY: dm-shares
dm-shares: venv
	$(PYTHON) bench/dm_shares.py 4

# power-down and wake curves at the three locked corners for the datasheet, outside CI
.PHONY: mode-curves
mode-curves: venv layout
	$(PYTHON) bench/mode_curves.py

# output noise at the three locked corners and supply rejection at tt with 30 mismatch
# samples, extracted macro, curves and record in doc/, outside CI
.PHONY: noise
noise: venv layout
	$(PYTHON) bench/noise_curves.py

# drawn cells, one KLayout script a cell on the shared helpers in layout/draw.py, then the
# macro, which is rebuilt whenever a cell's GDS changes
TOP := build/gds/mallard_drive.gds
layout: $(LAYOUTS) $(TOP)

# The kit's PCell library writes and deletes fixed names in the temporary folder
# each time KLayout starts, so concurrent runs get their own folder.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	@echo "klayout -zz -rd output=$@ -r $<"
	@scratch=$$(mktemp -d); TMPDIR=$$scratch klayout -zz -rd output=$@ -r $<; status=$$?; rm -rf $$scratch; exit $$status

$(TOP): layout/mallard_drive.py layout/lef.py layout/draw.py $(LAYOUTS)
	@mkdir -p build/gds build/lef
	@echo "klayout -zz -rd output=$@ -r $<"
	@scratch=$$(mktemp -d); TMPDIR=$$scratch klayout -zz -rd output=$@ -rd abstract=build/lef/mallard_drive.lef -r $<; status=$$?; rm -rf $$scratch; exit $$status

# LU.b on every drawn cell and the macro, each part of N+Activ held to the rule: the
# kit's deck, which sign-off runs, passes a shape of which any part is within 20 um
latchup: layout
	klayout -zz -rd gds="$(LAYOUTS) $(TOP)" -r layout/latchup.py

# real-number model testbench in Icarus
model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/mallard_drive_tb.vvp model/mallard_drive.sv model/mallard_drive_tb.sv
	vvp -n build/model/mallard_drive_tb.vvp

# md_phase synthesised to the kit's typical standard cells, flat, then converted to a
# subcircuit of the cells' SPICE netlists for the transistor-level benches
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PHASE_SPICE := build/spice/md_phase.spice
.PHONY: phase
phase: $(PHASE_SPICE)

build/rtl/md_phase.v: rtl/md_phase.sv
	@mkdir -p $(@D)
	yosys -q -l build/rtl/md_phase.yosys.log -p "read_liberty -lib $(STDCELL_LIB); \
	  read_slang $< --top md_phase; synth -flatten -top md_phase; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  check -assert; select -assert-none t:sg13g2_dl*; tee -o build/rtl/md_phase.stat stat -liberty $(STDCELL_LIB); \
	  write_verilog -noattr -noexpr $@"

# The netlist must match the RTL before it is converted. async2sync lets the induction
# treat the asynchronous reset as a clocked input.
build/rtl/md_phase.equiv: rtl/md_phase.sv build/rtl/md_phase.v
	yosys -q -l $@.log -p "read_slang rtl/md_phase.sv --top md_phase; proc; rename md_phase gold; design -stash gold; \
	  read_liberty -ignore_miss_func $(STDCELL_LIB); read_verilog build/rtl/md_phase.v; hierarchy -top md_phase; \
	  flatten; rename md_phase gate; design -stash gate; \
	  design -copy-from gold -as gold gold; design -copy-from gate -as gate gate; async2sync; \
	  equiv_make gold gate equiv; hierarchy -top equiv; equiv_simple -seq 5; equiv_induct -seq 5; equiv_status -assert"
	touch $@

$(PHASE_SPICE): build/rtl/md_phase.v build/rtl/md_phase.equiv bench/phase_spice.py
	python3 bench/phase_spice.py $< $@

# the 100 kHz chain at tt with md_phase at transistor level, outside CI (about 25 CPU-minutes)
.PHONY: chain-logic
chain-logic: venv phase
	signoff sim bench/chain_logic.toml chain_logic --corner tt

# md_phase through the kit's stock OpenROAD flow at 32 MHz, routing and both corners' slack
.PHONY: phase-flow
phase-flow:
	SIGNOFF_DIR=$(CURDIR)/build/phase_flow python3 bench/phase_flow.py

# measurement tests, the model testbench, the latch-up check, every sign-off
# configuration, then the open list
# The pytest cases, the model testbench and the latch-up check run beside the
# configurations, and each prints its output when it ends.
test: venv layout
	@$(MAKE) --no-print-directory -j4 --output-sync=target pytest model latchup signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -v tests

# Run every configuration even when one fails, then fail at the end.
# All start together, each with its own temporary folder, and each log is printed
# as its run ends, cells first. The cores are shared out by count so that the
# eight of the machine are not oversubscribed for long and each ngspice run stays
# far inside signoff's time-out of a run; the project's command benches may start
# runs of their own beyond that count. The sine source and the driver carry nearly
# all the CPU and take five and four; the macro and the cells, which end within
# minutes, take one each.
CELL_CONFIGS := $(filter signoff/md_%,$(CONFIGS))
signoff: venv layout
	@mkdir -p build/logs; rm -f build/logs/*.rc; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in mallard_sine) cores=5;; mallard_drive) cores=4;; *) cores=1;; esac; \
	  echo "== signoff run $$config started on $$cores cores"; \
	  ( scratch=$$(mktemp -d); TMPDIR=$$scratch signoff run -j $$cores $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.rc; rm -rf $$scratch ) & \
	done; \
	failed=""; \
	for config in $(CELL_CONFIGS) $(filter-out $(CELL_CONFIGS),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  while [ ! -f build/logs/$$name.rc ]; do sleep 5; done; \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || failed="$$failed $$config"; \
	done; \
	wait; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

clean:
	rm -rf build
