# nascam build targets

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
RTL      := $(sort $(wildcard rtl/*.sv))

export PDK_ROOT
export TMPDIR ?= /tmp

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PATTERN  ?= benches/macro.pattern

.PHONY: all rtl logic flow layout png test search stimulus crossings

all: rtl

# LOGIC: synthesis onto sg13g2_stdcell (typical Liberty), then the SPICE netlist
rtl: build/nascam_logic.spice

build/nascam_logic.v: $(RTL) rtl/nascam_logic.tcl
	mkdir -p build
	yosys -q -l build/nascam_logic.yosys.log -c rtl/nascam_logic.tcl

build/nascam_logic.spice: build/nascam_logic.v rtl/nascam_logic.sv scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py build/nascam_logic.v rtl/nascam_logic.sv $(KIT_SPICE) $@

# LOGIC CHECKS: the self-checking bench and reset test in Icarus (build/logic), the stock flow (build/flow)
logic: rtl
	python3 benches/logic.py

flow: rtl
	python3 benches/flow.py

# LAYOUT: the drawn word, from cells/cam_cell.spice and cells/mlsa.spice
PYTHON_EXE ?= python3

layout: build/layout/cam_word.gds build/layout/cam_word.spice

build/layout/cam_word.gds: layout/cam_word.py cells/mlsa.spice cells/cam_cell.spice
	$(PYTHON_EXE) layout/cam_word.py $@

# The word's schematic for LVS: its cells without the wire estimates, which the drawn wiring replaces.
build/layout/cam_word.spice: cells/cam_word.spice cells/cam_cell.spice cells/mlsa.spice
	mkdir -p build/layout
	grep -hv '^cw_' $^ > $@

png: build/layout/cam_word.gds
	python3 layout/plot.py $< docs/plots/cam_word_layout.png

# BENCH STIMULI AND THE MACRO'S SPLIT-SUPPLY COPY: generated, committed
stimulus:
	cd benches && for bench in macro array replica; do python3 pattern.py $$bench.pattern $$bench $${bench}_stimulus.inc; done
	cd benches && python3 pattern.py wake.pattern array wake_stimulus.inc && python3 pattern.py late_write.pattern macro late_write_stimulus.inc
	cd benches && python3 pattern.py array.pattern array array_drawn_stimulus.inc flat && python3 drawn_word.py word.sp word_drawn.sp
	python3 benches/split.py benches/macro_split.inc

# USE: one simulation of the whole macro at tt, a line per search
search: rtl
	python3 scripts/search.py $(PATTERN)

# CROSSINGS: every block bench at the other ends of supply and temperature, outside CI
crossings: rtl
	python3 scripts/crossings.py

# TESTS: the measurement code, then the sign-off of every configuration
test: rtl layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== ML to REF coupling of the extracted word"; \
	python3 scripts/coupling.py build/signoff/cam_word/netlists/cam_word.spice || status=1; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status
