# bitcell_ls pin map (FINAL: layout drawn, DRC/LVS clean; source: bitcell_ls_draw.tcl)

Repeated unit (FIXED_BBOX): 2.88 um (x, along WL) by H = 3.10 um (y, along the bitlines) = 8.928 um2,
origin at the lower-left corner. Columns tile by plain abutment in x (no mirroring, pitch 2.88). Rows tile by
mirroring in y: even rows as drawn, odd rows flipped about their upper edge (row r at y = r*H, odd rows with
transform `1 0 0 0 -1 (r+1)*H`), so the VSS rails (y = 0, 2H, ...) and VDD rails (y = H, 3H, ...) are shared by
row pairs and the n-well is shared across the VDD edge.

| pin | layer | orientation | position | width |
|-----|-------|-------------|----------|-------|
| BL  | met2 | vertical, full height | x = 0.33 .. 0.63 (centre 0.48) | 0.30 |
| BLB | met2 | vertical, full height | x = 2.25 .. 2.55 (centre 2.40) | 0.30 |
| VSS | met1 | horizontal, full width | y = -0.115 .. +0.115 (0.115 inside the cell; the mirrored row supplies the rest) | 0.23 |
| SW  | met1 | horizontal, full width (per ROW) | y = 0.255 .. 0.485 | 0.23 |
| WL  | met1 | horizontal, full width | y = H-0.485 .. H-0.255 = 2.615 .. 2.845 | 0.23 |
| VDD | met1 | horizontal, full width | y = H-0.115 .. H+0.115 (shared with the mirrored row) | 0.23 |

SW is active high (1 = switch closed, pull-down sources at VSS). Schematic pin order = Magic port index:
BL 1, BLB 2, WL 3, SW 4, VDD 5, VSS 6. Internal nets are labelled Q, QB, S (benches address x1.q, x1.qb).

Shapes that cross the cell boundary (identical in every neighbour, so they merge on abutment/mirroring):
- x = 0 column edge: the SW poly contact (poly -0.135..0.135, y 0.205..0.535) and the WL poly contact
  (y 1.92..2.25) with their mcons; a met1 stub x -0.115..0.115 joins the WL contact to the WL line. The cell
  draws both WL contacts (x = 0 and x = 2.88), only the left SW contact. An array end column therefore has
  a half-contact sticking out by 0.135 um on the left and on the right: keep 0.21 um poly space beyond.
- n-well tap (n+ -0.205..0.205 around (0, H)) and its mcon on the VDD rail; n-well from y 2.265 to H, x -0.385..2.88.
- p+ substrate tap (x 2.175..2.56, y -0.205..0.205) with its mcon on the VSS rail.
- VSS contacts of the switch on y = 0 (shared with the mirrored row's switch), the VDD mcon on y = H.
So every cell carries its own substrate and n-well tap (each row pair shares them): no tap row/column is needed
for the latch-up rules. Periphery abutting at y = 0 / y = 2H must keep 0.27 um diffusion space to the switch
strip (x 0.70..1.90, up to 0.145 um beyond the edge) and the taps.

Tap/strap column: bitcell_tap.mag (this folder), 1.20 um wide, one row high, mirrored like the cell: passes
VSS, SW, WL, VDD met1 through and adds a p+ tap on the VSS rail and an n+ tap (in n-well) on the VDD rail at
x = 0.18..0.59. It is what bitcell_ls_2x2 uses at its left edge; the strap column of the tile can start from it
(e.g. cut SW there for the baseline column and tie the baseline SW to VDD).
Context cell: bitcell_ls_2x2.mag = tap column (x -1.20..0) + 2 columns x 2 rows (row 1 mirrored), ports
BL0 BLB0 BL1 BLB1 WL0 WL1 SW0 SW1 VDD VSS.
