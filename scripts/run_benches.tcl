#!/usr/bin/env tclsh
# Runs every bench (or the ones named) in the short CI form or the full sign-off form.
# The coverage of a bench (corners, supplies, temperatures, views) comes from the spec rows it feeds;
# a bench that feeds no row runs at the five corners, both supplies, 27 C. Trim codes come from `*@codes`.
#   tclsh scripts/run_benches.tcl -profile short|signoff [-benches {a.spice b.spice}] [-views {sch ext}]
#         [-groups {{tt 1.8 27} ...}]   (only these corner/supply/temperature points, from the bench's sign-off coverage)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root spec spec.tcl]
source [file join $root scripts sweep.tcl]

# header_list: the words of a bench's `*@key` lines, or a default when it has none.
proc header_list {bench key default} {
    set v [bench_header $bench $key]
    return [expr {$v eq "" ? $default : $v}]
}

# bench_rows: the spec rows measured by a bench (matched on its path relative to the root).
proc bench_rows {rel} {
    set out {}
    foreach row $::SPEC { if {[string first $rel [dict get $row bench]] >= 0} { lappend out $row } }
    return $out
}

# expand: the single {corner vdd temp} points of a list of {corners vdds temps} groups.
proc expand {groups} {
    set out {}
    foreach g $groups { lassign $g cs vs ts; foreach c $cs { foreach v $vs { foreach t $ts { lappend out [list $c $v $t] } } } }
    return [lsort -unique $out]
}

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
# One pool for every run of every bench named: the long runs (tile benches, extracted view) start first, so
# the short ones fill the cores around them instead of a bench waiting for its slowest run.
set queue {}; set order {}
foreach b $benches {
    if {![file exists $b]} { die "bench '$b' not found (give its path, e.g. cells/sense_latch/bench/sa_delay.spice)" }
    set b [file normalize $b]
    set rel [string range $b [string length $root/] end]
    set name [bench_name $b]
    set codes [header_list $b codes -]
    # a bench may name a smaller code set for the short CI form (only where no spec row needs every code)
    if {$opt(-profile) eq "short"} { set codes [header_list $b shortcodes $codes] }
    # and parameters for the short form (e.g. fewer cycles), passed to the deck after the bench's own .param
    set params [expr {$opt(-profile) eq "short" ? [header_list $b shortparams ""] : ""}]
    set views $opt(-views)
    # and fewer views for the short form (*@shortviews), within the views asked for
    if {$opt(-profile) eq "short"} {
        set shortv [header_list $b shortviews $views]
        set views [lmap v $views { if {$v in $shortv} { set v } else continue }]
    }
    set onlyv [header_list $b views ""]
    if {$onlyv ne ""} { set views [lmap v $views { if {$v in $onlyv} { set v } else continue }] }
    set groups [expand [plan $rel $opt(-profile)]]
    if {[llength $opt(-groups)]} {
        # named groups: any point of the bench's sign-off coverage (a planted fault may need one the short form skips)
        set cover [expand [plan $rel signoff]]
        foreach g $opt(-groups) { if {$g ni $cover} { die "group '$g' is not in the sign-off coverage of [file tail $b]" } }
        set groups $opt(-groups)
    }
    set points {}
    foreach g $groups { lassign $g c v t; foreach view $views { foreach code $codes { lappend points [list $c $v $t $view $code] } } }
    set tile [expr {"tile" in [bench_header $b]}]
    foreach job [queue_runs $root $name $b $points $params] {
        # rank: 3 tile extracted, 2 tile schematic, 1 extracted leaf, 0 schematic leaf
        lappend queue [list [expr {2*$tile + ([lindex $job 4] eq "ext")}] $job]
    }
    lappend order $name $rel
}
# lsort is stable: within a rank the benches keep their order
set queue [lmap q [lsort -integer -decreasing -index 0 $queue] { lindex $q 1 }]
set t0 [clock milliseconds]
run_pool $queue [ncores]
set rc 0
foreach {name rel} $order {
    set res [expr {[dict exists $::results $name] ? [dict get $::results $name] : {}}]
    write_file [file join [results_dir $root] $name.txt] "[join [lsort $res] \n]\n"
    set cpu [format %.1f [expr {([dict exists $::runms $name] ? [dict get $::runms $name] : 0)/1000.0}]]
    if {[dict exists $::errors $name]} {
        set rc 1
        puts "BENCH $rel: FAIL ([llength $res] figures, $cpu s of runs)"
        foreach e [dict get $::errors $name] { puts "    error: bench $name rejected by ngspice at $e" }
    } else {
        puts "BENCH $rel: OK ([llength $res] figures, $cpu s of runs)"
    }
}
puts "run_benches: [llength $queue] runs in [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s on [ncores] cores"
exit $rc
