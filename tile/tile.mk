# Tile views: the generated schematic (once every leaf has its schematic) and the layout placed by tile/tile.tcl.
TILE_LEAVES := bitcell_ls precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay
.PHONY: tile-spice tile-layout
tile-spice: ## generate the tile schematic build/tile/tile.spice from the leaf schematics
	@missing=""; for l in $(TILE_LEAVES); do [ -f cells/$$l/$$l.spice ] || missing="$$missing $$l"; done; \
	if [ -n "$$missing" ]; then echo "tile schematic pending: no schematic yet for$$missing"; else $(TCL) tile/gen_tile_spice.tcl; fi

# the layout reads the pin order from the schematic, and every leaf layout
build/tile/tile.mag: tile/tile.tcl $(wildcard cells/*/*.mag) | tile-spice
	$(TCL) tile/tile.tcl -size 16

tile-layout: build/tile/tile.mag ## place the tile layout (build/tile/tile.mag and build/tile/tile.gds)

DRC_TOPS += tile
LVS_PAIRS += tile:build/tile/tile.spice
PEX_TOPS += tile
drc lvs pex sim faults: tile-spice tile-layout
KLAYOUT_TOPS += tile
