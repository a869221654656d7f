# mk/ext.mk -- the schematic benches on the extracted tile (issue 6).
# `make bench-ext`: builds the tile into build/vco with ./actank vco (full sign-off, as `make vco`) when its
# extracted netlist is missing or older than the design, the generators or the schematics; then the short
# benches on the extracted tile (transient + tuning at tt/ss/ff, the 5 fixed MC seeds, measures view
# "extracted", tag ext) and the extended corners (sf, fs, tt -40/125 C, VDD 1.62/1.98 V; report only) on
# both views; then ./actank check (schematic and extracted spec blocks, extended blocks apart).
# `make bench-ext-full`: the same in the full forms with 20 seeds.
.PHONY: bench-ext bench-ext-full
SIMNET := $(BUILD)/vco/actank_tile.sim.spice
$(SIMNET): designs/vco5g.tcl $(wildcard lib/actank/*.tcl) $(wildcard xschem/*.sch xschem/*.sym) | $(BUILD)
	set -o pipefail; ./actank vco --design designs/vco5g.tcl --out $(BUILD)/vco | tee $(BUILD)/vco.txt
bench-ext: $(SIMNET)
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --view extracted --simnet $(SIMNET) --form short --seeds 5 \
	  --stages "tran tune mc extended" | tee $(BUILD)/bench-ext.txt
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --view schematic --form short --stages extended | tee -a $(BUILD)/bench-ext.txt
	set -o pipefail; ./actank check | tee $(BUILD)/check-ext.txt
bench-ext-full: $(SIMNET)
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --view extracted --simnet $(SIMNET) --form full --seeds 20 \
	  --stages "tran tune mc extended" | tee $(BUILD)/bench-ext-full.txt
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --view schematic --form full --stages extended | tee -a $(BUILD)/bench-ext-full.txt
	set -o pipefail; ./actank check | tee $(BUILD)/check-ext-full.txt
