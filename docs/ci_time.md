# CI time of `make test`

## 2026-12-17, seventh session, with issue 15 (views check, whole-cell SNM, SNM twin): 2 cores
Clean clone of main at 75f9c16, `taskset -c 6,7 bash .ci/run`, nothing else running but the session's shell: 176
passed, 1 failed (the views check's must-fail 'own copy' case, which could not plant its copy in precharge_level.spice
after issue 15 moved that bench's precharge_nload into a shared include; fixed in be88862, checked alone: caught, 7 s),
test time 4458 s (74 min). The same kinds of runs took 1.5-1.9x as long as in the run of 94c4dd8 two hours earlier
on the same cores (energy sch 85-91 s against 48 s; calibration ext 220-244 s against 184 s): the machine itself was
slower. Scaled by that factor the run is about 2500 s; the issue-15 additions are the views check (43 runs, 27 of
the normal runs reused; ~5 min on 2 cores), the SNM benches (whole cell, 4 butterfly sweeps and a 12-step transient
bisection: hold ~84 s and read ~40 s per extracted run, were ~6 s) and the SNM twin's planted read runs (6, ~54 s).
The landed CI of the sixth session took 785 s on the CI machine for a run that took 1806 s here.

## 2026-12-17, seventh session: 2 cores, shared machine
Clean clone of main at 94c4dd8 (issue 14: the sense latch's head-node reset and three-finger equalizer, the new
handback bench and row), `taskset -c 6,7 bash .ci/run` (nproc 2, HOME a new empty folder) while this session's
probes and two helpers' runs used up to 6 other cores (up to four extracted tile runs at once): 150 passed, 0
failed, test time 2346 s (39 min 6 s); bench section 173 runs (the handback bench adds 6 runs of ~7 s). A quiet
machine gave 1806 s for the previous commit; the difference is the shared machine.

## 2026-12-17, sixth session, final: 2 cores on a quiet machine
Clean clone of main at 40a84ee (issue 13, and issue 14's fair baseline, bounded read and energy twin),
`taskset -c 6,7 bash .ci/run`, nothing else running: 147 passed, 0 failed, test time 1806 s (30 min 6 s); bench
section 167 runs in 1306 s (the energy twin adds 6 runs, its planted copy 6 more outside the pool; the leaves'
C-only extractions 12 checks). The same commit on 4 cores (taskset -c 0-3, quiet after the first minutes): 1318 s.
A 2-core run of 509a4fe made while two other CI runs used the other six cores took 3902 s: ten tile runs at
once need more than the 24 GB of memory.

## 2026-12-17, sixth session: 2 cores, with gates, consistency and layout-edge faults
Clean clone of main at 4d6b6bb, `taskset -c 6,7 bash .ci/run` (nproc 2, HOME a new empty folder) while two
helpers ran tile benches on the other cores: 125 passed, 0 failed, test time 2260 s. Bench section: 161 runs in
1763 s (was 157 runs: the code-independent write_nodestroy points now run once instead of at four codes, -12;
the alpha window's upper edge adds its 85 C points, +16). Spec gates (17 rows, 393 cases) and the seven checker
mutants about 60 s, the consistency test and its ten planted disagreements about 25 s, planted faults 249 s
(11 recipes, 4 must-pass controls). A run of the previous main (e117584) with 6 ngspice jobs on 8 cores took
920 s; the first run of this change on 2 cores, 2456 s, had one missed fault (fixed in 4d6b6bb).

## 2026-12-16, fifth session: 2 cores, one ngspice pool
All runs below are clean clones of main pinned with `taskset -c 6,7 bash .ci/run` (nproc 2), while this machine's
other six cores ran other ngspice jobs (tile runs of the helpers or of the sign-off sweeps). That load slowed
everything: the same Magic DRC of tile_32 took 29.6 s in the first run and 57.2 s in the second. The landed CI of
the third session (stop 10) took 3659 s on the CI machine, against 2768 s for the same commit here. So a local
figure should be scaled by about 1.3 for CI.
- main at cccf8f5 (fourth session's tile, sequential benches): 94 passed, 1 failed (ssw_gate_vdd MISSED);
  wall 40 min 46 s, user CPU 65 min 22 s; benches 31.5 min, planted faults ~7 min (sequential).
- main at 9a02cdf (one pool for all bench runs, fault recipes side by side, ssw_gate_vdd fixed): 95 passed,
  0 failed; wall 40 min 18 s, user CPU 74 min 12 s (the heavier load: DRC steps took 1.8-1.9x as long as in the
  first run). Bench section: 154 runs, 1894 s wall against 1935 s of summed run time per core, so the two cores
  stayed busy the whole time.
- main at ff65613 (final tile with the shielded PCHB riser, calibration short form: code 0 on the extracted tile,
  bitcell write bisection only in the code-0 run), machine quiet apart from this run: sign-off section 193 s of
  checks, bench section 157 runs in 2259 s wall, spec check 16 passed, 0 failed; whole run 97 passed, 0 failed,
  46 min 1 s wall, user CPU 86 min 53 s (test time 2760 s). With the 1.3 factor seen before, CI would take about
  60 min, so the next session must cut CI time first (candidates: the cycle bench's bisection steps in the short
  form, a trimmed array for the short pattern form, sign-off checks run side by side).

## 2026-12-16, third session: 2 cores, with the tile benches
Clean clone of main at commit 79b0ad9, `taskset -c 6,7 bash .ci/run` (nproc 2, so 2 ngspice jobs at a time), while
other simulations ran on the machine's other cores: 95 passed, 0 failed; wall 46 min 8 s ("test time 2768 s").
Largest steps: tile pattern bench 545 s (16 cycles, code 0, tt / ss 1.6 V 85 C / ff 1.8 V 85 C, schematic and
extracted), planted faults 556 s (six recipes; the bitline-open fault now also runs the pattern test on the
extracted faulty tile), tile cycle bench 346 s, tile energy bench 252 s, bitcell write bench 178 s, switch-timer
bench 157 s (was 517 s: step ceiling 10 ps), sense-latch Monte Carlo 145 s, row-decoder bench 94 s (was 265-350 s).
Margin against the 60 min limit: about 14 min. Each tile ngspice run needs ~2.5 GB of memory.
An earlier run of the same benches (commit dfe730f) took 61 min 29 s: the extracted tile's capacitors came out of
Magic in a different order on every extraction, and a tile bench then ran 3 to 30+ minutes for the same circuit;
scripts/magic_job.tcl now writes them in a fixed order.


## 2026-12-16, second session: 2 cores
Measured on a clean clone of main (commit 81db83a: RD read path, flat C-only extracted tile, bitline-open fault),
`taskset -c 0,1 bash .ci/run` on this machine (8 cores, the run pinned to two of them; `nproc` then reports 2, so
the sweep driver runs 2 ngspice jobs at a time): 87 passed, 0 failed; wall 29 min 12 s, user CPU 47 min 20 s
("test time 1752 s" in its output). Slowest steps: switch-timer bench with its new read phase (517 s), row
decoder bench (265 s), planted faults (254 s, five recipes incl. the bitline-open LVS check), bitcell write bench
(153 s), sense-latch Monte Carlo (128 s). Margin against the 60 min limit: about 30 min.

Not yet in the measured run: the tile benches in bench/wip (pattern, cycle, energy, calibration). Their short
forms cost, per ngspice run on one core: pattern (16 cycles) 1.2 min schematic / 2.2 min extracted at tt,
energy 1.7-3 min, cycle (4 trials) 4 min, calibration 1.3 min schematic; the extracted tile runs at ss and ff
took 12-23 min or more (not finished) and must be understood before these benches join CI. Each tile run needs
about 2.5 GB of memory.

## 2026-12-16, first session: 8 cores
Clean clone of main (commit with the redesigned sense latch), 8 cores shared with other jobs (load above 8):
87 passed, 0 failed; wall 31 min 47 s, user CPU 53 min 57 s.
