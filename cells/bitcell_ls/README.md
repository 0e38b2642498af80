# bitcell_ls: low-swing 7T cell (6T + source switch)

STATUS (2026-12-16): schematic, layout (hand-painted, bitcell_ls_draw.tcl), DRC/LVS/area/PEX signed off,
benches run at both views. **OPEN: the write at the lowest trim codes fails with cbl = 20 fF when the unwritten
bitline floats (see "Write: open problem").** Read/hold SNM, retention, area and alpha = 0 pass.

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
- hold_snm / read_snm: Seevinck butterfly on two half cells (each its own closed switch: conservative). The
  half-cell sizes are NOT hand-copied: the bench loads a real instance XREF and, at the schematic view, reads
  W/L of its devices (@m.xref.xpdl...[w]) and sets the half-cell params by alterparam + reset. The extracted
  netlist names devices X0..Xn, so there a .param fallback (= schematic, tied to the layout by LVS) is used.
  Driving Q of a real full instance by its flattened name (x1.q) was tried: the shared S then helps and gives
  ~2.6x higher values (0.234 vs 0.089 V) because the forced node also feeds the other PD's drain; not used.
- write_alpha (`*@codes 0 1 2 3`): write at alpha(code), at alpha = 0, bisection of alpha_min.
- mc_write: 40 runs, seed 17, alpha 0.15 V; write_ok_mc = 1 only if X1 wrote AND X2 (alpha = 0) kept its data in
  the same run; write_margin_mc per run. ~7 s per corner (tran step 20 ps).
- retention: fixed. One transient, bitlines held by an nMOS load; it prints retention_min_diff. The old
  "min diff = VDD" was real, not a bug: with SW low the open switch (W 1.2) still sinks more off-current than the
  PU/AX leakage feeds into S and the low node, so they stay within ~0.3 mV of VSS for 200 ns at 85 C (all corners).
- Both write benches have `blbhold` (0 default = unwritten bitline floats as in the column; 1 = held at vpre until
  WL falls, an idealised keeper). It must be edited in the bench (the wrapper's .param is overridden by the bench's).

## Results
Schematic, full corners (build/bitcell_ls/rsnm_full.txt, hsnm_full.txt; 5 corners x 1.6/1.8 V x -40/27/85 C):
read SNM worst 0.088 V (sf 1.8 V 85 C), next 0.112 (sf 1.6 85), 0.118 (sf 1.8 27); hold SNM worst 0.529 V (sf 1.6 -40).
Short profile (build/results, both views; ext uses the fallback sizes): hold 614 mV worst, read 129 mV worst at the
short points, retention ratio 50 (no flip in 200 ns), nowrite_alpha0 = 1 everywhere.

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

Bench run times (tclsh scripts/run_benches.tcl -profile short, both views, 8 cores): hold_snm 13 s, read_snm 13 s,
retention 4.5 s, write_alpha 81 s, mc_write 15 s.
