# camber-copier

SIGNOFF ?= signoff
CONFIG := signoff/camber_copier.toml
CORNER ?= tt
VVP := build/sim/camber_sequencer.vvp

# A CI container can report more cores than its CPU quota grants, and
# oversubscribed benches then run into their time-outs.
JOBS ?= $(shell python3 tools/usable_cores.py)

.PHONY: all layout extracted convert bench flow logic test signoff crossings mismatch noise phase_models clean

all: $(VVP) cells/camber_phase_delay.spice layout extracted

# the phase delay netlist, from its structural SystemVerilog and the kit's cell layouts
# Magic extracts each kit cell in build/phase_cells, so the netlist is not kept in git.
cells/camber_phase_delay.spice: rtl/camber_phase_delay.sv tools/phase_delay_spice.py
	python3 tools/phase_delay_spice.py

# the phase delay's devices through ngspice's model check at tt, ss and ff, in build/phase_models
phase_models: cells/camber_phase_delay.spice
	python3 tools/phase_cell_models.py

# the drawn copier and reference, from the kit's device generators
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/camber_core_layout.tcl > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep -E '^camber_' build/layout/magic.log

# the copier and reference extracted by Magic, with fingers merged and shorted dummies dropped, for the models configuration
extracted: layout
	$(SIGNOFF) extract signoff/camber_core_layout.toml camber_copier camber_reference
	for cell in camber_copier camber_reference; do \
		python3 tools/merge_extracted_devices.py build/extracted/$$cell.spice build/extracted_merged/$$cell.spice || exit 1; \
	done

$(VVP): rtl/camber_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s camber_sequencer -o $@ $<

# the main job: four DC conversions on transistors
convert: $(VVP)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) convert --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=copier CORNER=fast_hot
bench: $(VVP)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the supply, temperature and process ranges
# The crossings are corners of their own configuration outside signoff/, so CI never runs them.
# signoff sim exits non-zero on any missed row, so its status is ignored; the table then fails on
# any figure that a bench did not print.
CROSSINGS := ss_hot_low ff_hot_low ff_cold_low ff_rc_high ss_rc_low
CROSSING_BENCHES := copier loop rail reference comparator phase
comma := ,
empty :=
space := $(empty) $(empty)

crossings: $(VVP)
	-$(SIGNOFF) sim -j $(JOBS) --out build/crossings corners/crossings.toml $(CROSSING_BENCHES) \
		--corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0
	python3 tools/crossing_table.py build/crossings/spec $(CROSSINGS) \
		--benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) > build/crossings/table.md
	cat build/crossings/table.md

# the zero bench with fixed-seed mismatch samples at tt, e.g. make mismatch SAMPLES=4
# As above, a missed row does not stop the spread from being printed.
SAMPLES ?= 100

mismatch: $(VVP)
	-$(SIGNOFF) sim -j $(JOBS) --out build/mismatch $(CONFIG) zero --corner tt --samples $(SAMPLES)
	python3 tools/mismatch_spread.py build/mismatch/spec/zero --figure err_lsb --limit 3 > build/mismatch/spread.md
	cat build/mismatch/spread.md

# the copier bench's held noise by device group, with the sampling loop's bandwidth, at one corner
# e.g. make noise CORNER=fast_hot; the bench's own noise row misses, so its status is ignored.
noise: $(VVP)
	-$(SIGNOFF) sim -j 1 --out build/noise/sim $(CONFIG) copier --corner $(CORNER)
	python3 tools/copier_noise.py build/noise/sim/spec/copier/$(CORNER) --out build/noise/$(CORNER)

# the sequencer and the phase delay through the stock OpenROAD flow on sky130hd, in build/flow
flow:
	bash flow/run.sh

# the sequencer's self-checking bench around the model and its reset test, in build/logic
logic:
	bash tools/logic_bench.sh

signoff: $(VVP)
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# pytest, then every configuration in signoff/, whole
test: all
	python3 -m pytest -v tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build cells/camber_phase_delay.spice
