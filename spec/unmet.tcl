# Figures not yet met: the project's one list. `make test` prints it on every run, the spec check marks a row
# whose every failing point is listed here UNMET instead of FAIL (and fails a listed point that passes again),
# and `make release` refuses to tag while this list holds an entry.
#   unmet ROW {corner vdd temp view code} VALUE "reason, and the next design step"
# A point field may be '*' (any value). VALUE is the measured value in SI units, or "none" when no run gave one.
set UNMET {}

# The alpha window's upper edge (row write_alpha_hi, sign-off sweep of cells/wdrv_alpha/bench/write_alpha.spice,
# 2026-12-17: 240 runs). The four codes span 0.19-0.46 V over the corners instead of the brief's 0.15-0.30 V:
# the sink was sized for the extracted 32 fF column in the fourth session, which raised every code, and the
# schematic view (no wiring capacitance) pulls about 20 % more than the extracted one. Worst per code, both at
# ff 1.8 V 85 C sch; over 0.30 V at 12, 22, 43 and 47 of 60 points. Next step (issue 16): re-center the four
# codes in near-equal steps across a 2:1 range, the lowest still writing with 40-run MC margin.
unmet write_alpha_hi {* * * * 0} 0.340 "code 0 pulls up to 0.340 V (ff 1.8 V 85 C sch): trim placed above the brief's window; issue 16"
unmet write_alpha_hi {* * * * 1} 0.380 "code 1 pulls up to 0.380 V (ff 1.8 V 85 C sch): trim placed above the brief's window; issue 16"
unmet write_alpha_hi {* * * * 2} 0.425 "code 2 pulls up to 0.425 V (ff 1.8 V 85 C sch): trim placed above the brief's window; issue 16"
unmet write_alpha_hi {* * * * 3} 0.457 "code 3 pulls up to 0.457 V (ff 1.8 V 85 C sch): trim placed above the brief's window; issue 16"

# Whole-column energy at sign-off points, schematic view (issue 14, 2026-12-17: run_benches -profile signoff on
# bench/energy.spice). With the fair baseline (its mux an even low-swing column's twin) and the gate-load split of
# the shared control lines (PCHB, CS, CSB, SAE), the whole-column ratio is 0.61-0.66 extracted and 0.68-0.71 in the
# schematic view, where the pin-timed 0.6 ns read word line (set for the extracted ss 1.6 V -40 C margin) still
# discharges most of the bitline (swing at word-line fall 0.84-1.12 V on the low-swing column). Next step: a
# self-timed read word line (replica bitline in ssw_delay's RD path) that bounds the read swing at every corner
# and view; docs/energy_fair_baseline.md.
unmet energy_total {tt 1.6 27 sch 3} 0.7035 "whole-column ratio over 0.7 in the schematic view (read swing unbounded there); self-timed read word line next, issue 14"
unmet energy_total {sf 1.6 27 sch 3} 0.7034 "whole-column ratio over 0.7 in the schematic view (read swing unbounded there); self-timed read word line next, issue 14"
unmet energy_total {sf 1.8 27 sch 3} 0.7066 "whole-column ratio over 0.7 in the schematic view (read swing unbounded there); self-timed read word line next, issue 14"

# Pattern test at ss 1.6 V -40 C, extracted, code 0 (issue 14, 2026-12-17; first 16 cycles, sweep.tcl nshort=16):
# 6 errors with the bounded read (RD 0.6 ns): after a read the sense latch hands its regenerated nodes back to the
# data lines, which end the precharge ~50 mV above their bitlines and weaken the next code-0 write; 0 errors with
# RD 1.0 ns or the former 1.3 ns (docs/energy_fair_baseline.md). Codes 1-3 at this point and the short-form
# points pass. Next step: reset the latch nodes before the transmission gates reopen (sense_latch), or RD 1.0 ns.
unmet supply {ss 1.6 -40 ext 0} 6 "code-0 rewrite after a bounded read fails: data lines left above the bitlines by the latch hand-back; sense_latch reset next, issue 14"

# Sign-off points whose tile run never finished (docs/tile_signoff.md, fifth session): no value, so the row
# cannot pass there. Next step (issue 19): find what pins the time step, bound every run by a count.
unmet energy       {ss 1.8 27 ext 3}  none "energy bench on the extracted tile stalled: no result after 23.5 min (again on the issue-14 tile with cshunt 1 fF: stopped at 6.5 min, other points take 75 s); issue 19"
unmet energy_total {ss 1.8 27 ext 3}  none "the same stalled run as the energy row; issue 19"
unmet cycle_write  {ss 1.6 -40 ext 3} none "cycle bench on the extracted tile stalled: no result after 20 min; issue 19"
unmet cycle_read   {ss 1.6 -40 ext 3} none "the same stalled run as the write cycle; issue 19"
