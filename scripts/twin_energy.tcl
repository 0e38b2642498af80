#!/usr/bin/env tclsh
# Compares the tile energy bench with its single-column twin (issue 14, deliverable 4): the per-column energies and
# their ratio must agree within a tolerance at every point both results files hold, or the check fails.
#   tclsh scripts/twin_energy.tcl [-tile build/results/energy.txt] [-twin build/results/energy_twin.txt]
#         [-tol 0.2] [-views {sch ext}] [-expect pass|fail]
#   tclsh scripts/twin_energy.tcl -planted build/twin/energy_twin_dlon.spice
# -tile: a results file holding energy_ls, energy_base, energy_ratio per point (the tile bench), or a twin results
#        file (then its energy_*_twin figures are taken: the must-fail demonstration compares two twin runs).
# -twin: the twin's results file (energy_ls_twin, energy_base_twin, energy_ratio_twin).
# -views: compare only these views.
# -expect fail: exit 0 only if some energy or ratio differs by more than the tolerance (a planted mis-billing must be
#        caught by the comparison itself, not only by a run's functional errors), 1 otherwise.
# -planted FILE: write the planted twin (bench/energy_twin.spice with base_dl_on=1: the baseline data line and latch
#        always on the baseline bitlines, as the current tile) to FILE and stop; a bench of its own name, so its
#        sweep runs and results file (build/results/energy_twin_dlon.txt) do not collide with the fair twin's.
# A point where either run reports functional errors (energy_errors, twin_errors non-zero) fails too.
# Exit 0 on the expected outcome, 1 otherwise, 2 on bad input (a missing file or figure, no common point).
# Points are <corner> <vdd> <temp> <view> <code>; the relative difference is |a - b| / |b| (b = the twin).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

# load_figs: dict figure -> dict point -> value, from a results file (<figure> <corner> <vdd> <temp> <view> <code> <value>).
proc load_figs {file} {
    if {![file exists $file]} { die "results file '$file' not found" }
    set d {}
    foreach l [split [read_file $file] \n] {
        if {[llength $l] != 7} continue
        lassign $l fig c v t view code val
        if {![string is double -strict $val]} { die "$file: non-numeric value '$val' for $fig at $c $v $t $view $code" }
        dict set d $fig [list $c $v $t $view $code] $val
    }
    return $d
}

# pick_fig: the points of figure base (the tile's name) or base_twin (a twin file), whichever the file holds.
proc pick_fig {figs base file} {
    foreach f [list $base ${base}_twin] { if {[dict exists $figs $f]} { return [dict get $figs $f] } }
    die "$file holds neither $base nor ${base}_twin"
}

array set opt [list -tile [file join $root build results energy.txt] -twin [file join $root build results energy_twin.txt] -tol 0.2 -expect pass -views {sch ext} -planted ""]
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
if {$opt(-planted) ne ""} {
    set src [file join $root bench energy_twin.spice]
    set txt [read_file $src]
    set n [regsub -line {^\.param base_dl_on=0$} $txt {.param base_dl_on=1} txt]
    if {$n != 1} { die "$src has no line '.param base_dl_on=0' to plant" }
    set txt "* PLANTED (scripts/twin_energy.tcl -planted): base_dl_on=1, the baseline data line always on\n$txt"
    write_file $opt(-planted) $txt
    puts "planted twin: $opt(-planted)"
    exit 0
}
if {$opt(-expect) ni {pass fail}} { die "-expect must be pass or fail" }
if {![string is double -strict $opt(-tol)] || $opt(-tol) <= 0} { die "tolerance '$opt(-tol)' must be a positive number" }

set a [load_figs $opt(-tile)]
set b [load_figs $opt(-twin)]
set bad 0; set n 0; set errs 0
# a run that failed its own functional checks (wrong reads, unflipped writes) is no reference: its points fail
foreach {figs file errfig} [list $a $opt(-tile) energy_errors $a $opt(-tile) twin_errors $b $opt(-twin) twin_errors] {
    if {![dict exists $figs $errfig]} continue
    dict for {p v} [dict get $figs $errfig] {
        if {$v != 0 && [lindex $p 3] in $opt(-views)} {
            puts [format "%-24s %-16s %s" [join $p] $errfig "$v functional errors in [file tail $file]: FAIL"]
            incr errs
        }
    }
}
puts [format "%-24s %-16s %12s %12s %8s" point figure tile twin diff]
foreach fig {energy_ls energy_base energy_ratio} {
    set pa [pick_fig $a $fig $opt(-tile)]
    set pb [pick_fig $b $fig $opt(-twin)]
    foreach p [lsort [dict keys $pa]] {
        if {![dict exists $pb $p] || [lindex $p 3] ni $opt(-views)} continue
        set va [dict get $pa $p]; set vb [dict get $pb $p]
        if {$vb == 0} { die "twin $fig is 0 at $p" }
        set rel [expr {abs($va - $vb)/abs($vb)}]
        set st [expr {$rel > $opt(-tol) ? "FAIL" : "ok"}]
        if {$rel > $opt(-tol)} { incr bad }
        incr n
        puts [format "%-24s %-16s %12.4g %12.4g %7.1f%% %s" [join $p] $fig $va $vb [expr {100*$rel}] $st]
    }
}
if {$n == 0} { puts stderr "error: no point common to [file tail $opt(-tile)] and [file tail $opt(-twin)]"; exit 2 }
set verdict [expr {$bad + $errs ? "fail" : "pass"}]
puts "twin_energy: $n comparisons, $bad beyond [expr {100*$opt(-tol)}] %, $errs points with functional errors -> [string toupper $verdict] (expected [string toupper $opt(-expect)])"
# the must-fail demonstration must fail on the energies themselves, not only on a run's functional errors
if {$opt(-expect) eq "fail"} { exit [expr {$bad > 0 ? 0 : 1}] }
exit [expr {$verdict eq "pass" ? 0 : 1}]
