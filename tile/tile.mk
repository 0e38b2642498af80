# Tile views: the generated schematic (once every leaf has its schematic), and the layout once tile/tile.tcl exists.
TILE_LEAVES := bitcell_ls precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay
.PHONY: tile-spice
tile-spice: ## generate the tile schematic build/tile/tile.spice from the leaf schematics
	@missing=""; for l in $(TILE_LEAVES); do [ -f cells/$$l/$$l.spice ] || missing="$$missing $$l"; done; \
	if [ -n "$$missing" ]; then echo "tile schematic pending: no schematic yet for$$missing"; else $(TCL) tile/gen_tile_spice.tcl; fi
drc lvs pex sim: tile-spice
