# mk/tank.mk -- tile-level tank AC (issue 6 item 1): f_DM, f_CM, f_CM/(2 f_DM) per code at VTUNE 0.9 V,
# schematic and extracted views at tt/ss/ff (bench/run_tank.tcl, lib/actank/tank.tcl, xschem/tb_tank.sch);
# writes build/measures/tank_{sch,ext}_<corner>.meas (spec row f_ratio, judged by ./actank check).
# The extracted view uses its own extraction in $(BUILD)/tank/vco (./actank vco --no-drc, ~10 s; no
# layout.meas). About 40 s wall on 2 cores.
.PHONY: tank
tank: vco | $(BUILD)
	set -o pipefail; ./actank vco --design designs/vco5g.tcl --out $(BUILD)/tank/vco --no-drc --meas none > $(BUILD)/tank-vco.txt
	set -o pipefail; $(TCLSH) bench/run_tank.tcl --simnet $(BUILD)/tank/vco/actank_tile.sim.spice | tee $(BUILD)/tank.txt
