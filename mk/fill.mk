# mk/fill.mk -- density fill of the tile (issue 5 item 4): after `make vco`, ./actank fill draws
# actank's fill (cell actank_tile_fill, in the wrapper actank_tile_filled: build/vco/fill/) with the
# transformer and MIM keep-outs, measures the density with the kit's limits before and after
# (tile density = verdict; 700 um windows of the tile stepped 4 x 2 reported), runs drc(full) and
# LVS on the filled tile and the kit's check_density.py as second opinion. Fails (exit 1) on a
# density, DRC or LVS failure. About 50 s after the tile build (25 s of it the kit's script).
.PHONY: fill
ALL += fill
fill: vco | $(BUILD)
	set -o pipefail; ./actank fill --dir $(BUILD)/vco | tee $(BUILD)/fill.txt
