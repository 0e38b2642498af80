#!/usr/bin/env tclsh
# Planted faults: applies each recipe of tests/cases/faults/*.tcl to copies under build/faults/<id>/
# (never to sources) and proves that every check the recipe names catches it (and that its must-pass controls pass).
#   tclsh scripts/faults.tcl [recipe.tcl ...]
# A recipe sets:
#   fault(title)   what is planted
#   fault(mag)     {cell {magic commands}}  edits of a copy of cells/<cell>/<cell>.mag (optional)
#   fault(sch)     {cell {regsub-pattern replacement}}  edit of a copy of the cell's schematic (optional)
#   fault(checks)  list of checks that must FAIL: {drc TOP} {lvs TOP sch.spice...} {pex TOP}
#                  {bench BENCH ROWID [VIEWS] [GROUPS]} (runs the short form of BENCH on the copies, then row ROWID
#                  must fail; GROUPS, e.g. {{tt 1.8 27}}, limits it to those corner groups of the short plan)
#                  A check may be preceded by "setup:" to run it without expecting a failure (e.g. pex).
#                  A check may be preceded by "pass:": a must-pass control that the check must PASS on the copies
#                  (e.g. an edit exactly at a rule's limit); the table reports it "passed", or "FALSE-FAIL" (counted
#                  as missed, like a missed fault; a pass: bench row without a measurement is an ERROR). A fault(mag)
#                  edit that leaves its cell's copy unchanged stops the recipe (no control passes on an unedited copy).
#                  A must-fail check may end in "-expect RE": it counts as caught only if every reason it fails for
#                  matches the Tcl regexp RE (at least one reason); a failure for any other reason is reported
#                  "OTHER-FAIL" (counted as missed). Reasons: drc, each rule line "N : why" (e.g. "Poly spacing <
#                  0.21um (poly.2)"); lvs, each item of signoff.tcl's lvs_verdict list (e.g. "Property errors were
#                  found", "Netlists do not match"); bench, the spec-check line of the row; pex/area, each line
#                  naming FAIL or error. E.g. {drc bitcell_ls_2x2 -expect {\(poly\.2\)}},
#                  {lvs bitcell_ls cells/bitcell_ls/bitcell_ls.spice -expect {^Property errors were found$}}.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root

# copy_mags: copy every committed leaf layout into the fault's mag folder, so the hierarchy resolves there.
proc copy_mags {dir} {
    file mkdir $dir
    foreach f [glob -nocomplain cells/*/*.mag tile/*.mag build/tile/*.mag] { file copy -force $f $dir }
}

# edit_mag: apply Magic commands to the copy of one cell and save it in place (the copy only); error if the
# saved copy is unchanged (an edit that did nothing would let a must-pass control pass vacuously).
proc edit_mag {dir cell cmds} {
    set tcl [file join $dir edit_$cell.tcl]
    set mag [file join $dir $cell.mag]
    set before [expr {[file exists $mag] ? [regsub -all -line {^timestamp .*$} [read_file $mag] ""] : ""}]
    write_file $tcl "addpath [list $dir]\ncd [list $dir]\nload $cell -force\nbox values 0 0 0 0\n$cmds\nsave $cell\nquit -noprompt\n"
    exec magic -dnull -noconsole -rcfile [pdk_file libs.tech/magic/sky130A.magicrc] $tcl < /dev/null > $tcl.log 2>@1
    if {![file exists $mag] || [regsub -all -line {^timestamp .*$} [read_file $mag] ""] eq $before} {
        die "fault recipe: the edit of $cell left its copy unchanged (see $tcl.log)"
    }
}

# edit_sch: apply a regsub to a copy of a cell's schematic; error if the pattern does not occur.
proc edit_sch {dir cell pat rep} {
    set src cells/$cell/$cell.spice
    set txt [read_file $src]
    if {![regsub -all -- $pat $txt $rep new]} { die "fault recipe: pattern '$pat' not found in $src" }
    write_file [file join $dir $cell.spice] $new
}

# check_expect: split a check's trailing "-expect RE" off; returns {check RE} (RE empty when absent).
proc check_expect {chk} {
    set i [lsearch -exact $chk -expect]
    if {$i < 0} { return [list $chk ""] }
    if {$i != [llength $chk] - 2 || [lindex $chk end] eq ""} { die "fault recipe: -expect RE must end the check: $chk" }
    if {[catch {regexp -- [lindex $chk end] ""} err]} { die "fault recipe: bad -expect regexp in '$chk': $err" }
    return [list [lrange $chk 0 [expr {$i - 1}]] [lindex $chk end]]
}

# check_reasons: the reasons a failed check gives in its output (see -expect in the header).
proc check_reasons {kind out} {
    set rs {}
    switch $kind {
        drc { foreach l [split $out \n] { if {[regexp {^\s+\d+ : (.*)$} $l -> why]} { lappend rs [string trim $why] } } }
        lvs {
            if {[regexp {LVS \S+: FAIL \((.*)\), see } $out -> list]} { set rs [split [string map {", " \x01} $list] \x01] }
        }
        default { foreach l [split $out \n] { if {[regexp {FAIL|error} $l]} { lappend rs [string trim $l] } } }
    }
    return $rs
}

# expect_verdict: for a failed must-fail check with -expect RE, 1 if every reason matches RE, else 0 and the
# reasons that do not (in ::expect_other).
proc expect_verdict {kind out re} {
    set rs [check_reasons $kind $out]
    set ::expect_other {}
    foreach r $rs { if {![regexp -- $re $r]} { lappend ::expect_other $r } }
    if {![llength $rs]} { set ::expect_other [list "no reason found in the output"] }
    return [expr {![llength $::expect_other]}]
}

# run_check: run one check on the fault's copies; returns {failed message output}: failed is 1 (the check failed),
# 0 (it passed) or -1 (a bench row without a measurement: neither), output the check's whole output.
proc run_check {chk} {
    set args [lassign $chk kind]
    switch $kind {
        drc - lvs - pex - area { set cmd [concat [list tclsh scripts/signoff.tcl $kind] $args] }
        bench {
            lassign $args bench row views groups
            if {$views eq ""} { set views {sch ext} }
            catch {exec tclsh scripts/run_benches.tcl -profile short -benches $bench -views $views -groups $groups 2>@1} o1
            catch {exec tclsh scripts/spec_check.tcl -profile short -views $views -results [file join $::env(FAULT_DIR) results] 2>@1} o2
            set line [lsearch -inline -regexp [split $o2 \n] "^$row\\s"]
            # caught only by a value out of limit; a row that fails for a missing measurement or bad data, is UNMET
            # (failing only where spec/unmet.tcl lists it) or is absent has neither caught a fault nor passed: -1
            set failed [expr {[regexp {PASS$} $line] ? 0 : -1}]
            if {[regexp {FAIL \(out of limit} $line]} { set failed 1 }
            set line [string trim [regsub -all {\s+} $line " "]]
            if {$line eq ""} { set line "row $row not in the spec check's output" }
            return [list $failed $line $line]
        }
        default { die "fault recipe: unknown check '$kind'" }
    }
    set failed [catch {exec {*}$cmd 2>@1} out]
    set msg [join [lrange [lsearch -all -inline -regexp [split $out \n] {FAIL|error|PASS|^\s+\d+ : }] 0 1] " | "]
    return [list $failed [string trim [regsub -all {\s+} $msg " "]] $out]
}

# run_recipe: plant one recipe's fault in copies under build/faults/<id>/ and run its checks; returns the table
# rows {id check verdict message}, counts every missed check (and failed control) in ::missed, every passed
# must-pass control in ::passed.
proc run_recipe {r} {
    array set fault {mag {} sch {} checks {}}
    source $r
    set id [file rootname [file tail $r]]
    set dir [file normalize [file join build faults $id]]
    file delete -force $dir
    set ::env(FAULT_DIR) $dir
    copy_mags [file join $dir mag]
    foreach {cell cmds} $fault(mag) { edit_mag [file join $dir mag] $cell $cmds }
    foreach {cell sub} $fault(sch) { edit_sch [file join $dir sch] $cell {*}$sub }
    set rows {}
    foreach chk $fault(checks) {
        # the kind of check: setup (runs, must not fail), pass (must-pass control) or a must-fail check
        set role fail
        if {[lindex $chk 0] in {setup: pass:}} { set role [string trimright [lindex $chk 0] :]; set chk [lrange $chk 1 end] }
        lassign [check_expect $chk] chk re
        if {$re ne "" && $role ne "fail"} { die "fault recipe $id: -expect applies to must-fail checks only: $role: $chk" }
        lassign [run_check $chk] failed msg out
        switch $role {
            setup {
                if {$failed} { lappend rows [list $id "setup [lindex $chk 0]" ERROR $msg]; incr ::missed }
            }
            pass {
                set verdict [dict get {1 FALSE-FAIL 0 passed -1 ERROR} $failed]
                lappend rows [list $id "pass: [lrange $chk 0 1]" $verdict $msg]
                if {$failed} { incr ::missed } else { incr ::passed }
            }
            fail {
                set failed [expr {$failed == 1}]
                set verdict [expr {$failed ? "caught" : "MISSED"}]
                if {$failed && $re ne "" && ![expect_verdict [lindex $chk 0] $out $re]} {
                    set verdict OTHER-FAIL
                    set msg "expected /$re/, failed (also) for: [join $::expect_other { | }] | $msg"
                }
                lappend rows [list $id [lrange $chk 0 1] $verdict $msg]
                if {$verdict ne "caught"} { incr ::missed }
            }
        }
    }
    unset ::env(FAULT_DIR)
    return $rows
}

# child_done: collect the table rows a recipe's child process printed; an unreadable child counts as missed.
proc child_done {h r} {
    append ::cbuf($h) [read $h]
    if {![eof $h]} return
    fconfigure $h -blocking 1
    catch {close $h}
    set n 0
    foreach l [split $::cbuf($h) \n] {
        if {[regexp {^ROW (.*)$} $l -> row]} { lappend ::table $row; incr n }
        if {[regexp {^MISSED (\d+)$} $l -> m]} { incr ::missed $m }
        if {[regexp {^PASSED (\d+)$} $l -> m]} { incr ::passed $m }
    }
    if {!$n} {
        lappend ::table [list [file rootname [file tail $r]] recipe ERROR "no result: [string range [string trim $::cbuf($h)] end-300 end]"]
        incr ::missed
    }
    unset ::cbuf($h)
    incr ::nchild -1
    set ::ctick 1
}

set child 0
if {[lindex $argv 0] eq "-child"} { set child 1; set argv [lrange $argv 1 end] }
set recipes {}
foreach a $argv {
    # a bare name is a recipe in tests/cases/faults
    if {![file exists $a]} { set a [file join tests cases faults [file rootname $a].tcl] }
    if {![file exists $a]} { die "no fault recipe '[file rootname [file tail $a]]' in tests/cases/faults" }
    lappend recipes $a
}
if {![llength $recipes]} { set recipes [lsort [glob -nocomplain tests/cases/faults/*.tcl]] }
if {![llength $recipes]} { die "no fault recipes in tests/cases/faults" }
need_pdk
set missed 0
set passed 0
set table {}
if {$child} {
    # one recipe in a child process: print its rows for the parent
    foreach r $recipes { foreach row [run_recipe $r] { puts "ROW [list {*}$row]" } }
    puts "MISSED $missed"
    puts "PASSED $passed"
    exit 0
}
if {[ncores] < 2 || [llength $recipes] < 2} {
    foreach r $recipes { set table [concat $table [run_recipe $r]] }
} else {
    # the recipes run side by side, one ngspice job each; the recipes that simulate the tile start first
    set tile {}; set rest {}
    foreach r $recipes { if {[regexp {bench bench/} [read_file $r]]} { lappend tile $r } else { lappend rest $r } }
    set queue [concat $tile $rest]
    set slots [ncores]
    set nchild 0
    while {[llength $queue] || $nchild} {
        while {$nchild < $slots && [llength $queue]} {
            set queue [lassign $queue r]
            set h [open [list |env SWEEP_JOBS=1 tclsh [file join $root scripts faults.tcl] -child $r 2>@1] r]
            fconfigure $h -blocking 0
            set cbuf($h) ""
            fileevent $h readable [list child_done $h $r]
            incr nchild
        }
        vwait ::ctick
    }
}
puts [format "%-24s %-34s %-8s %s" fault check verdict message]
foreach t [lsort -index 0 $table] { puts [format "%-24s %-34s %-8s %s" {*}$t] }
set controls [expr {$passed ? ", $passed must-pass control(s) passed" : ""}]
if {$missed} { puts "planted faults: $missed check(s) missed their fault or failed a must-pass control"; exit 1 }
puts "planted faults: all caught$controls"
