# row_decoder: 4-to-16 row decoder with per-row word line and source-switch line

Cells (one netlist file `row_decoder.spice` holds all three subcircuits):
- `rowdec_slice` (PA PB WLEN OPEN WL SW VDD VSS): one row, 8.0 um x H (H = 3.09 um, the bitcell row pitch from
  cells/bitcell_ls/PINMAP.md, set in ../ssw_delay/layout_lib.tcl). WL = PA.PB.WLEN (NAND3 + two-finger
  driver, n 2 x 0.65 / p 2 x 0.9), SW = not(PA.PB.OPEN) (NAND3, n 0.65 / p 0.9). Taps inside.
  Outputs leave the right edge in met1 at the PINMAP heights: WL y = 1.78, SW y = 0.55 (width 0.2).
- `rowdec_inv` (A AB VDD VSS): address inverter, 2.2 um x H.
- `row_decoder` (A0..A3 WLEN OPEN WL0..WL15 SW0..SW15 VDD VSS): 16 rowdec_slice rows (odd rows mirrored in y,
  sharing rails like the bitcell) + predecoder (8 rowdec_slice with WLEN tied high, OPEN tied low, giving
  PA0..3 from A1A0 and PB0..3 from A3A2) + 4 address inverters, joined by met2 buses; met2 VDD/VSS straps
  at the left edge. 29.6 um x 49.4 um (pitch area; bbox 29.8 x 50.1 incl. pins and well overhang).

Drawn by `row_decoder_draw.tcl` (all three cells). Row r of the decoder is row r of the array: WL<r>/SW<r> pins
are at the right edge (x = 28.2), rows at y = r*H (odd rows flipped).

Bench `bench/rowdec_wl.spice`: wl_delay (WLEN 50 % -> WL0 50 %), wl_rise / wl_fall (10-90 %), addr_delay
(A0 50 % -> WL0 50 % with WLEN high), sw_fall_delay (OPEN 50 % -> SW0 50 %), sw_fall (90-10 %).
Loads: WL0 = 32 access nfet gates W 0.5 + 8 fF, SW0 = 16 switch gates W 0.6 + 10 fF (.param).
