# mk/core.mk -- VCO core / tile schematics and the start-up bench (issues 5, 6).
.PHONY: core-netlist core-bench core-bench-full bench bench-full
# netlist the core, tile and bench schematics with xschem (cheap; part of `make`)
core-netlist: | $(BUILD)
	@mkdir -p $(BUILD)/core
	cd xschem && for s in core tile tb_tran; do \
	  xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc -o ../$(BUILD)/core -N $$s.spice $$s.sch </dev/null || exit 1; done
	@echo "core: netlists in $(BUILD)/core/"
# short transient at tt/ss/ff (CI form), table + build/measures/tran_sch_*.meas
core-bench: | $(BUILD)
	$(TCLSH) bench/run_tran.tcl --form short --corners "tt ss ff" --tag sch
core-bench-full: | $(BUILD)
	$(TCLSH) bench/run_tran.tcl --form full --corners "tt ss ff sf fs tt:-40 tt:125" --tag full
ALL += core-netlist
# the schematic benches (short forms: transient + tuning at tt/ss/ff, 5-seed MC) and the spec check
bench: vco | $(BUILD)
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --form short --seeds 5 | tee $(BUILD)/bench.txt
	set -o pipefail; ./actank check | tee $(BUILD)/check.txt
# full forms: 200 ns transients, 7 VTUNE points per code, 20 MC seeds
bench-full: vco | $(BUILD)
	set -o pipefail; $(TCLSH) bench/run_bench.tcl --form full --seeds 20 | tee $(BUILD)/bench-full.txt
	set -o pipefail; ./actank check | tee $(BUILD)/check-full.txt
