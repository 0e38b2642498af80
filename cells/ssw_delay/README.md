# ssw_delay: source-switch timer with a 2-bit trimmed word-line delay

One per array (the lead's per-ROW switch decision: the per-row SW driver is the NAND3 in
`cells/row_decoder/rowdec_slice`, so this cell is only the global timer).

Pins (schematic order): `WEN RD D0 D1 OPEN WLEN VDD VSS`.
- `WEN` write strobe, active high. `RD` read strobe, active high: raises WLEN at once and never OPEN (a read
  word line with the source switch closed). WEN and RD are never high together. `D1 D0` trim code 0..3 (binary, active high).
- `OPEN` high = open the selected row's source switch (the row decoder makes `SW_r = not(SEL_r and OPEN)`).
- `WLEN` word-line enable to the row decoder (`WL_r = SEL_r and WLEN`).

Sequence (write): WEN rises -> OPEN rises at once -> SW_r falls; WLEN rises after the trimmed delay; WEN falls ->
WLEN falls -> WL falls; OPEN = WEN or WLD, where WLD = not WWB and WWB = not(WEN and DLY) is the write word-line
request. The guard inverter has a short pfet (WLD rises with the write word line) and a long nfet (L 3.0 um:
WLD falls slowly), so OPEN (and SW_r rising) waits until the word line has fallen.
Sequence (read): RD rises -> WLEN rises (AOI21: WLENB = not((WEN and DLY) or RD)); OPEN stays low, because WWB
is high without WEN. The AOI's RD devices are split in two (one at each end of its diffusion strip) so that
the strip needs no internal contact.

Delay element: OPEN discharges node X through a starved inverter (n W 0.65 / p W 0.9, both L 1.2); D0 / D1
switch nfet gate capacitors C1 (W 0.65, L 2.25) / C2 (W 0.65, L 8.1) onto X (a fixed one, W 0.65 L 1.2, sets code 0) through pfet pass switches (gates
driven by the inverted code bits, so X swings fully while the capacitor is attached); DLY = not X;
WLEN = (DLY and WEN) or RD. OPEN and WLEN drivers have four fingers (n 4 x 0.65, p 4 x 0.9): each drives 16 rows.
Sized on the EXTRACTED view (the schematic carries junction areas but no wiring capacitance, so its delays are
about 0.1-0.15 ns shorter): target at
tt 1.8 V, 27 C 0.49 / 0.65 / 0.86 / 1.06 ns for codes 0..3 (both cells extracted) (SW0 falling 50 % to WLEN rising 50 %,
row-decoder and row loads included). See the report for the measured table.

Layout: one row on the decoder's row template (height H = bitcell row pitch, 3.09 um from PINMAP.md; VSS
met1 rail at y = 0, VDD at y = H, n-well upper half, p- and n-taps at both ends, so the cell is its own DRC
context; a third tap column sits mid-cell for the 15 um latch-up rule). 43.12 um x 3.09 um. Drawn from `ssw_delay_draw.tcl` (a column list + track routes), helpers in
`layout_lib.tcl` (shared with row_decoder). Pins are met1 labels on the routed tracks.

Bench `bench/ssw_timing.spice` (cells ssw_delay + row_decoder, row 0 selected, SW0 load 16 switch gates
W = 0.6 + 10 fF, WL0 load 32 access gates W = 0.5 + 8 fF, WEN pulse 3 ns): RESULT ssw_delay,
order_margin_open (WL0 rising through 10 % VDD minus SW0 falling through 10 % VDD), order_margin_close
(SW0 rising through 10 % minus WL0 falling through 10 %), wl_pulse (WL0 50 % width); a read strobe RD after the
write: read_wl (WL0 peak / VDD) and read_sw_min (lowest SW0 / VDD during the read: the switch must stay closed).
