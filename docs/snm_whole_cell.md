# Hold and read SNM on the whole cell (issue 15, part A)

## What changed
Before: hold_snm and read_snm built two half cells from schematic devices (each inverter with its own copy of the
source switch), so the `ext` figure equalled the `sch` figure to the last digit, and read_snm held its bitlines
at the level of a bare nMOS charging 20 fF for 5 ns.

Now (cells/bitcell_ls/bench/snm_core.inc, shared by hold_snm.spice and read_snm.spice):
- **The cell of the run's view, whole.** A bench line `*@split bitcell_ls` makes the sweep driver
  (scripts/sweep.tcl) derive `bitcell_ls_split` from the very netlist the run includes: the schematic, the R+C
  extraction for `ext`, or a planted FAULT_DIR copy. scripts/snm_cell.tcl moves the gates driven by Q (in the
  extraction: any node Q, Q.t3, ...) to a new port QI and those driven by QB to QBI, and exposes Q and QB; the
  one shared switch node S stays as it is. The split is exact at DC (a moved gate carries no DC current; the gate
  poly left on the Q or QB network of the R+C netlist is a dangling branch). The split file sits in the run's
  folder and names its source.
- **Bitlines at the real precharge level.** cells/precharge_nload/bench/column_precharge.inc is the one definition
  of the column precharge (precharge_nload of the same view on the column load, PCH/PCHB, start state, read time
  3.0 ns after PCH rises); precharge_level.spice and the SNM benches include it, and the SNM benches hold BL and
  BLB at v(bl), v(blb) of that run (`*_vbl` equals precharge_level to 10 uV at all 60 points).
- **Butterfly** (Seevinck rotated axes, min of the two lobes): curve 1 is inverter A (QBI -> Q) with QI tied to Q,
  curve 2 inverter B (QI -> QB) with QBI tied to QB. With the shared S the plain butterfly (ties at 0 V, printed as
  `*_tied`) is not the noise margin: a static noise n in series with both inputs also moves the *other*
  inverter's input by n, and through S that moves the curve. So each lobe's curves are swept again with the ties
  at the noise that lobe tolerates (lobe Q=1: QI = Q - t, QBI = QB + t; t = the lobe's last SNM), 4 sweeps in all
  (a count; the change per sweep shrinks 7- to 30-fold; last change printed as `*_fixerr`, at most 0.43 mV over
  the sign-off). The square's corners are then the cell's own state at noise t: `hold_snm` / `read_snm` is the whole
  cell's static noise margin.
- **Twin** (`*_twin`): DC noise sources in series with both inverter inputs of the same split cell, opposite
  sense, each lobe in its destroying polarity; 12-step bisection of the flip voltage on [0, VDD/2]. Each trial is
  a slow transient: the noise starts at -VDD (one stable state, so the first operating point is unique; checked),
  ramps to the trial value in 10 ns and is held 100 ns; the sign of Q - QB at the end is the verdict; a first trial
  at VDD/2 must flip both lobes. Not a DC sweep: the driver's ngspice runs in HSPICE compatibility (`hsa`), where
  every point of a DC sweep is a fresh operating point, and DC sweeps of this cell jumped between the two states
  (twin 43 mV for 102 mV, 0.1 mV for 75 mV at sf 1.6 V -40 C read); and near the flip voltage the cell leaves its
  vanished state slowly (flip after 13, 21, 38, 80 ns at 25, 10, 3, 1 mV past it, sf 1.6 V -40 C read ext), so a
  10 ns hold read 40 mV high there.

Checks of the method:
- With the switch split in two (each inverter its own S), tied butterfly and twin agree: 182.16 vs 182.26 mV (tt 1.8
  V 27 C read sch, 30 fF). With the shared S the tied butterfly sits up to 27.3 mV above the tie-corrected one (read,
  fs 1.8 V 85 C ext, 30 fF column; 22.7 mV with 77.4 fF), which is within 0.3 mV of the twin (read).
- `make test` (scripts/test.tcl, section "SNM twin") holds butterfly and twin within 10 mV at the CI points of both
  rows, both views (scripts/snm_cell.tcl compare), and plants a copy of the cell with the pull-down of Q at W 0.5
  (not 1.0) in the schematic and in the R+C extraction (scripts/snm_cell.tcl plant, FAULT_DIR): the read twin on
  it must differ from the healthy butterfly by more than 10 mV at every read CI point, both views.

## Column load: the heaviest, because a lower bitline is the harder read
bench/column_caps.tcl measured BL0 of the extracted tile at 40.3 fF with its data line off and 77.4 fF with it on;
precharge_level used 30 fF. The brief expected the lightest load to be the conservative one (it charges highest).
For this cell it is the other way round: the bitline sits near VDD - VTH, far below VDD, and in a read the access
device pulls the '1' node down towards it against the weak pull-up (0.42/0.5); a lower level pulls harder (the
'1' level on the read butterfly with the other input at 0.05 V, sf 1.6 V -40 C ext: 1.586, 1.582, 1.566 V at 30,
40.3, 77.4 fF). Read SNM, sf 1.6 V -40 C, at the three loads (butterfly, mV):

| column load | level sch / ext (V) | read SNM sch | read SNM ext |
|---|---|---|---|
| 30 fF (precharge_level before) | 0.8893 / 0.8827 | 101.9 | 75.0 |
| 40.3 fF (data line off) | 0.8789 / 0.8733 | 85.2 | 59.2 |
| 77.4 fF (data line on: the selected column) | 0.8529 / 0.8486 | 39.1 | 14.3 |

Over all 60 points the 77.4 fF column gives 14-69 mV less read SNM than 30 fF. The include now holds 77.4 fF (the
selected column: the mux joins its data line to the bitline; taken here as charged only through it during the
precharge, which the tile's precharge timing should confirm; if the data line is joined only after the precharge,
the column is 40.3 fF and the worst read SNM 59.2 mV ext, still under 70 mV). This changes precharge_level's figures: level 31-48 mV lower at 3.0 ns, precharge_err changes by -8.9
to +44.1 mV, at most 46.3 mV (ss 1.8 V 85 C ext), still under its 50 mV limit; precharge_eq_diff at most 0.1 mV.
Before the change the 16 points run with the include at 30 fF gave precharge_level's 80 figures identical to the
old bench.

## Butterfly vs twin at the CI points (mV)
Both rows' CI points (spec.tcl SHORT_POINTS at xtemp 85 C), both views, 77.4 fF column (figures of the sign-off
run; `make test` reruns them and scripts/snm_cell.tcl compare prints this table):

| figure | point | view | butterfly | twin | twin - butterfly |
|---|---|---|---|---|---|
| hold_snm | ff 1.8 V 85 C | ext | 627.8 | 627.9 | +0.0 |
| hold_snm | ff 1.8 V 85 C | sch | 629.2 | 629.2 | -0.0 |
| hold_snm | ss 1.6 V 85 C | ext | 614.5 | 614.6 | +0.0 |
| hold_snm | ss 1.6 V 85 C | sch | 614.8 | 614.9 | +0.1 |
| hold_snm | tt 1.8 V 27 C | ext | 657.0 | 657.1 | +0.1 |
| hold_snm | tt 1.8 V 27 C | sch | 657.6 | 657.5 | -0.1 |
| read_snm | ff 1.8 V 85 C | ext | 204.9 | 204.9 | -0.0 |
| read_snm | ff 1.8 V 85 C | sch | 207.3 | 207.3 | +0.0 |
| read_snm | ss 1.6 V 85 C | ext | 170.4 | 170.4 | -0.0 |
| read_snm | ss 1.6 V 85 C | sch | 186.6 | 186.6 | -0.0 |
| read_snm | tt 1.8 V 27 C | ext | 218.8 | 219.0 | +0.1 |
| read_snm | tt 1.8 V 27 C | sch | 230.4 | 230.4 | -0.0 |

Over all 60 points of each row: |twin - butterfly| at most 0.17 mV for read, 5.1 mV for hold (ss 1.6 V -40 C ext,
twin higher: the hold flip near the flip voltage is slower than the 100 ns hold at cold corners; 3 points over
2 mV, all cold). Must-fail: with the pull-down of Q at W 0.5 (planted in both views), the read twin gives 72.6-110.4 mV against the
healthy butterfly's 170.4-230.4 mV: 75.6 to 134.7 mV apart at each of the 6 read CI points, so the comparison fails
(`compare -expect fail` requires every point beyond 10 mV). The hold row barely moves with this fault (1.6-4.6 mV
at the CI points, tried with the 30 fF column), so the must-fail case runs the read row only.

## Worst over the sign-off coverage (30 points x 2 views, 77.4 fF column)
| row | view | worst | point | tied | twin | bitline |
|---|---|---|---|---|---|---|
| hold_snm | sch | 528.6 mV | sf 1.6 V -40 C | 528.6 | 530.0 | 0.853 V |
| hold_snm | ext | 528.5 mV | sf 1.6 V -40 C | 528.6 | 531.5 | 0.849 V |
| read_snm | sch | 39.1 mV | sf 1.6 V -40 C | 39.1 | 39.2 | 0.853 V |
| read_snm | ext | 14.3 mV | sf 1.6 V -40 C | 14.3 | 14.4 | 0.849 V |

Hold passes everywhere (limit 150 mV). Read SNM is under 70 mV at three points, now in spec/unmet.tcl (the read
row is UNMET, not moved): sf 1.6 V -40 C sch 39.1 mV, sf 1.6 V -40 C ext 14.3 mV, sf 1.6 V 27 C ext 64.1 mV.
Next lowest read: sf 1.6 V 27 C sch 86.5 mV, ss 1.6 V -40 C ext 94.7 mV, tt 1.6 V -40 C ext 100.7 mV.
ext - sch: read -30.0 to -2.4 mV (every point differs), hold -1.4 to -0.02 mV. Sign-off run: 120 runs in 1084 s on
2 cores (hold 1309 s, read 848 s of ngspice).

## Half cell vs whole cell
Old bench (two half cells, bitlines at the bare-nMOS 20 fF / 5 ns level) against the whole cell at the same
points, schematic view, mV; the whole cell at the old 30 fF column and at the 77.4 fF column:

| point | old half cells | whole cell 30 fF sch / ext | whole cell 77.4 fF sch / ext |
|---|---|---|---|
| read sf 1.8 V 85 C (old worst) | 88.4 | 188.3 / 186.8 | 164.4 / 156.8 |
| read sf 1.6 V -40 C (new worst) | 132.8 | 101.9 / 75.0 | 39.1 / 14.3 |
| read tt 1.8 V 85 C | 156.5 | 242.9 / 242.1 | 223.2 / 217.9 |
| read ss 1.6 V -40 C | 197.2 | 174.7 / 152.4 | 114.0 / 94.7 |
| hold sf 1.6 V -40 C (worst) | 528.6 | 528.6 / 528.5 | 528.6 / 528.5 |
| hold ff 1.8 V 85 C | 633.1 | 629.2 / 627.8 | 629.2 / 627.8 |

Two effects mix in the read column: the method (the shared S raises the read SNM: at tt 1.8 V 27 C sch, 30 fF, two
separate switches give 182.2 mV, the shared one 258.0 mV; the old comment's "2.6x" at sf 1.8 V 27 C was the same
effect) and the bitline level (the old bench's level was higher, which hurt hot corners, where the '0' node is
lifted, and spared cold ones, where the '1' node droops). Hold SNM hardly depends on either (within 4 mV).
The extracted view now differs from the schematic wherever extraction changes the cell: read SNM ext - sch from
-27 to +1.1 mV at 30 fF (the wiring R in series with the pull-downs and the access devices), hold -1.4 to 0 mV.

## Noticed, left alone
- The fault recipe tests/cases/faults/pu_missized.tcl (access devices W 2.0 in the schematic) relied on the half
  cells. On the whole cell with the 30 fF column its read SNM at the CI points was 73.2 mV (ss 1.6 V 85 C sch:
  missed); with the 77.4 fF column it is 0 mV at all three CI points (caught again, `faults.tcl` run on that recipe:
  "all caught"). The read row's short form sits at 85 C (spec.tcl xtemp), while the whole cell's worst is now cold
  (sf 1.6 V -40 C; the short form's ss/ff points give 170-231 mV): moving the row's xtemp to -40 is for the lead.
- The hold figure of the twin needs its 100 ns hold at cold corners (up to 5.1 mV high); a longer hold costs CI time.
- plots.tcl labels the butterfly plot "Seevinck half-cells"; the plotted file now holds the whole cell's plain
  (0 V-tie) curves.
