# Tile views: the generated schematic and the layout placed by tile/tile.tcl (included by the top Makefile, which
# sets the default goal to all).
TILE_LEAVES := bitcell_ls precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay
.PHONY: tile-spice tile-layout

build/tile/tile.spice: tile/gen_tile_spice.tcl $(foreach l,$(TILE_LEAVES),cells/$(l)/$(l).spice) | check-env
	$(TCL) tile/gen_tile_spice.tcl

# the layout reads the pin order from the schematic, and every leaf layout
build/tile/tile.mag build/tile/tile.gds &: tile/tile.tcl $(wildcard cells/*/*.mag) build/tile/tile.spice | check-env
	$(TCL) tile/tile.tcl -size 16

tile-spice: build/tile/tile.spice ## generate the tile schematic build/tile/tile.spice from the leaf schematics
tile-layout: build/tile/tile.mag ## place the tile layout (build/tile/tile.mag and build/tile/tile.gds)

DRC_TOPS += tile
LVS_PAIRS += tile:build/tile/tile.spice
PEX_TOPS += tile
KLAYOUT_TOPS += tile
build/stamp/drc.tile build/stamp/lvs.tile: build/tile/tile.mag
