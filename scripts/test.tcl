#!/usr/bin/env tclsh
# The CI short form: proves the checkers on planted inputs, signs off every layout, runs every bench's
# short form, holds the results against the spec, plants the faults; ends with "N passed, N failed".
# Lists of layout tops come from the Makefile (DRC_TOPS, LVS_PAIRS, PEX_TOPS in the environment).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root
set ::UNMET {}
source spec/unmet.tcl
check_unmet
set PASS 0; set FAIL 0
set T0 [clock seconds]

# check: record one test; expect is 0 (must succeed) or 1 (must fail); prints the verdict and detail.
proc check {name expect cmd {grepfor ""}} {
    set t [clock milliseconds]
    set failed [catch {exec {*}$cmd 2>@1} out]
    set ok [expr {$failed == $expect}]
    if {$ok && $grepfor ne "" && ![regexp -- $grepfor $out]} { set ok 0; set out "expected message /$grepfor/ not seen\n$out" }
    set dt [format %.1f [expr {([clock milliseconds]-$t)/1000.0}]]
    if {$ok} { incr ::PASS; puts "PASS  $name (${dt} s)" } else {
        incr ::FAIL; puts "FAIL  $name (${dt} s)"
        foreach l [lrange [split $out \n] end-15 end] { puts "      $l" }
    }
    return $out
}

# mutant: a copy of the sources (scripts, spec, cells, bench, tests, tile) under build/mutants/NAME with one planted
# edit of FILE (old -> new); returns the copy's root, or "" (a FAIL) when the edit no longer applies.
proc mutant {name file old new} {
    set m [file normalize [file join build mutants $name]]
    file delete -force $m
    file mkdir $m/scripts $m/spec
    foreach f [glob scripts/*.tcl] { file copy $f $m/scripts }
    foreach f [glob spec/*.tcl] { file copy $f $m/spec }
    foreach d {cells bench tests tile} { file copy $d $m/$d }
    return [mutant_edit $m $file $old $new]
}

# mutant_edit: apply one planted edit to a file of a mutant copy; "" (and a FAIL) when the text is not there.
proc mutant_edit {m file old new} {
    set txt [read_file $m/$file]
    if {[string first $old $txt] < 0} {
        incr ::FAIL; puts "FAIL  mutant [file tail $m]: '$old' is no longer in $file (update the mutant)"
        return ""
    }
    write_file $m/$file [string map [list $old $new] $txt]
    return $m
}

# env_list: a whitespace list from the environment, or empty.
proc env_list {k} { expr {[info exists ::env($k)] ? $::env($k) : ""} }

puts "== spec gates: every row just inside and just past its limit, and every kind of bad result (scripts/gates.tcl)"
catch {exec tclsh scripts/gates.tcl 2>@1} out
set ngates 0
foreach l [split $out \n] {
    if {[regexp {^GATES (\S+): (\d+) cases (.*) (OK|BAD)$} $l -> id n kinds v]} {
        incr ngates
        if {$v eq "OK"} { incr PASS; puts "PASS  gates $id: $n cases $kinds" } else { incr FAIL; puts "FAIL  gates $id: $n cases $kinds" }
    } elseif {[string match "    *" $l]} { puts "    $l" }
}
if {!$ngates} { incr FAIL; puts "FAIL  gates: no row judged\n$out" }
# the gates must find planted checker bugs: each mutant copy of the checker must fail some gate case
set mutants {}
lappend mutants [list min_max_swapped {($op eq "min" ? $w - $lim} {($op eq "max" ? $w - $lim}]
lappend mutants [list limit_strict {: $lim - $w) < 0} {: $lim - $w) <= 0}]
lappend mutants [list limit_in_display {set lim [dict get $row limit]} {set lim [expr {[dict get $row limit]*[dict get $row scale]}]}]
lappend mutants [list temp_ignored {[list corner $c vdd $v temp $t view $view]} {[list corner $c vdd $v view $view]}]
lappend mutants [list code_ignored {if {$code ne "-" && ![num_eq [dict get $r code] $code]} { return 0 }} {}]
lappend mutants [list duplicate_ignored {lappend errs "point [join $k /] reported twice} {list "point [join $k /] reported twice}]
lappend mutants [list any_file_counts {[dict get $r src] in [row_sources $row]} {1}]
foreach mu $mutants {
    lassign $mu name old new
    set m [mutant $name scripts/spec_check.tcl $old $new]
    if {$m eq ""} continue
    check "gates find the planted checker bug $name" 1 [list tclsh $m/scripts/gates.tcl -rows {hold_snm write cycle_write cell_area} -checker $m/scripts/spec_check.tcl -dir $m/gates] {gates: \d+ rows, [1-9]\d* with a bad case}
}

puts "== consistency: spec/ against the brief, the benches' decks and the extracted views (scripts/consistency.tcl)"
check "brief figures, limits, PVT coverage and view pairing agree with spec/" 0 [list tclsh scripts/consistency.tcl] {consistency: OK}
# each disagreement the consistency test exists for, planted in a copy of spec/ or of a flow script, must fail it
set cmuts {}
lappend cmuts [list unit_off_1000 spec/spec.tcl {figure hold_snm op min limit 0.150} {figure hold_snm op min limit 150} {x the brief's}]
lappend cmuts [list min_max_swapped spec/spec.tcl {figure read_snm op min} {figure read_snm op max} {the brief says min}]
lappend cmuts [list limit_past_factor_2 spec/spec.tcl {figure energy_ratio_total op max limit 0.7} {figure energy_ratio_total op max limit 1.1} {at most a factor of 2}]
lappend cmuts [list limit_without_reason spec/spec.tcl {figure cell_area op max limit 9e-12} {figure cell_area op max limit 9.5e-12} {with no reason}]
lappend cmuts [list brief_text_retyped spec/spec.tcl {figure_b "at least 150 mV"} {figure_b "at least 150mV"} {held by no row}]
lappend cmuts [list short_xtemp_dropped scripts/coverage.tcl {if {$t eq "x"} { set t $x }} {if {$t eq "x"} { set t 27 }} {which no run covers}]
lappend cmuts [list ext_corner_ignored scripts/sweep.tcl {[ext_corner_dir $corner]} {""} {extraction hrhc} [list "set EXT_CORNER \{tt nom ss nom " "set EXT_CORNER \{tt nom ss hrhc "]]
lappend cmuts [list tile_view_rc scripts/sweep.tcl {$cell.[pex_job $cell [expr {$bname ni $::EXT_CONLY_BENCHES}]].spice} {$cell.pexrc.spice} {not tile.pexc.spice}]
lappend cmuts [list twin_view_rc scripts/sweep.tcl {[expr {$bname ni $::EXT_CONLY_BENCHES}]} {1} {not bitcell_ls.pexc.spice}]
foreach mu $cmuts {
    lassign $mu name file old new msg spec2
    set m [mutant c_$name $file $old $new]
    if {$m eq ""} continue
    if {$spec2 ne "" && [mutant_edit $m spec/spec.tcl {*}$spec2] eq ""} continue
    check "consistency finds $name" 1 [list tclsh $m/scripts/consistency.tcl] $msg
}
foreach {name old new msg} {
    brief_limit_differs {| Hold SNM | at least 150 mV |} {| Hold SNM | at least 300 mV |} {held by no row}
    brief_row_unread    {| Cell area | at most 9 um2 |} "| Cell area | at most 9 um2 |\n| Leakage | below 1 uA |" {no rule reads}
} {
    set f build/mutants/brief_$name.md
    write_file $f [string map [list $old $new] [read_file tests/fixtures/BRIEF.md]]
    check "consistency finds $name" 1 [list tclsh scripts/consistency.tcl -brief $f] $msg
}

puts "== bad input gets a clear error"
set good tests/cases/bad_inputs/good.spice
check "sweep runs a good bench" 0 [list tclsh scripts/sweep.tcl -bench $good -out build/test/good.txt] {1 figures}
check "unknown corner is refused" 1 [list tclsh scripts/sweep.tcl -bench $good -corners xx -out build/test/x.txt] {unknown corner 'xx'}
check "trim code out of range is refused" 1 [list tclsh scripts/sweep.tcl -bench $good -codes 4 -out build/test/x.txt] {trim code '4' out of range}
check "missing PDK_ROOT is refused" 1 [list env PDK_ROOT= tclsh scripts/sweep.tcl -bench $good -out build/test/x.txt] {PDK_ROOT is not set}
check "bench rejected by ngspice is an error" 1 [list tclsh scripts/sweep.tcl -bench tests/cases/bad_inputs/rejected.spice -out build/test/x.txt] {rejected by ngspice}
check "cell without a schematic is refused" 1 [list tclsh scripts/sweep.tcl -bench tests/cases/bad_inputs/no_schematic.spice -out build/test/x.txt] {has no schematic}
check "LVS without a schematic is refused" 1 [list tclsh scripts/signoff.tcl lvs any_cell] {needs a schematic}
check "unknown spec profile is refused" 1 [list tclsh scripts/spec_check.tcl -profile fast] {unknown profile}
check "a kit folder without sky130A is refused" 1 [list env PDK_ROOT=[file normalize build/nokit] tclsh scripts/sweep.tcl -bench $good -out build/test/x.txt] {holds no sky130A kit}
check "DRC of a layout that does not exist is refused" 1 [list tclsh scripts/signoff.tcl drc no_such_cell] {not found}
check "LVS against another cell's schematic fails" 1 [list env FAULT_DIR=[file normalize build/test/wrong_sch] tclsh scripts/signoff.tcl lvs colmux2 cells/sense_latch/sense_latch.spice -schtop sense_latch] {LVS colmux2: FAIL}
check "make release refuses while spec/unmet.tcl holds a row" [expr {[llength $::UNMET] > 0}] [list tclsh scripts/release.tcl v0.0] [expr {[llength $::UNMET] ? {no release is tagged} : {}}]

file delete -force build/results
check "tile schematic generated from the leaves" 0 [list tclsh tile/gen_tile_spice.tcl] {instances}
check "tile layout placed (16 x 16)" 0 [list tclsh tile/tile.tcl -size 16] {TILE N=16}
check "tile layout placed (32 x 32, next tile)" 0 [list tclsh tile/tile.tcl -size 32] {TILE N=32}
check "DRC tile_32" 0 [list tclsh scripts/signoff.tcl drc tile_32] {PASS}
puts "== layout sign-off"
foreach t [env_list DRC_TOPS] { check "DRC $t" 0 [list tclsh scripts/signoff.tcl drc $t] {PASS} }
foreach p [env_list LVS_PAIRS] {
    set top [lindex [split $p :] 0]; set schs [split [lindex [split $p :] 1] ,]
    check "LVS $top" 0 [concat [list tclsh scripts/signoff.tcl lvs $top] $schs] {PASS}
}
foreach t [env_list KLAYOUT_TOPS] { check "KLayout DRC $t" 0 [list tclsh scripts/signoff.tcl klayout $t] {PASS} }
foreach t [env_list AREA_TOPS] { check "area $t" 0 [list tclsh scripts/signoff.tcl area $t] {AREA} }
foreach t [env_list PEX_TOPS] { check "PEX $t" 0 [list tclsh scripts/signoff.tcl pex $t] {PEX} }
# and every leaf's coupling-C-only netlist (the energy twin's ext view, spec.tcl EXT_CONLY_BENCHES)
foreach t [env_list CELLS] { check "PEX C-only $t" 0 [list tclsh scripts/signoff.tcl pex $t -c] {PEX} }

puts "== benches, short form (every run of every bench in one pool of [ncores] ngspice jobs)"
set benches [lsort [concat [glob -nocomplain cells/*/bench/*.spice] [glob -nocomplain bench/*.spice]]]
set t [clock seconds]
# streamed: the pool prints "run k of N" as runs finish
set h [open [list |tclsh scripts/run_benches.tcl -profile short -benches $benches 2>@1] r]
set lines {}
while {[gets $h l] >= 0} {
    lappend lines $l
    if {[string match "run * of *" $l]} { puts "      $l"; flush stdout }
}
catch {close $h}
foreach b $benches {
    # one verdict per bench, from its BENCH line (a bench without one did not run: a failure)
    set i [lsearch -glob $lines "BENCH $b: *"]
    set l [lindex $lines $i]
    if {[string match "*: OK *" $l]} { incr PASS; puts "PASS  bench $b [lindex [split $l :] end]"; continue }
    incr FAIL; puts "FAIL  bench $b"
    foreach e [expr {$i >= 0 ? [lrange $lines $i $i+4] : [lrange $lines end-10 end]}] { puts "      $e" }
}
puts "benches: [expr {[clock seconds]-$t}] s wall ([lindex $lines end])"

puts "== spec check, short form (tt 1.8 V 27 C, ss 1.6 V and ff 1.8 V at each row's extreme temperature)"
catch {exec tclsh scripts/spec_check.tcl -profile short -out build/spec_check_short.txt 2>@1} out
puts $out
foreach l [split $out \n] {
    if {![regexp {^(\S+)\s} $l -> id] || $id ni [lmap r $::SPEC { dict get $r id }]} continue
    if {[regexp {PASS$} $l]} { incr PASS; continue }
    # UNMET: every failing point of the row is in spec/unmet.tcl, printed below with the reason
    if {[regexp {UNMET \(} $l]} continue
    incr FAIL; puts "FAIL  spec row $id"
}

puts "== energy twin: the tile energy bench against its single-column twin (scripts/twin_energy.tcl, 20 %)"
check "tile energy bench and its twin agree within 20 % (energy_ls, energy_base, ratio; sch and ext)" 0 [list tclsh scripts/twin_energy.tcl] {-> PASS}
# the comparison must be able to fail: the twin with the baseline's data line left on (the mis-billing of the
# tile before issue 14) against the tile bench
check "planted twin written (base_dl_on=1)" 0 [list tclsh scripts/twin_energy.tcl -planted build/twin/energy_twin_dlon.spice] {planted twin}
check "planted twin runs at the CI points" 0 [list tclsh scripts/run_benches.tcl -profile short -benches build/twin/energy_twin_dlon.spice] {BENCH .*: OK}
check "the twin comparison catches the planted mis-billing" 0 [list tclsh scripts/twin_energy.tcl -twin build/results/energy_twin_dlon.txt -expect fail] {expected FAIL}

puts "== views: every bench's ext view runs the extracted netlists it names (scripts/viewcheck.tcl, docs/viewcheck.md)"
# per bench, a planted copy of one extracted netlist it includes (one device's W scaled, tests/cases/viewcheck.tcl)
# must move its ext figure and leave its sch deck and figures unchanged; the normal runs come from the bench section
# above when their decks are byte-identical. Benches of VIEWCHECK_KNOWN_FAIL that fail are printed, not counted.
set t [clock seconds]
set h [open [list |tclsh scripts/viewcheck.tcl 2>@1] r]
set vlines {}
while {[gets $h l] >= 0} {
    lappend vlines $l
    if {[string match "run * of *" $l] || [string match "viewcheck: *" $l]} { puts "      $l"; flush stdout }
}
catch {close $h}
set nv 0
foreach l $vlines {
    if {![regexp {^VIEWCHECK (\S+): (PASS|FAIL|KNOWN-FAIL) \((.*)\)$} $l -> b v detail]} continue
    incr nv
    switch $v {
        PASS { incr PASS; puts "PASS  views $b ($detail)" }
        KNOWN-FAIL { puts "KNOWN-FAIL  views $b (not counted; tests/cases/viewcheck.tcl VIEWCHECK_KNOWN_FAIL): $detail" }
        FAIL { incr FAIL; puts "FAIL  views $b"; puts "      $detail" }
    }
}
if {!$nv} { incr FAIL; puts "FAIL  views: no bench judged"; foreach l [lrange $vlines end-10 end] { puts "      $l" } }
puts "views: [expr {[clock seconds]-$t}] s wall"
# the check must be able to fail: a bench measuring its own schematic copy of its cell, and an ext view pointed at the
# schematic by a planted driver bug
check "views check catches a bench that measures its own schematic copy of its cell" 0 [list tclsh scripts/viewcheck.tcl -mustfail owncopy -schruns 0] {must-fail owncopy: caught}
set m [mutant v_ext_is_sch scripts/sweep.tcl {if {$view eq "sch"} { return $sch }} {if {$view in {sch ext}} { return $sch }}]
if {$m ne ""} {
    check "views check catches an ext view pointed at the schematic" 1 [list tclsh $m/scripts/viewcheck.tcl -benches cells/precharge_nload/bench/precharge_level.spice -schruns 0] {not an extracted netlist}
}
puts "== SNM twin: whole-cell butterfly against the noise-source bisection on the same split cell (scripts/snm_cell.tcl, 10 mV)"
# issue 15: hold_snm and read_snm print both figures per run (cells/bitcell_ls/bench/snm_core.inc); the bench section
# above ran them at the CI points of their rows, both views
set out [check "hold and read SNM: butterfly and twin agree within 10 mV at the CI points (sch and ext)" 0 [list tclsh scripts/snm_cell.tcl compare -profile short] {-> PASS}]
foreach l [split $out \n] { if {[regexp { mV } $l]} { puts "      $l" } }
# the comparison must be able to fail: the twin of a planted cell copy (the pull-down of Q at W 0.5, not 1.0, in the
# schematic and in the R+C extraction) against the healthy butterfly, at every CI point of the read row, both views
set snmf [file normalize build/snm_fault]
check "planted bitcell_ls copies written (pull-down of Q W 1.0 -> 0.5, sch and ext)" 0 [list tclsh scripts/snm_cell.tcl plant $snmf] {planted:}
check "read SNM bench runs on the planted copies at the CI points" 0 [list env FAULT_DIR=$snmf tclsh scripts/run_benches.tcl -profile short -benches cells/bitcell_ls/bench/read_snm.spice] {BENCH .*: OK}
check "the SNM twin comparison fails at every CI point with the planted pull-down" 0 [list tclsh scripts/snm_cell.tcl compare -benches read_snm -twin $snmf/results -expect fail] {expected FAIL}

if {[file exists scripts/faults.tcl] && [llength [glob -nocomplain tests/cases/faults/*.tcl]]} {
    puts "== planted faults"
    set out [check "planted faults are all caught, must-pass controls pass" 0 [list tclsh scripts/faults.tcl] {all caught}]
    # the fault table: which check caught each fault (or passed as a must-pass control), and its message
    foreach l [split $out \n] {
        if {[regexp {^fault |\s(caught|MISSED|ERROR|OTHER-FAIL|passed|FALSE-FAIL)\s} $l]} { puts "      $l" }
    }
}
puts "== figures not yet met (spec/unmet.tcl, the one list; make release refuses to tag while it holds a row)"
foreach l [unmet_lines] { puts $l }
puts "[llength $::UNMET] figure(s) not yet met"
puts "test time [expr {[clock seconds]-$T0}] s"
puts "$PASS passed, $FAIL failed"
exit [expr {$FAIL ? 1 : 0}]
