# Tile views: the generated schematic (always) and the layout placed by tile/tile.tcl.
.PHONY: tile-spice tile-layout
tile-spice: ## generate the tile schematic build/tile/tile.spice from the leaf schematics
	$(TCL) tile/gen_tile_spice.tcl

build/tile/tile.spice: tile/gen_tile_spice.tcl $(wildcard cells/*/*.spice)
	$(TCL) tile/gen_tile_spice.tcl

build/tile/tile.mag: tile/tile.tcl build/tile/tile.spice $(wildcard cells/*/*.mag)
	$(TCL) tile/tile.tcl -size 16

tile-layout: build/tile/tile.mag ## place the tile layout (build/tile/tile.mag, build/tile/tile.gds)

DRC_TOPS += tile
LVS_PAIRS += tile:build/tile/tile.spice
PEX_TOPS += tile
drc lvs pex sim test: tile-spice tile-layout
