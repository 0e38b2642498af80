# The specification table: the single source of every limit of the project.
# Fixed at milestone 1 (issue 2) from the hand analysis in spec/hand_analysis.md; no limit changes after it.
#
# spec_row id {
#   brief   "the brief's row name"          figure_b "the brief's figure, printed beside ours"
#   figure  results-file figure name        op min|max   limit (SI)   unit (display)   scale (SI -> display)
#   step    (optional) the gate step in display units: tests put a result one step past the limit, which must
#           fail (default: one display unit, or a tenth of the limit's leading decade under 10 units)
#   bench   the bench(es) that measure it   corners/vdds/temps: sign-off coverage ('-' = not corner dependent)
#   xtemp   the temperature of the short CI form at the extreme corners (ss 1.6 V, ff 1.8 V), with why
#   views   sch ext      reason  why our limit or coverage differs from the brief (empty when it does not)
#   code    the trim codes the row needs ('-' = none); shortcode / shortviews: fewer codes / views for the CI short
#           form (default: code / views)
# }
# Rows marked derived="row" hold a figure that the brief row needs to be meaningful (e.g. the alpha window of
# the write row); they never replace the brief's row.

set SPEC {}
# spec_row: add one row to the table.
proc spec_row {id fields} {
    set fields [string map [list {$ALLC} "{$::ALLC}" {$ALLV} "{$::ALLV}" {$ALLT} "{$::ALLT}"] $fields]
    lappend ::SPEC [dict merge [dict create id $id derived "" reason "" code -] $fields]
}

# The project's process corners, mismatch corners, supplies, temperatures and trim codes (every script reads them here).
set CORNERS    {tt ss ff sf fs}
set MM_CORNERS {tt_mm ss_mm ff_mm sf_mm fs_mm}
set SUPPLIES   {1.6 1.8}
set TEMPS      {-40 27 85}
set TRIM_CODES {0 1 2 3}
set VIEWS      {sch ext}
set ALLC $CORNERS
set ALLV $SUPPLIES
set ALLT $TEMPS

# The short CI form: each row is held at these {corner vdd temp} points where its coverage has them ('x' = the
# row's xtemp, its extreme temperature); a row that has none of them keeps {first corner, first supply, xtemp}.
set SHORT_POINTS {{tt 1.8 27} {ss 1.6 x} {ff 1.8 x} {ss_mm 1.6 x} {fs_mm 1.6 x}}

# Coverage of a bench that feeds no spec row (characterization only: delays, mux figures).
set DEFAULT_COVERAGE {corners {tt ss ff sf fs} vdds {1.6 1.8} temps {27} xtemp 27 views {sch ext}}

# Device corner -> extraction corner of the ext view. Every device corner runs on the nominal extraction
# (Magic's extract style ngspice()) today; the RC corners (hrhc, lrlc, ...) are issue 18.
set EXT_CORNER {tt nom ss nom ff nom sf nom fs nom tt_mm nom ss_mm nom ff_mm nom sf_mm nom fs_mm nom}
# Extracted view of each layout: R + C (pexrc) for every leaf; coupling C only (pexc) for the tops listed here,
# because on the whole tile Magic 8.3.629's extresist writes resistors that join VDDA to the VSS network (a 5 Ohm
# path that neither the plain extraction nor LVS shows; issue 18).
set PEX_C_ONLY {tile tile_32}
# Benches (by results name) whose ext view takes every cell's coupling-C-only extraction (pexc): the energy twin
# stands beside the tile energy bench, whose extracted tile is C-only, so both must see the same parasitics (the
# leaves' R+C netlists also carry about twice the ground C of the C-only ones: docs/energy_twin.md).
set EXT_CONLY_BENCHES {energy_twin energy_twin_dlon}

spec_row supply {
    brief "Supply" figure_b "1.8 V, 1.6 V minimum"
    figure pattern_errors op max limit 0 unit "errors" scale 1
    bench "bench/pattern.spice" corners {tt ss ff} vdds {1.6 1.8} temps {-40 27 85} xtemp 85
    views {sch ext} code {0 1 2 3} shortcode {0}
    reason "held as: the pattern test reads back every bit at 1.6 V and 1.8 V, every trim code (CI short form: code 0, the smallest swing)"
}
spec_row precharge {
    brief "Precharge level" figure_b "VDD-VTH within 50 mV of hand analysis"
    figure precharge_err op max limit 0.050 unit mV scale 1000
    bench "cells/precharge_nload/bench/precharge_level.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp -40
    views {sch ext}
    reason "read 3.0 ns after the precharge clock rises (an nMOS load creeps ~28 mV per doubling of time)"
}
spec_row write {
    brief "Write success" figure_b "every trim code at ss, ff, sf and fs"
    figure write_ok op min limit 1 unit "ok" scale 1 step 1
    bench "cells/bitcell_ls/bench/write_alpha.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp -40
    views {sch ext} code {0 1 2 3}
}
spec_row write_alpha_lo {
    brief "Write success" derived "alpha window" figure_b "alpha 0.15 to 0.30 V"
    figure alpha op min limit 0.150 unit mV scale 1000
    bench "cells/wdrv_alpha/bench/write_alpha.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp -40
    views {sch ext} code {0 1 2 3}
    reason "lowest code must still pull the bitline at least 0.15 V at every corner"
}
spec_row write_alpha_hi {
    brief "Write success" derived "alpha window, upper edge" figure_b "alpha 0.15 to 0.30 V"
    figure alpha op max limit 0.300 unit mV scale 1000
    bench "cells/wdrv_alpha/bench/write_alpha.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp 85
    views {sch ext} code {0 1 2 3}
    reason "the brief's window has two edges: no code may pull the bitline more than 0.30 V (held from issue 13 on; before, only the lower edge was held); alpha is largest hot, so the short form holds it at 85 C"
}
spec_row write_nodestroy {
    brief "Write success" derived "alpha = 0 keeps data" figure_b "(implied: writes not destructive)"
    figure nowrite_alpha0 op min limit 1 unit "ok" scale 1 step 1
    bench "cells/bitcell_ls/bench/write_alpha.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp 85
    views {sch ext}
}
spec_row write_mc {
    brief "Write success" derived "Monte Carlo, lowest code" figure_b "40 fixed-seed runs keep the window open"
    figure write_ok_mc op min limit 1 unit "ok" scale 1 step 1
    bench "cells/bitcell_ls/bench/mc_write.spice" corners {ss_mm fs_mm} vdds {1.6} temps {27} xtemp 27
    views {sch ext}
}
spec_row cycle_write {
    brief "Write and read cycle" derived "write cycle" figure_b "at most 10 ns at ss, 1.6 V"
    figure write_cycle op max limit 10e-9 unit ns scale 1e9
    bench "bench/cycle.spice" corners {ss} vdds {1.6} temps {-40 85} xtemp 85
    views {sch ext} code {3}
    reason "read strictly: the write cycle and the read cycle each fit in 10 ns; at code 3, whose largest swing takes the longest precharge recovery"
}
spec_row cycle_read {
    brief "Write and read cycle" derived "read cycle" figure_b "at most 10 ns at ss, 1.6 V"
    figure read_cycle op max limit 10e-9 unit ns scale 1e9
    bench "bench/cycle.spice" corners {ss} vdds {1.6} temps {-40 85} xtemp 85
    views {sch ext} code {3}
    reason "read strictly: the write cycle and the read cycle each fit in 10 ns; at code 3, whose largest swing takes the longest precharge recovery"
}
spec_row sa_offset {
    brief "Write and read cycle" derived "sense margin" figure_b "(implied by the read cycle)"
    figure sa_margin op min limit 0 unit mV scale 1000
    bench "cells/sense_latch/bench/offset_mc.spice" corners {ss_mm fs_mm} vdds {1.6} temps {27} xtemp 27
    views {sch ext}
    reason "read differential at sense time minus the worst 40-run latch offset must stay positive"
}
spec_row sa_handback {
    brief "Supply" derived "data lines restored after a read" figure_b "(implied: the pattern test reads back every bit)"
    figure sa_handback op max limit 0 unit mV scale 1000
    bench "cells/sense_latch/bench/handback.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp -40
    views {sch ext}
    reason "added in issue 14: the nMOS loads only pull a line up, so a data line the sense latch leaves above its bitline after a read keeps that charge into the next write (the code-0 rewrite failed on the extracted tile at ss 1.6 V -40 C with the data lines 40-50 mV high); the mux is weakest cold, so the short form holds it at -40 C"
}
spec_row hold_snm {
    brief "Hold SNM" figure_b "at least 150 mV"
    figure hold_snm op min limit 0.150 unit mV scale 1000
    bench "cells/bitcell_ls/bench/hold_snm.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp 85
    views {sch ext}
}
spec_row read_snm {
    brief "Read SNM, switch closed" figure_b "at least 70 mV"
    figure read_snm op min limit 0.070 unit mV scale 1000
    bench "cells/bitcell_ls/bench/read_snm.spice" corners $ALLC vdds $ALLV temps $ALLT xtemp -40
    views {sch ext}
    reason "short form held cold from issue 15 on: on the whole cell with the bitlines at the column's precharge level the access device pulls the '1' node down against the weak pull-up, worst at -40 C (sf 1.6 V -40 C); the half-cell bench of milestone 1 was worst hot"
}
spec_row retention {
    brief "Floating-node retention while the switch is open" figure_b "no flip over twice the pulse width"
    figure retention_ratio op min limit 2 unit "x pulse" scale 1
    bench "cells/bitcell_ls/bench/retention.spice" corners {ff fs sf} vdds $ALLV temps {27 85} xtemp 85
    views {sch ext}
    reason "leakage is the threat, so the leaky corners and hot temperatures are the sign-off points"
}
spec_row energy {
    brief "Energy per write-read cycle" figure_b "at most half of the baseline column, measured in the same bench"
    figure energy_ratio op max limit 0.5 unit "x baseline" scale 1
    bench "bench/energy.spice" corners $ALLC vdds $ALLV temps {27} xtemp 27
    views {sch ext} code {3}
    reason "at code 3 (the largest swing, the worst ratio); held on the column supply (precharge loads, write driver, array), each column from its own source; the paper's one-fifth is printed for comparison only"
}
spec_row energy_total {
    brief "Energy per write-read cycle" derived "whole column with periphery share" figure_b "at most half of the baseline column, measured in the same bench"
    figure energy_ratio_total op max limit 0.7 unit "x baseline" scale 1
    bench "bench/energy.spice" corners $ALLC vdds $ALLV temps {27} xtemp 27
    views {sch ext} code {3}
    reason "at code 3 (the largest swing); hand analysis section 9: a 16-cell bitline (13 fF) is no larger than the periphery gate load both columns pay alike"
}
spec_row calibration {
    brief "(measurement plan)" derived "alpha from pad readings" figure_b "(not in the brief table)"
    figure alpha_cal_err op max limit 0.010 unit mV scale 1000
    bench "bench/calibration.spice" corners {tt ss ff} vdds $ALLV temps {27} xtemp 27
    views {sch ext} code {0 1 2 3} shortcode {0} shortviews {ext}
    reason "alpha inferred from pad readings by the plan's formula must match the bitline within 10 mV; CI short form: code 0 on the extracted tile only (a run takes 3-4 min), sign-off: every code, both views"
}
spec_row cell_area {
    brief "Cell area" figure_b "at most 9 um2"
    figure cell_area op max limit 9e-12 unit um2 scale 1e12
    bench "scripts/signoff.tcl area on cells/bitcell_ls/bitcell_ls.mag" corners {-} vdds {-} temps {-} xtemp -
    views {ext}
}
