# tile: layout of the low-swing test tile

`tile/tile.tcl` places the hand-drawn leaves (cells/*) into the 16 x 16 low-swing array, one full-swing baseline
column and all periphery, paints the routing, straps and pins, and writes `build/tile/tile.mag` and
`build/tile/tile.gds` (never anything under cells/ or tile/).

    make tile-layout                     # = tclsh tile/tile.tcl -size 16 (after tile-spice)
    tclsh tile/tile.tcl -size 32         # build/tile/tile_32.mag/.gds: DRC only (decoder and schematic stop at 16 rows)
    tclsh scripts/signoff.tcl drc tile
    tclsh scripts/signoff.tcl lvs tile build/tile/tile.spice
    tclsh scripts/signoff.tcl pex tile   # build/signoff/tile/tile.pexrc.spice
    tclsh scripts/signoff.tcl klayout tile   # the kit's sky130A_mr.drc (feol, beol) on build/tile/tile.gds

The script reads every leaf pin position it needs from the leaves' port labels (`leaf_pins`), the bitcell pitch
from bitcell_ls.mag, the tap width from bitcell_tap.mag and the decoder row pitch from row_decoder.mag, so it
follows leaf edits without changes as long as the leaves keep their pin names and edge conventions.
The pin order (port indices) is read from build/tile/tile.spice (`.subckt tile ...`), so the extracted netlist has
the schematic's pin order. The timer's delay-code pin names are taken from the schematic's XTIMER line.

## Floorplan (size 16; um, origin at the bottom of the array / left of the decoder)

| x | what |
|---|---|
| 0 - 29.8 | row_decoder (instance XDEC) and, under it, ssw_delay (XTIMER) |
| 30.4 - 31 | routing channel: one met2 jog per row line (WL, SW) from decoder pitch (3.09) to bitcell pitch (3.10) |
| 31.3 / 32.2 / 33.1 | met2 straps VDD (periphery), VSS, VDDA (array rows only) |
| 33.9 | met3->met1 via stacks of the row lines (array rows), PCH strap (periphery rows) |
| then | bitcell_tap column, 8 bit columns (2.88), tap column, 8 bit columns, tap column |
| + 2.0 | gap (n-well spacing VDDA / VDDAX), baseline column, its tap column, VDDAX strap |
| gap | VSS met2 shield next to BLB15 at XE+0.30 (periphery, sense latch to precharge row), the sense latches' PCHB riser at XE+0.85 behind it |

| y | what |
|---|---|
| 50.2 - 57.6 | amux_pad row (17 slices; PAD_BL/PAD_BLB buses, SEL/SELB pins at the top edge) |
| 0 - 49.6 | 16 rows of bitcell_ls, odd rows mirrored in y (shared VSS / VDD rails) |
| -5.1 - -0.8 | precharge_nload (baseline: precharge_pfull) |
| -15.5 - -5.1 | wdrv_alpha (baseline: wdrv_full at the top of the band, its bitlines extended down) |
| -23.0 - -15.5 | colmux2 (one per pair; baseline: its own colmux2, even inputs on BLX/BLBX, odd inputs on a dummy pair at VPCX, selects on the tile's CS/CSB) |
| -33.8 - -23.4 | sense_latch (0.4 um gap: sense n-well vs mux p-tap) |

Tile size: 92.1 x 91.4 um (size 16; changes a little with the leaves). Size 32: 141.8 x 141.0 um.

## The baseline column's mux (issue 14)
The baseline column is a low-swing column's twin in every load it carries; it differs only in its pMOS precharge
to VDD (precharge_pfull), its full-swing write driver (wdrv_full) and its cell switch tied closed. Its colmux2 is
wired like the mux of an even low-swing column:
- even channel (BL0/BLB0 inputs) on BLX/BLBX, gates on the tile's CS/CSB rails (bridged across the baseline gap):
  DLX/DLBX and the baseline sense latch hang on BLX only while CS is low, i.e. in the half-0 operations; the
  energy bench writes the baseline with the half-0 writes, and it is read (QX) in the half-0 reads;
- odd channel (BL1/BLB1 inputs) on a dummy pair held at VPCX, the baseline precharge supply: it stands for the
  second full-swing column a baseline array would put on the same mux. In half-1 operations DLX/DLBX sit on it
  at the precharge level, like a low-swing pair's data lines on their idle odd column; the charge DLX takes back
  from it after a half-0 read is the baseline's own (VPCX), as the low-swing data line's comes from VPCL.
  Left open, the data lines would float in half-1 operations; tied to BLX (the previous wiring, CS = VDD,
  CSB = VSS) they hung on the bitline in every operation. Layout: met2 from the mux's odd inputs up through the
  free area right of the baseline write driver onto the precharge row's VPCX rail (extended right by met1).
- The schematic generator (tile/gen_tile_spice.tcl) and the layout agree: `XMXX BLX BLBX VPCX VPCX DLX DLBX CS CSB`.
  Measured loads: bench/column_caps.tcl (bench/README.md).

## Routing and supplies
- Row lines: decoder output (met1) -> via1 -> met2 jog on a channel track -> via2 -> met3 -> via stack at x=33.9
  -> met1 (with a short L so the met1 pad keeps 0.14 um from the rail) -> tap column -> array. met1 and met3
  horizontals never meet, so any pitch difference between decoder and bitcell routes (size 32: 3 tracks).
- Array: bitcell_tap columns (0.96-1.2 um, from the bitcell designer) at both edges and after every 8 columns
  (worst tap distance ~12 um < 15 um). WL and SW pass through the taps; the array SW ends at the last array tap;
  the baseline cells' SW is tied to VDDAX right of the baseline tap column (switch always closed).
- VSS rails -> VSS strap; VDDA rails -> VDDA strap (left); VDDAX rails -> VDDAX strap (right of the baseline).
- Periphery full-width rails are bridged across the tap-column gaps (and their n-wells joined); they run left to
  the VDD / VSS / PCH straps where the rail-only pins are labelled (T0 T1 CS CSB SAE PAD_BL PAD_BLB VPCL).
- WE0 / WE1: via1+via2 from each write driver's WE at x+0.96 onto two met3 buses over the write-driver row.
- D<k>/DB<k>: met1 joined across the two columns of pair k (pin there). Q<k>/QB<k>: sense-latch met2 at the bottom edge.
- Timer OPEN/WLEN to the decoder's met2 inputs through two met1 lanes under the decoder; decoder supply straps
  dropped onto the timer rails; timer VSS rail inside the precharge VSS rail, timer VDD rail to the VDD strap.

## Status (see the last report for numbers)
DRC (Magic drc(full)) 0, LVS unique match with no property errors, PEX written, KLayout sky130A_mr (feol+beol) 0.
Open: pins are on the leaves' own metal inside the tile (D/DB/DX/DBX/WEX/PCHB/VPCX, A0-A3, WEN, timer code), not
brought to the tile edge; size 32 builds two stacked 16-row decoders of which only the first is wired (DRC only).
