#!/usr/bin/env tclsh
# Runs every bench (or the ones named) in the short CI form or the full sign-off form.
# The points of a bench (corner, supply, temperature, view, trim code) are the union of the points of the spec rows
# it feeds (scripts/coverage.tcl bench_points); a bench that feeds no row runs spec.tcl's DEFAULT_COVERAGE at the
# codes of its `*@codes` (and `*@shortcodes`) header.
#   tclsh scripts/run_benches.tcl -profile short|signoff [-benches {a.spice b.spice}] [-views {sch ext}]
#         [-groups {{tt 1.8 27} ...}]   (only these corner/supply/temperature points, from the bench's sign-off coverage)
#         [-dryrun 1]   (write every deck under build/dryrun/ and list the runs, "RUN <bench> <corner> <vdd> <temp>
#                        <view> <code> <deck folder>", without simulating)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root spec spec.tcl]
set ::DRYRUN [expr {[lsearch -exact $argv -dryrun] >= 0 && [lindex $argv [lsearch -exact $argv -dryrun]+1] ne "0"}]
source [file join $root scripts sweep.tcl]

# header_list: the words of a bench's `*@key` lines, or a default when it has none.
proc header_list {bench key default} {
    set v [bench_header $bench $key]
    return [expr {$v eq "" ? $default : $v}]
}

array set opt {-profile short -benches {} -views {sch ext} -groups {} -dryrun 0}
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
    set hdrcodes [header_list $b codes -]
    set hdrshort [expr {$opt(-profile) eq "short" ? [header_list $b shortcodes ""] : ""}]
    if {[llength [bench_rows $rel]] && ([bench_header $b codes] ne "" || [bench_header $b shortcodes] ne "")} {
        die "bench $rel feeds spec rows: its trim codes come from their code/shortcode fields, not from *@codes lines"
    }
    # and parameters for the short form (e.g. fewer cycles), passed to the deck after the bench's own .param
    set params [expr {$opt(-profile) eq "short" ? [header_list $b shortparams ""] : ""}]
    set points {}
    foreach p [bench_points $rel $opt(-profile) $hdrcodes $hdrshort] {
        if {[lindex $p 3] in $opt(-views)} { lappend points $p }
    }
    if {[llength $opt(-groups)]} {
        # named groups: any point of the bench's sign-off coverage (a planted fault may need one the short form skips)
        set all [bench_points $rel signoff $hdrcodes [header_list $b codes -]]
        set cover [lsort -unique [lmap p $all { lrange $p 0 2 }]]
        foreach g $opt(-groups) { if {$g ni $cover} { die "group '$g' is not in the sign-off coverage of [file tail $b]" } }
        # the sign-off points at the named groups, at the codes of the profile's own points
        set codes [lsort -unique [lmap p $points { lindex $p 4 }]]
        set points [lmap p $all { if {[lrange $p 0 2] ni $opt(-groups) || [lindex $p 3] ni $opt(-views) || [lindex $p 4] ni $codes} continue; set p }]
    }
    set tile [expr {"tile" in [bench_header $b]}]
    foreach job [queue_runs $root $name $b $points $params] {
        # rank: 3 tile extracted, 2 tile schematic, 1 extracted leaf, 0 schematic leaf
        lappend queue [list [expr {2*$tile + ([lindex $job 4] eq "ext")}] $job]
    }
    lappend order $name $rel
}
# lsort is stable: within a rank the benches keep their order
set queue [lmap q [lsort -integer -decreasing -index 0 $queue] { lindex $q 1 }]
if {$opt(-dryrun)} {
    foreach job $queue { puts "RUN [dict get $order [lindex $job 0]] [lrange $job 1 end]" }
    puts "run_benches: [llength $queue] runs (dry run, decks under build/dryrun)"
    exit 0
}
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
