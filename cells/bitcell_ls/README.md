# bitcell_ls: low-swing 7T cell (6T + source switch)

STATUS (2026-12-16): schematic, layout (hand-painted, bitcell_ls_draw.tcl), DRC/LVS/area/PEX signed off,
benches run at both views. **OPEN: the write at the lowest trim codes fails with cbl = 20 fF when the unwritten
bitline floats (see "Write: open problem").** **OPEN (issue 15): read SNM on the whole cell with the bitlines at the
precharge level of the 77.4 fF column fails at the cold sf corners (spec/unmet.tcl).** Hold SNM, retention, area and
alpha = 0 pass.

## Schematic (bitcell_ls.spice, pins BL BLB WL SW VDD VSS)
| device | W/L (um) | why |
|---|---|---|
| PUL/PUR pfet | 0.42/0.5 | weak pull-up so the near-threshold access device wins the write (PU:AX W/L ratio ~1:8) |
| PDL/PDR nfet | 1.0/0.15 | read SNM: PD 0.9 with SW 1.0 gave 0.060 V at sf 1.8 V 85 C (fail); 1.0 with SW 1.2 gives 0.088 V |
| AXL/AXR nfet | 1.0/0.15 | write strength (AX 0.8 raises alpha_min by ~10 mV); same height as the PD: one uniform n-row |
| XSW nfet (S to VSS) | 1.2/0.15 | in series with the PD in a read; 1.2 vs 1.0 adds ~10-15 mV read SNM |

Sizing data (schematic, cbl 20 fF, twl 2.5 ns, build/bitcell_ls/ex/): read SNM at sf 1.8 V 85 C (worst point):
PD/SW/AX 0.9/1.0/1.0: 0.060; 1.0/1.2/1.0: 0.088; 1.2/1.2/1.0: 0.105; 1.2/1.4/1.0: 0.118; 0.9/1.0/0.8: 0.106 V.
alpha_min (floating BLB) rises ~+10 mV per +0.1 um PD, and AX 0.8 costs ~+10 mV. 1.0/1.2/1.0 is the smallest
set with >= 18 mV read margin everywhere that still fits one uniform 1.0 um n-row in 3.10 um of height.

## Layout (bitcell_ls.mag, 2.88 x 3.10 um = 8.928 um2; see PINMAP.md)
From y = 0: switch strip (VSS contacts on the shared VSS rail, horizontal SW poly with its contact at x = 0),
n-row y 0.81-1.81 (BL | AXL | Q | PDL | S | PDR | QB | AXR | BLB, vertical gates; S is bare diffusion that drops
as a 0.30 um neck into the switch drain, no contact), a band with the cross-coupling gate contacts (QB via li,
Q via a met1 jumper) and the WL poly contacts at x = 0 / 2.88 (shared by neighbours), p-row y 2.445-2.865
(Q | PUL | VDD | PUR | QB), WL met1 line, VDD rail on y = H. Each cell has its own p+ tap (VSS rail) and n+
tap (VDD rail at x = 0), shared by mirrored rows / neighbour columns. bitcell_tap.mag = tap/strap column slice.
bitcell_ls_2x2.mag = tap column + 2x2 (row 1 mirrored). FIXED_BBOX is written into the .mag by the draw script
in file units (Magic otherwise saves it doubled after a grid refinement; precharge_nload/wdrv_* show that:
`signoff.tcl area precharge_nload` prints 5.76 x 8.64 um).
Note: another sign-off job holding a read lock on the .mag makes Magic open it read-only and silently skip the
save; the draw script runs `locking disable`.

Sign-off (2026-12-16):
```
DRC bitcell_ls_2x2: PASS, 0 errors (drc(full))
LVS bitcell_ls: PASS (Circuits match uniquely, no property errors)
LVS bitcell_ls_2x2: PASS (Circuits match uniquely, no property errors)
AREA bitcell_ls: 2.880 x 3.100 um = 8.928 um2 (FIXED_BBOX)
PEX bitcell_ls: build/signoff/bitcell_ls/bitcell_ls.pexrc.spice
```

## Benches (cbl = 20 fF .param default, twl = 2.5 ns)
- hold_snm / read_snm (issue 15, docs/snm_whole_cell.md): the WHOLE cell of the run's view (schematic, or the R+C
  extraction for ext), with its one shared switch node S. The driver derives `bitcell_ls_split` from that netlist
  (bench line `*@split bitcell_ls`, scripts/snm_cell.tcl: gates driven by Q moved to port QI, by QB to QBI).
  Bitlines held at the level precharge_nload of the same view reaches on the 77.4 fF column 3.0 ns after PCH
  rises (cells/precharge_nload/bench/column_precharge.inc, shared with precharge_level.spice). Method
  (bench/snm_core.inc): Seevinck butterfly, each lobe's ties swept at its own margin (the plain 0 V-tie
  butterfly is printed as `*_tied`), and a twin (`*_twin`): series noise sources, 12-step bisection, each trial a
  100 ns slow transient. `make test` holds butterfly and twin within 10 mV at the CI points and shows that a
  planted W 0.5 pull-down breaks the comparison. (Before issue 15: two half cells from schematic devices, each with
  its own switch, bitlines at a bare nMOS's 20 fF / 5 ns level; ext equalled sch.)
- write_alpha (`*@codes 0 1 2 3`): write at alpha(code), at alpha = 0, bisection of alpha_min.
- mc_write: 40 runs, seed 17, alpha 0.15 V; write_ok_mc = 1 only if X1 wrote AND X2 (alpha = 0) kept its data in
  the same run; write_margin_mc per run. ~7 s per corner (tran step 20 ps).
- retention: fixed. One transient, bitlines held by an nMOS load; it prints retention_min_diff. The old
  "min diff = VDD" was real, not a bug: with SW low the open switch (W 1.2) still sinks more off-current than the
  PU/AX leakage feeds into S and the low node, so they stay within ~0.3 mV of VSS for 200 ns at 85 C (all corners).
- Both write benches have `blbhold` (0 default = unwritten bitline floats as in the column; 1 = held at vpre until
  WL falls, an idealised keeper). It must be edited in the bench (the wrapper's .param is overridden by the bench's).

## Results
Hold and read SNM, whole cell, sign-off coverage (5 corners x 1.6/1.8 V x -40/27/85 C, both views), 77.4 fF column
(2026-12-17, build/results/bitcell_ls__{hold,read}_snm.txt): hold SNM worst 528.6 mV sch / 528.5 mV ext (sf 1.6 V -40 C); read SNM worst 39.1 mV sch / 14.3 mV ext
(sf 1.6 V -40 C), under 70 mV also at sf 1.6 V 27 C ext (64.1 mV): spec/unmet.tcl. The twin agrees within 0.17 mV
(read) and 5.1 mV (hold) at all 60 points. A lower bitline level is the harder read (the '1' node droops towards it
against the weak pull-up): read SNM at sf 1.6 V -40 C ext 75.0 / 59.2 / 14.3 mV on a 30 / 40.3 / 77.4 fF column.
Before issue 15 (half cells, schematic only): read SNM worst 0.088 V (sf 1.8 V 85 C), hold SNM worst 0.529 V (sf 1.6 -40).
Retention ratio 50 (no flip in 200 ns), nowrite_alpha0 = 1 everywhere (short profile).

### Write: open problem
alpha_min (bisection, V), default bench (BLB floating, cbl 20 fF):
| point | sch | ext |
|---|---|---|
| tt 1.8 27 | 0.216 | 0.269 |
| ss 1.6 -40 / 85 | 0.181 / 0.181 | 0.228 / 0.230 |
| ff 1.8 -40 / 85 | 0.225 / 0.213 | 0.280 / 0.264 |
The floating BLB shares charge with the old low node QB and S when they are pulled up (droop ~0.1 V at 20 fF;
at 30 fF alpha_min fs 1.8 V = 0.136, at 50 fF 0.094). Codes 0-1 (and 2 at ext) fail; MC at alpha 0.15: all 40
fail at ss_mm/fs_mm 1.6 V (worst write margin -0.09 sch / -0.51 ext at fs_mm), no alpha = 0 flip.
With blbhold = 1 (BLB held at vpre) the lead's numbers are reproduced: alpha_min sch 0.089-0.108 V, ext
0.117-0.133 V (10 points, 27 C); MC 40 runs: sch 0 failures at ss_mm/fs_mm/sf_mm 1.6/1.8 V (worst write
margin +0.064 V, fs_mm 1.6), ext 2-3 failures at ss_mm, 3 (1.6 V) and 22 (1.8 V) at fs_mm, 0 at sf_mm.
So the write window at code 0 needs the unwritten bitline held (keeper/precharge kept on for that side) AND
less ext capacitance on S/QB, or a larger column capacitance, or the lowest code moved up; this is a column/
periphery decision for the lead.

Bench run times (tclsh scripts/run_benches.tcl -profile short, both views, 8 cores): retention 4.5 s, write_alpha
81 s, mc_write 15 s. hold_snm and read_snm (issue 15, 2 cores): 6 runs each at the CI points: hold 137 s, read 83 s of
ngspice (the 100 ns twin trials dominate; before: about 6 s a run).
