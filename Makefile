SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI := build/model/vco_phase.osdi build/model/ilfd_adler.osdi build/model/ilfd_wave.osdi
COSIM := build/model/pll_ctrl_cosim.so
HEADERS := build/dev/tt.header
TRIM := build/trim/obj/trim_search

.PHONY: all loop vco model headers unit test swap decks plots clean trim

all: loop

loop: model
	signoff sim signoff/mekringphase.toml loop --corner tt

vco:
	signoff sim signoff/mekringphase.toml vco --corner tt

model: $(OSDI) $(COSIM)

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# vlnggen names the library after the first .v source, and the sources here are .sv
$(COSIM): $(wildcard rtl/*.sv) rtl/pump_table.svh
	rm -rf build/model/cosim
	mkdir -p build/model/cosim
	cd build/model/cosim && ngspice -- vlnggen --top-module pll_ctrl_cosim -I../../../rtl \
	    ../../../rtl/pll_ctrl_cosim.sv ../../../rtl/pll_ctrl.sv < /dev/null
	mv build/model/cosim/.so $@

trim: $(TRIM)

# the trim search of pll_ctrl under Verilator, fed fb from a table of ring frequencies
$(TRIM): rtl/pll_ctrl.sv rtl/pump_table.svh benches/trim/trim_search.cpp
	rm -rf build/trim
	mkdir -p build/trim
	verilator --cc --exe --build -j 2 --top-module pll_ctrl -Irtl rtl/pll_ctrl.sv \
	    benches/trim/trim_search.cpp -Mdir build/trim/obj -o trim_search

headers: $(HEADERS)

$(HEADERS): tools/headers.tcl benches/lib/spice.tcl
	tclsh tools/headers.tcl build/dev
	tclsh tools/spiceinit.tcl build/dev

unit: $(TRIM)
	@for test in tests/test_*.tcl; do echo "== $$test"; tclsh $$test || exit 1; done
	@for test in tests/test_*.sh; do echo "== $$test"; bash $$test || exit 1; done

# A quarter of the cores are extra lanes, which a bench's parts take while one is free; signoff
# runs as many benches as the other cores, each with one ngspice at a time besides its lanes.
CORES := $(shell nproc)
LANES := $(shell n=$$(nproc) && echo $$((n / 4)))
BENCHES := $(shell n=$$(nproc) && echo $$((n - n / 4)))
POOL := $(abspath build/lanes)

test: model $(TRIM) unit
	@test -n "$(CORES)" -a "$(BENCHES)" -ge 1 || { echo "make: nproc gives no core count"; exit 1; }
	@rm -rf $(POOL) && mkdir -p $(POOL) && echo $(LANES) > $(POOL)/count
	@status=0; for config in $(CONFIGS); do SPICE_POOL=$(POOL) signoff run -j $(BENCHES) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

swap: model headers
	tclsh model/swap.tcl tt

DECKS := $(filter-out benches/bias_startup.sp,$(wildcard benches/*.sp))
CORNER ?= tt

decks: headers
	@for deck in $(DECKS); do tclsh tools/deck.tcl $$deck $(CORNER) || exit 1; done

RUNS := build/signoff/mekringphase/spec

plots:
	python3 tools/plot.py lock doc/plots/lock_transient.png "typical corner, settling run" $(RUNS)/loop/tt/settle/settle.phase.csv
	python3 tools/plot.py bands doc/plots/vco_bands.png "transistors, vco bench" \
	    tt=$(RUNS)/vco/tt/vco_bands.txt slow=$(RUNS)/vco/slow/vco_bands.txt fast=$(RUNS)/vco/fast/vco_bands.txt

clean:
	rm -rf build

.PHONY: lint logic

LOGIC := rtl/pll_ctrl.sv rtl/pll_ctrl_cosim.sv rtl/pump_table.svh
BANDS := doc/results/vco_bands_tt.txt doc/results/vco_bands_slow.txt doc/results/vco_bands_fast.txt

lint: $(LOGIC)
	verilator --lint-only -Wall -Irtl --top-module pll_ctrl_cosim rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
	mkdir -p build
	yosys -q -p "read_slang -I rtl rtl/pll_ctrl.sv; synth -top pll_ctrl; tee -o build/pll_ctrl.stat stat"

rtl/pump_table.svh: tools/pump_table.tcl $(BANDS)
	tclsh tools/pump_table.tcl $(BANDS) $@

logic:
	tclsh benches/logic/run.tcl

.PHONY: drift crossings

drift:
	signoff sim signoff/mekringphase.toml drift --corner tt

crossings:
	tclsh tools/headers.tcl build/dev
	tclsh tools/crossings.tcl

.PHONY: closing

# closing at ratio 0 on transistors, outside sign-off (SIDE late or early)
SIDE ?= late
CLOSING := build/closing/$(SIDE)

closing: headers
	mkdir -p $(CLOSING)
	cat $(filter-out ip/pll_top.spice,$(wildcard ip/*.spice)) > $(CLOSING)/netlist.spice
	SIGNOFF_HEADER=build/dev/tt.header SIGNOFF_NETLIST=$(CLOSING)/netlist.spice SIGNOFF_DIR=$(CLOSING) \
	    tclsh benches/closing.tcl side $(SIDE)

.PHONY: layout

# the drawn divider ring; Magic's exit status does not tell a script error
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout: build/gds/ilfd.gds

test: build/gds/ilfd.gds

build/gds/ilfd.gds: layout/ilfd.tcl tools/extblock.py
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ilfd.tcl $@ < /dev/null > build/gds/ilfd.log 2>&1
	test -s $@ || { tail -n 5 build/gds/ilfd.log; exit 1; }
	$(KLAYOUT_PYTHON) tools/extblock.py $@

doc/plots/ilfd_layout.png: build/gds/ilfd.gds tools/layout_plot.py
	$(KLAYOUT_PYTHON) tools/layout_plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@ 1400

.PHONY: lock_sweep

# divider ring locking range against the injected amplitude, schematic, typical corner
LOCK_SWEEP_CORES ?= 1

lock_sweep: headers
	mkdir -p build/lock_sweep
	set -o pipefail; LOCK_SWEEP_CORES=$(LOCK_SWEEP_CORES) tclsh benches/lock_sweep.tcl build/lock_sweep build/dev/tt.header \
	    | tee build/lock_sweep/lock_sweep.log

.PHONY: flow

# the logic through the stock OpenROAD flow, outside sign-off
flow:
	tclsh flow/run.tcl build/flow
