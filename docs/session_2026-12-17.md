# Session of 2026-12-17 (sixth)

## Issue 13: `make` that signs off, gates just past every limit, one list of unmet figures - resolved

- `make` (default goal all): DRC, LVS, PEX, area, every bench at sign-off coverage, spec check, datasheet, as
  file stamps under build/stamp with real prerequisites (LVS before PEX of a top: both extract in its folder).
  `make -j 6 drc lvs pex area` on a clean clone: 58 s, rc 0; a second call does nothing. `env -u PDK_ROOT make`
  (and make tile-layout) stop with check-env's message. `make help` names the default.
- `make datasheet [PROFILE=short|signoff]` writes docs/datasheet.md and docs/datasheet/*.png only from a complete
  result set; on a fresh clone it names 1054 missing items (989 points, 42 sign-off files, 15 tables, 8 plots)
  and leaves docs/ untouched. Every table states its profile and points.
- spec/unmet.tcl: the one list (row, point, value, reason). A row whose failing points are all listed is UNMET; a
  listed point that passes again fails the row. `make test` prints it; PENDING is gone. `make release` refuses to
  tag while it holds a row. Today 8 entries: the alpha window's upper edge per code (a new derived row,
  write_alpha_hi, <= 0.30 V: the four codes span 0.19-0.46 V over the sign-off corners, 12/22/43/47 of 60 points
  over at codes 0-3; issue 16) and the two tile sign-off points that never finished (energy ss 1.8 V ext, cycle
  ss 1.6 V -40 C ext; issue 19).
- Spec check rewritten per point: a row reads only its own bench's results file (the precharge row had been
  taking precharge_pfull's figure too), judges every measured line within its coverage, and fails a missing
  point, a non-numeric value, an unknown view or code, a point given twice with different values.
- Gates (scripts/gates.tcl), generated from spec.tcl: 393 cases over 17 rows. Must pass: at the limit (short and
  sign-off sets) 34, one step inside 17, a point repeated with its value 17. Must fail: one step past at one point,
  at every point and at a coverage point beyond the short form 48; missing (a point, the row, a sign-off point,
  and a point moved off in corner 16, supply 16, temperature 16, view 17, code 9) 125; another bench's file 17;
  non-numeric 34; unknown view or code 34; a point given twice 17; unmet list (a listed failure is UNMET 17, an
  unlisted one fails 16, a listed point that passes fails 17). Seven planted checker bugs (min/max swapped, <=
  for <, the limit in display units, temperature or code ignored, duplicates accepted, any file counted) are
  each found.
- Layout gates as fault recipes (a helper): poly.2 and met1.2 at the rule pass, one 0.005 um grid step under
  fail naming only that rule; the bitcell pull-up one grid step wider fails LVS with property errors only
  (netgen's kit setup tolerates 1 % of W: a step shows only on W < 0.4975 um).
- Consistency (scripts/consistency.tcl): the brief's table (tests/fixtures/BRIEF.md, copied by command) word for
  word in spec.tcl (two rows had been retyped short), each limit against the brief's text (op and value, factor 2
  with a reason), the decks of a dry run of both profiles read back against the rows' points (expanded
  independently), and each deck's netlist against EXT_CORNER / PEX_C_ONLY (now in spec.tcl). Ten planted
  disagreements are each found.
- One reading of coverage (scripts/coverage.tcl): benches that feed spec rows take their codes from the rows;
  supply/pattern rows now name codes {0..3} (short: 0), cycle and energy code {3}. The short form runs 161
  runs (code-independent points once, the alpha upper edge at 85 C).
- Progress: `run k of N: bench point (s)` as runs finish, streamed by make test. .ci/run sets HOME to a new
  empty folder. .gitignore hides *.spef *.def *.log.
- CI: 125 passed, 0 failed, 2260 s on 2 cores (loaded machine). The first run of the change missed the
  ssw_gate_vdd fault: its failing point (fs 85 C) lies outside the short points and the checker judged only
  required points; fixed, with a gate case for it.

## Found and left for their issues
- The R+C leaf netlists (Magic extresist + ext2spice) count ground capacitance twice: the node C of the plain
  extraction plus every rnode C of the net (bitcell BL to VSS 0.499 fF in pexrc vs 0.203 fF in pexc; a
  helper's twin measures a column bitline at 70.8 fF R+C vs 42.6 fF C-only vs 14.5 fF schematic). Every `ext`
  leaf figure is affected (issues 15, 18). The row decoder's R+C netlist also holds WL7, WL9, WL11 high with
  all inputs low (its LVS netlist does not).
- The sense latch has a DC path with SAE low and split data lines (DL -> transmission gate -> ... -> XRQ -> VSS):
  7-10 fC per precharge after a read, and in a baseline write it pulls the unwritten bitline from 1.9 to 0.8 V
  (docs/energy_twin.md, issue 14).
- The tile energy bench's `meas integ` reads 6-11 % low in the schematic view (reltol / step on the precharge
  spikes).

## Issue 14: energy - a fair baseline, billing, bounded read, twin - partly resolved (two helpers)
- Fair baseline (tile/README.md): the baseline mux is an even low-swing column's twin (even channel on BLX under
  CS/CSB, odd channel on a dummy pair at VPCX). Tile DRC 0 (Magic, KLayout), LVS unique match. Extracted column
  capacitances agree within 10 % (BL0 / BLX: 77.4 / 71.5-75.2 fF with the data line on, 40.3 / 36.8-37.8 fF off;
  DL0 / DLX 35.5 / 32.3-34.8 fF).
- Billing: shared lines (PCHB, CS, CSB, SAE) split by gate load per column, one rule in the bench header and the
  hand analysis; the baseline mux's dummy half billed to no column. The extracted view had measured no SW-line
  charge (schematic node names): fixed.
- Bounded read: RD 0.6 ns, SAE 1.3 ns after RD in the pattern, cycle and energy benches (bench/timing.tcl, shared
  with the twin): 127 mV at SAE at the worst corner (ss 1.6 V -40 C ext) against 84 mV (offset 33.8 mV + 50 mV).
  It fails the code-0 rewrite after a read at ss 1.6 V -40 C ext (6 errors in 16 cycles: the latch hands its nodes
  back to the data lines): listed unmet. RD 1.0 ns passes there (0 errors) but the extracted energy run at ff 1.8 V
  (a CI point) stalled with it, so it did not land.
- Energy, code 3 / code 0, column-supply ratio 0.165-0.285 / 0.157-0.271, with the periphery share 0.614-0.694 /
  0.609-0.686 at the CI points; sign-off: energy_total over 0.7 at tt 1.6 V, sf 1.6 V, sf 1.8 V schematic
  (0.7034-0.7066, listed unmet). Whole tile per write-read cycle 8.5 pJ (tt 1.8 V ext), 1.07 pJ per bit of the
  8-bit word; docs/energy_fair_baseline.md section 5. The paper's one-fifth is not reached: reads dominate.
- Twin (bench/energy_twin.spice, docs/energy_twin.md): one low-swing and one baseline column from the leaves,
  the same sequence and timing; energy by supply charge and by C x dV x V. In CI: it agrees with the tile bench
  within 20 % at tt 1.8 V, ss 1.6 V, ff 1.8 V, sch and ext (worst 13.7 %, the extracted ratio), and a planted twin
  with the baseline data line always on fails 10 of 18 comparisons. Its ext view takes the leaves' C-only
  netlists (spec.tcl EXT_CONLY_BENCHES), like the tile's C-only view.
- Open for issue 14: a sense-latch reset (then the 0.6 ns read passes everywhere), a self-timed read word line to
  bound the swing at every corner and view.

# Seventh session (2026-12-17)

## Issue 13 - resolved (checked again on a clean clone)
`make -n | head` starts the sign-off (check-env, tile schematic, tile layout, LVS, PEX); `env -u PDK_ROOT make` stops
with check-env's message; `make datasheet` on a fresh clone exits non-zero naming the missing results and leaves
docs/ untouched; `make help` names the default goal `all`. The gates now count 18 rows (the new sa_handback row got
its 23 cases without any hand-written case).

## Issue 14 - resolved: the sense latch's hand-back after a bounded read (docs/sense_latch_handback.md)
- Cause of the listed failure (code-0 rewrite after a bounded read, ss 1.6 V -40 C extracted), from waveform probes of
  the flat extracted tile: the latch's floating head node H (left near 1.06 V) bled through the lvt latch pMOS into
  the data lines over the whole precharge, and the W 1 equalizer left DLB above DL: the data lines ended 40-50 mV over
  their bitlines, which the nMOS loads cannot pull down and the mux hardly passes at ss -40 C.
- Nine candidate edits tried on the flat extracted tile; chosen: XHD (nMOS W 0.42, H -> VSS, gate SAEB, a new row R)
  and the equalizer as three W 1 fingers. Leaf and tile DRC 0 (Magic full, KLayout), LVS unique match; latch
  5.76 x 13.80 um, tile 109.36 x 101.40 um, 3279 transistors.
- Pattern at ss 1.6 V -40 C: 16 cycles, every code, both views: 0 errors (was 6 at code 0 ext). 40 cycles: codes 1-3
  ext 0 errors; code 0 ext 9 errors (31 with the old latch); tt 1.6/1.8 V and ss 1.8 V -40 C code 0 ext: 0. The
  remaining code-0 errors are the write margin from a settled bitline (RD 1.0 ns gives 0 errors; holding WE longer,
  43): listed in spec/unmet.tcl under issue 16.
- New bench cells/sense_latch/bench/handback.spice and derived row sa_handback (<= 0 mV): worst -1.6 mV (ff 1.8 V
  85 C sch), -3.6 mV at the CI points; the previous latch gave +2.0 mV at ss 1.6 V -40 C sch.
- Energy rows at every sign-off point (19 of 20; ss 1.8 V ext stalls, issue 19): energy_ratio worst 0.289 (ff 1.8 V
  sch), energy_ratio_total worst 0.691 (sf 1.8 V sch): the three schematic points over 0.7 leave the unmet list.
  Whole tile 9.16 pJ per write-read cycle, 1.15 pJ per bit (tt 1.8 V ext, code 3); 6.28 pJ / 0.79 pJ sch. Read at
  ss 1.6 V -40 C ext: 112.7 mV at SAE against the 95 mV target (worst offset 45.1 mV + 50 mV). Tables:
  docs/energy_fair_baseline.md section 6.
- Latch figures: sa_delay ss 1.6 V 27 C 0.314 / 0.437 ns sch / ext (+1.5 % / +6 %); offset_mc ss_mm worst 45.1 / 20.5
  mV (the three new devices shift the fixed-seed draws: a different 40-run sample), sa_margin 14.9 mV (sch).
- CI-style run of 94c4dd8 on 2 cores (shared machine): 150 passed, 0 failed, 2346 s.

## Issue 15 - resolved (two helpers: docs/snm_whole_cell.md, docs/viewcheck.md)
- Views check for every bench (scripts/viewcheck.tcl): a planted copy of one extracted netlist per bench (one device's
  W scaled) must move the ext figure by more than 1 % at one point, the sch deck must stay byte-identical and the sch
  figures equal. 21 benches: the 16 cell benches, the energy bench and its twin by runs, pattern / cycle /
  calibration on their decks through the energy run. It found the SNM benches' half cells (their figures stayed the
  same to the last digit); after their rewrite they pass (tt 1.8 V 27 C: hold -5.7 %, read -52.8 %). Must-fail cases:
  a bench measuring its own schematic copy, an ext view pointed at the schematic: both caught.
- Hold and read SNM on the whole cell of the run's view, one shared S: the driver derives a split copy (gates moved
  to QI / QBI) from the very netlist the run includes (`*@split`, scripts/snm_cell.tcl); butterfly with each lobe's
  ties at its own margin (the plain 0 V-tie butterfly over-reads by up to 27 mV with the shared S; printed as
  *_tied); twin: series noise sources and a 12-step bisection of slow transients. Butterfly vs twin at the CI points:
  within 0.2 mV; over the 60 points within 0.17 mV (read) and 5.1 mV (hold). A planted pull-down at W 0.5 moves the
  read twin 75.6-134.7 mV away: the comparison fails as it must.
- Bitlines at the level precharge_nload reaches 3.0 ns after PCH on the selected column (77.4 fF with its data line,
  the heaviest and for this cell the harder case), from one include shared with precharge_level
  (cells/precharge_nload/bench/column_precharge.inc); precharge_err now up to 46.3 mV (ss 1.8 V 85 C ext, limit 50).
- Worst over 30 points x 2 views: hold 528.6 mV sch / 528.5 mV ext (sf 1.6 V -40 C); read 39.1 mV sch / 14.3 mV ext
  (sf 1.6 V -40 C): under 70 mV there and at sf 1.6 V 27 C ext (64.1 mV), listed in spec/unmet.tcl. ext differs from
  sch at every point (read -30.0 to -2.4 mV). The read row's short form moved to -40 C, where its worst now is.
