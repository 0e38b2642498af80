#!/usr/bin/env tclsh
# Runs every bench (or the ones named) in the short CI form or the full sign-off form.
# The coverage of a bench (corners, supplies, temperatures, views) comes from the spec rows it feeds;
# a bench that feeds no row runs at the five corners, both supplies, 27 C. Trim codes come from `*@codes`.
#   tclsh scripts/run_benches.tcl -profile short|signoff [-benches {a.spice b.spice}] [-views {sch ext}]
#         [-groups {{tt 1.8 27} ...}]   (only these corner/supply/temperature groups of the plan)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root spec spec.tcl]

# header_list: the words after a `*@key` line of a bench, or a default.
proc header_list {bench key default} {
    foreach l [split [read_file $bench] \n] {
        if {[regexp "^\\*@$key\\s+(.*)$" $l -> v]} { return [string trim $v] }
    }
    return $default
}

# bench_rows: the spec rows measured by a bench (matched on its path relative to the root).
proc bench_rows {rel} {
    set out {}
    foreach row $::SPEC { if {[string first $rel [dict get $row bench]] >= 0} { lappend out $row } }
    return $out
}

# union: the sorted union of several lists.
proc union {args} { return [lsort -unique [concat {*}$args]] }

# plan: list of {corners vdds temps} groups for a bench in a profile.
proc plan {rel profile} {
    set rows [bench_rows $rel]
    if {![llength $rows]} {
        set rows [list [dict create id none corners {tt ss ff sf fs} vdds {1.6 1.8} temps {27} xtemp 27]]
    }
    set groups {}
    foreach row $rows {
        set c [dict get $row corners]; set v [dict get $row vdds]; set t [dict get $row temps]
        if {$profile eq "signoff"} { lappend groups [list $c $v $t]; continue }
        set x [dict get $row xtemp]
        foreach {cc vv tt} [list tt 1.8 27 ss 1.6 $x ff 1.8 $x ss_mm 1.6 $x fs_mm 1.6 $x] {
            if {$cc in $c && $vv in $v && $tt in $t} { lappend groups [list $cc $vv $tt] }
        }
        if {[dict get $row id] in {cycle_write cycle_read}} { lappend groups [list ss 1.6 $x] }
    }
    return [lsort -unique $groups]
}

array set opt {-profile short -benches {} -views {sch ext} -groups {}}
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option '$k'" }
    set opt($k) $v
}
if {$opt(-profile) ni {short signoff}} { die "unknown profile '$opt(-profile)' (short or signoff)" }
need_pdk
set benches $opt(-benches)
if {![llength $benches]} {
    set benches [lsort [concat [glob -nocomplain [file join $root cells * bench *.spice]] \
                              [glob -nocomplain [file join $root bench *.spice]]]]
}
set rc 0
foreach b $benches {
    if {![file exists $b]} { die "bench '$b' not found (give its path, e.g. cells/sense_latch/bench/sa_delay.spice)" }
    set b [file normalize $b]
    set rel [string range $b [string length $root/] end]
    set name [bench_name $b]
    set codes [header_list $b codes -]
    # a bench may name a smaller code set for the short CI form (only where no spec row needs every code)
    if {$opt(-profile) eq "short"} { set codes [header_list $b shortcodes $codes] }
    # and parameters for the short form (e.g. fewer cycles), passed to sweep.tcl as -params
    set params [expr {$opt(-profile) eq "short" ? [header_list $b shortparams ""] : ""}]
    set views $opt(-views)
    set onlyv [header_list $b views ""]
    if {$onlyv ne ""} { set views [lmap v $views { if {$v in $onlyv} { set v } else continue }] }
    set all {}
    set i 0
    set groups [plan $rel $opt(-profile)]
    if {[llength $opt(-groups)]} {
        set groups [lmap g $groups { if {$g in $opt(-groups)} { set g } else continue }]
        if {![llength $groups]} { die "none of the groups '$opt(-groups)' is in the plan of [file tail $b]" }
    }
    foreach g $groups {
        lassign $g c v t
        set part [file join [results_dir $root] parts $name.[incr i].txt]
        if {[catch {exec tclsh [file join $root scripts sweep.tcl] -bench $b -corners $c -vdd $v -temps $t \
                       -codes $codes -views $views -params $params -out $part 2>@1} msg]} {
            puts $msg; set rc 1
        } else { puts $msg }
        if {[file exists $part]} { append all [read_file $part] }
    }
    write_file [file join [results_dir $root] $name.txt] $all
}
exit $rc
