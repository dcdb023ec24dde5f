# TWIBA build, sign-off and tests

CELLS := fbnet chopper_in ota chopper_out cmfb bias ripple_filter
RELEASE2_CELLS := bias2 fbnet2 driver rrl ripple_filter2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(patsubst benches/%.sp,%,$(wildcard benches/*.sp benches/release2/*.sp))
CORNER ?= tt
SIGNOFF_FLAGS ?=

SCHEMATICS := $(foreach cell,$(CELLS) $(RELEASE2_CELLS),xschem/$(cell).sch)
WIRELOADS := $(foreach cell,$(CELLS) $(RELEASE2_CELLS),wireload/$(cell).txt)
NETLISTS := $(foreach cell,$(CELLS) $(RELEASE2_CELLS),build/sim/$(cell).spice)
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_SCRIPTS))
PICTURES := $(patsubst layout/%.tcl,layout/%.png,$(LAYOUT_SCRIPTS))

.PHONY: all netlists layout layout-png signoff test unit sim crossings model-records datasheet-plots tools clean

all: signoff

# TOOLS
tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: no sky130A kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v xschem >/dev/null || { echo "error: xschem is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not installed"; exit 1; }
	@command -v tclsh >/dev/null || { echo "error: tclsh is not installed"; exit 1; }
	@command -v magic >/dev/null || { echo "error: magic is not installed"; exit 1; }
	@command -v netgen >/dev/null || { echo "error: netgen is not installed"; exit 1; }
	@command -v klayout >/dev/null || { echo "error: klayout is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not installed"; exit 1; }
	@command -v vvp >/dev/null || { echo "error: vvp is not installed"; exit 1; }
	@command -v verilator >/dev/null || { echo "error: verilator is not installed"; exit 1; }

# NETLISTS
netlists: tools $(NETLISTS)

build/sim/%.spice: xschem/%.sch xschem/%.sym wireload/%.txt scripts/netlist.tcl
	@mkdir -p $$HOME/.xschem
	tclsh scripts/netlist.tcl $*

# LAYOUT
# Magic exits 0 even when the script fails, so the rule deletes the GDS first
# and fails unless the script wrote it again.
layout: tools $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: no sky130A kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v magic >/dev/null || { echo "error: magic is not installed"; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	@test -s $@ || { echo "error: $< wrote no $@"; exit 1; }

layout-png: $(PICTURES)

layout/%.png: build/layout/%.gds scripts/layout_png.py
	@command -v klayout >/dev/null || { echo "error: klayout is not installed"; exit 1; }
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
	@test -s $@ || { echo "error: klayout wrote no $@"; exit 1; }

# SIGN-OFF
# Every configuration runs, and the target fails after the last one if any failed.
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config $(SIGNOFF_FLAGS) || status=1; \
	done; exit $$status

# TESTS
unit: tools
	tclsh tests/run.tcl

test: unit signoff

# ONE BENCH
sim: netlists
	@test -n "$(BENCH)" || { echo "error: name a bench, BENCH=one of: $(BENCHES)"; exit 1; }
	@test -f benches/$(BENCH).sp || { echo "error: unknown bench '$(BENCH)', known: $(BENCHES)"; exit 1; }
	@config=$$(grep -l 'deck = "benches/$(BENCH).sp"' $(CONFIGS) | head -n 1); \
	  test -n "$$config" || { echo "error: no configuration in signoff/ runs benches/$(BENCH).sp"; exit 1; }; \
	  signoff sim $$config $(notdir $(BENCH)) --corner $(CORNER) $(SIM_FLAGS)

# CROSSINGS
# Outside CI. The record is written even when a row fails, and the target fails after it.
crossings: netlists
	tclsh scripts/crossings.tcl

# MODEL RECORDS
# Outside CI: 100 ms chopped records from the model at each corner, under
# mismatch. The record in doc/ is written even when a run fails.
model-records: netlists layout
	@command -v verilator >/dev/null || { echo "error: verilator is not installed"; exit 1; }
	tclsh scripts/model_records.tcl -j $(or $(CORES),4)

# CHARACTERIZATION
# Outside CI. Each target writes its record even when a run fails, and fails after it.
# The two share no files, so make -j2 runs both, on twice LOAD_CORES cores.
LOAD_CORES ?= 3
STAMP = date -u '+%Y-%m-%d %H:%M UTC'

.PHONY: adc-load cm-tone
adc-load: LOAD_SIM = signoff sim characterization/loads.toml adc_sampling -j $(LOAD_CORES) --out build/characterization/adc_load
cm-tone: LOAD_SIM = signoff sim characterization/loads.toml cm_tone --samples 20 -j $(LOAD_CORES) --out build/characterization/cm_tone
adc-load cm-tone: netlists layout
	@mkdir -p build/characterization
	@{ echo "command: $(LOAD_SIM)"; echo "started: $$($(STAMP))"; $(LOAD_SIM) 2>&1; echo "signoff exit: $$?"; \
	  echo "finished: $$($(STAMP))"; echo "times:"; times; } | tee build/characterization/$(subst -,_,$@).log
	tclsh scripts/characterize.tcl $(subst -,_,$@)

# DATASHEET PLOTS
# Outside CI. The plots come from the records that make signoff leaves in
# build/signoff/twiba, so run that first.
datasheet-plots:
	@command -v gnuplot >/dev/null || { echo "error: gnuplot is not installed (Debian package gnuplot-nox), so the datasheet plots cannot be drawn"; exit 1; }
	@test -d build/signoff/twiba/spec || { echo "error: no sign-off run in build/signoff/twiba; run make signoff first"; exit 1; }
	tclsh scripts/datasheet_plots.tcl build/signoff/twiba

clean:
	rm -rf build
