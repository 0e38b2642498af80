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

# Pattern test at ss 1.6 V -40 C, extracted, code 0, sign-off form (40 cycles), 2026-12-17, seventh session. The
# bounded read (RD 0.6 ns) had failed the code-0 rewrite of the word just read (6 errors in the first 16 cycles, 31 in
# 40) because the sense latch left its data lines 40-50 mV above their bitlines; the latch's head-node reset and its
# three-finger equalizer (docs/sense_latch_handback.md) bring that to 0 in 16 cycles and 9 in 40 (3 in a re-run of
# the same deck with more vectors saved: the write is at its edge), and codes 1-3 at this point pass all 40 cycles.
# What is left is the code-0 write margin itself: a write of Q = 1 ends the word line with 18-45 mV across the cell
# (a write of Q = 0 with 65-74 mV), with the bitlines back near their settled level after a bounded read, the
# write-after-idle weakness of issue 16 (the smallest writing alpha follows the bitline level). Holding WE until the
# precharge made it worse (43 errors); a longer read (RD 1.0 ns, which leaves the read bitline lower after the 3 ns
# precharge) gives 0 errors in 40 cycles, at the cost of the read bound. Next step (issue 16): re-center the trim so
# that code 0 writes from the settled bitline level with margin.
unmet supply {ss 1.6 -40 ext 0} 9 "code-0 writes after a bounded read fail 9 of 40 cycles: the code-0 write margin from a settled bitline (18-45 mV across the cell at word-line fall); trim re-centering, issue 16"

# Sign-off points whose tile run never finished (docs/tile_signoff.md, fifth session): no value, so the row
# cannot pass there. Next step (issue 19): find what pins the time step, bound every run by a count.
unmet energy       {ss 1.8 27 ext 3}  none "energy bench on the extracted tile stalled: no result after 23.5 min (again on the issue-14 tile with cshunt 1 fF: stopped at 6.5 min; on the seventh session's tile stopped after 9 min of CPU, other points take 60-95 s); issue 19"
unmet energy_total {ss 1.8 27 ext 3}  none "the same stalled run as the energy row; issue 19"
unmet cycle_write  {ss 1.6 -40 ext 3} none "cycle bench on the extracted tile stalled: no result after 20 min; issue 19"
unmet cycle_read   {ss 1.6 -40 ext 3} none "the same stalled run as the write cycle; issue 19"

# Read SNM on the whole cell (issue 15, part A, docs/snm_whole_cell.md; sign-off sweep of
# cells/bitcell_ls/bench/read_snm.spice, 2026-12-17, 60 runs). The benches now take the whole cell of each view with
# its shared switch node and hold the bitlines at the level precharge_nload reaches on the 77.4 fF column (the
# selected column, data line on) 3.0 ns after PCH rises. That level is near VDD - VTH, and in a read the access
# device pulls the cell's '1' node down towards it against the weak pull-up (0.42/0.5): the lower the level, the
# smaller the margin (sf 1.6 V -40 C ext: 75.0 mV at 30 fF, 59.2 mV at 40.3 fF, 14.3 mV at 77.4 fF). The twin
# (noise-source bisection) agrees within 0.3 mV at these points. Next step (lead, with issue 16's trim work): raise
# the bitline level a read starts from (a longer precharge, or the data line joined only after it) or strengthen the
# pull-up against the access device, re-checked against the code-0 write.
unmet read_snm {sf 1.6 -40 sch -} 0.0391 "read SNM 39.1 mV on the schematic cell at sf 1.6 V -40 C: the '1' node droops towards the 0.853 V bitline; raise the read's bitline level or the pull-up (issue 15 note above)"
unmet read_snm {sf 1.6 -40 ext -} 0.0143 "read SNM 14.3 mV on the extracted cell at sf 1.6 V -40 C: the '1' node droops towards the 0.849 V bitline; raise the read's bitline level or the pull-up (issue 15 note above)"
unmet read_snm {sf 1.6 27 ext -} 0.0641 "read SNM 64.1 mV on the extracted cell at sf 1.6 V 27 C, the same droop of the '1' node; raise the read's bitline level or the pull-up (issue 15 note above)"
