#!/usr/bin/env tclsh
# Spec check: holds every measured figure in build/results/*.txt against spec/spec.tcl.
#   tclsh scripts/spec_check.tcl [-results DIR] [-profile signoff|short] [-out FILE] [-views {sch}] [-missing FILE]
#         [-unmet spec/unmet.tcl|none] [-rows FILE]
# (-views narrows the required views, used by the planted-fault runs that simulate one view only; -missing lists
# every required point without a measurement that spec/unmet.tcl does not list; -rows writes one Tcl dict per row, its verdict and the points and
# files its worst case was taken over, for the datasheet)
# A row reads only the results files of its own bench(es). It fails on: a value out of limit, a required point
# (corner/supply/temperature/view/code) with no measurement, a non-numeric value, a view or code the project does
# not know, the same point reported twice with different values. A row whose every failing point is listed in
# spec/unmet.tcl is UNMET (printed, not failed); a listed point that is measured and now passes fails the row
# (the list must be kept true). Prints one table, the brief's figure beside ours, and ends with
# "spec check (PROFILE): N passed, N failed, N unmet"; exits 1 on any FAIL.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

# load_results: every results line of a folder as a list of dicts (src is the file's root name).
proc load_results {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.txt]] {
        set ln 0
        foreach l [split [read_file $f] \n] {
            incr ln
            set l [string trim $l]
            if {$l eq "" || [string index $l 0] eq "#"} continue
            if {[llength $l] != 7} { die "[file tail $f]:$ln: results line needs 7 fields (figure corner vdd temp view code value): $l" }
            lassign $l fig c v t view code val
            lappend out [dict create figure $fig corner $c vdd $v temp $t view $view code $code value $val src [file rootname [file tail $f]]]
        }
    }
    return $out
}

# matches: true when a results line belongs to a row: its figure, from the row's own results file (a line without
# a trim code comes from a run made for a code-independent row and does not measure a row that has codes).
proc matches {r row} {
    if {[dict get $row code] ne "-" && [dict get $r code] eq "-"} { return 0 }
    expr {[dict get $r figure] eq [dict get $row figure] && [dict get $r src] in [row_sources $row]}
}

# in_cover: true when a results line lies within a row's coverage (corner, supply, temperature, view, and for a
# row with codes one of its codes).
proc in_cover {r row} {
    if {[dict get $r view] ni [dict get $row views]} { return 0 }
    if {[dict get $row code] ne "-" && ![in_num [dict get $r code] [dict get $row code]]} { return 0 }
    if {[dict get $row corners] eq "-"} { return 1 }
    foreach {k rk} {corner corners vdd vdds temp temps} { if {![in_num [dict get $r $k] [dict get $row $rk]]} { return 0 } }
    return 1
}

# point_has: true when a results line covers a required point (a code-independent row takes a line at any code).
proc point_has {r p} {
    lassign $p c v t view code
    foreach {k want} [list corner $c vdd $v temp $t view $view] {
        if {![num_eq [dict get $r $k] $want]} { return 0 }
    }
    if {$code ne "-" && ![num_eq [dict get $r code] $code]} { return 0 }
    return 1
}

# in_point: true when an unmet entry's point (fields may be '*') names the point p.
proc in_point {entry p} {
    foreach e $entry x $p { if {$e ne "*" && ![num_eq $e $x]} { return 0 } }
    return 1
}

# fmt: a figure in the row's display unit.
proc fmt {row x} {
    if {![string is double -strict $x]} { return $x }
    set y [expr {$x * [dict get $row scale]}]
    if {abs($y) >= 100} { return [format %.0f $y] }
    if {abs($y) >= 10} { return [format %.1f $y] }
    return [format %.3g $y]
}

# where_of: a results line's point as text.
proc where_of {row r} {
    if {[dict get $row corners] eq "-"} { return [dict get $r view] }
    set s "[dict get $r corner] [dict get $r vdd]V [dict get $r temp]C [dict get $r view]"
    if {[dict get $r code] ne "-"} { append s " code [dict get $r code]" }
    return $s
}

# worst_of: the worst value of a row's results (by its op) and where it was seen, or {"" ""} when there is none.
proc worst_of {row rs} {
    set worst ""; set where ""
    foreach r $rs {
        set v [dict get $r value]
        if {$worst eq "" || ([dict get $row op] eq "min" ? $v < $worst : $v > $worst)} {
            set worst $v; set where [where_of $row $r]
        }
    }
    return [list $worst $where]
}

# bad_data: the data errors of a row's results (non-numeric, unknown view or code, a point given two values).
proc bad_data {row mine} {
    set errs {}; set seen {}
    foreach r $mine {
        set v [dict get $r value]; set view [dict get $r view]; set code [dict get $r code]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { lappend errs "non-numeric value '$v' at [where_of $row $r]" }
        if {$view ni $::VIEWS} { lappend errs "wrong view '$view' (known: $::VIEWS)" }
        if {$code ne "-" && $code ni $::TRIM_CODES} { lappend errs "wrong code '$code' (known: $::TRIM_CODES)" }
        if {[dict get $row corners] ne "-"} {
            foreach {k known} [list corner [concat $::CORNERS $::MM_CORNERS] vdd $::SUPPLIES temp $::TEMPS] {
                if {![in_num [dict get $r $k] $known]} { lappend errs "wrong $k '[dict get $r $k]' at [where_of $row $r]" }
            }
        }
        set k [list [dict get $r corner] [dict get $r vdd] [dict get $r temp] $view $code]
        if {[dict exists $seen $k] && ![num_eq [dict get $seen $k] $v]} {
            lappend errs "point [join $k /] reported twice with different values ([dict get $seen $k], $v)"
        }
        dict set seen $k $v
    }
    return $errs
}

# check_row: judge one row; returns {status worst where margin note worst_sch worst_ext}.
proc check_row {row results profile} {
    set mine [lmap r $results { if {[matches $r $row]} { set r } else continue }]
    set ::MATCHED([dict get $row id]) {}
    set ::NREQ([dict get $row id]) 0
    set errs [bad_data $row $mine]
    if {[llength $errs]} { return [list FAIL ? - - "[lindex $errs 0][expr {[llength $errs] > 1 ? " (+[expr {[llength $errs]-1}] more)" : ""}]" - -] }
    set op [dict get $row op]; set lim [dict get $row limit]
    set req [lmap p [row_points $row $profile] { if {$::VIEWS_ONLY ne "" && [lindex $p 3] ni $::VIEWS_ONLY} continue; set p }]
    set ::NREQ([dict get $row id]) [llength $req]
    # judged: every line within the row's coverage (also beyond the profile's required points); every required
    # point needs a measurement
    set cov [lmap r $mine { if {[in_cover $r $row]} { set r } else continue }]
    set ::MATCHED([dict get $row id]) $cov
    set missing {}; set failing {}
    foreach p $req {
        set hit 0
        foreach r $cov { if {[point_has $r $p]} { set hit 1; break } }
        if {!$hit} { lappend missing $p }
    }
    foreach r $cov {
        set w [dict get $r value]
        set p [list [dict get $r corner] [dict get $r vdd] [dict get $r temp] [dict get $r view] [dict get $r code]]
        if {($op eq "min" ? $w - $lim : $lim - $w) < 0 && $p ni $failing} { lappend failing $p }
    }
    lassign [worst_of $row $cov] worst where
    set perview {}
    foreach view {sch ext} {
        set w [lindex [worst_of $row [lmap r $cov { if {[dict get $r view] eq $view} { set r } else continue }]] 0]
        lappend perview [expr {$w eq "" ? "-" : [fmt $row $w]}]
    }
    # the unmet list: which failing and missing points it names, and which of its entries are met now (measured
    # somewhere it names, failing and missing nowhere it names)
    set entries [lmap e $::UNMET { if {[dict get $e row] eq [dict get $row id]} { set e } else continue }]
    set unlisted {}; set listed 0
    foreach f [concat $failing $missing] {
        set hit 0
        foreach e $entries { if {[in_point [dict get $e point] $f]} { set hit 1 } }
        if {$hit} { incr listed } else { lappend unlisted $f }
        # the -missing list: points with no measurement that spec/unmet.tcl does not account for
        if {!$hit && $f in $missing} { lappend ::MISSING "[dict get $row id] [join $f /]" }
    }
    set stale {}
    foreach e $entries {
        set pt [dict get $e point]
        set bad 0; set seen 0
        foreach f [concat $failing $missing] { if {[in_point $pt $f]} { set bad 1 } }
        foreach r $cov { if {[in_point $pt [list [dict get $r corner] [dict get $r vdd] [dict get $r temp] [dict get $r view] [dict get $r code]]]} { set seen 1 } }
        if {$seen && !$bad} { lappend stale $pt }
    }
    set margin [expr {$worst eq "" ? "-" : [fmt $row [expr {$op eq "min" ? $worst - $lim : $lim - $worst}]]}]
    set note ""
    if {[llength $stale]} {
        set status FAIL; set note "listed unmet at [join [lindex $stale 0] /] but met there now: remove it from spec/unmet.tcl"
    } elseif {[llength $unlisted]} {
        set status FAIL
        set nf [llength [lmap f $unlisted { if {$f in $missing} continue; set f }]]
        set nm [expr {[llength $unlisted] - $nf}]
        set parts {}
        if {$nf} { lappend parts "out of limit at $nf point(s)" }
        if {$nm} { lappend parts "no measurement at $nm point(s)" }
        set note "[join $parts {, }], e.g. [join [lindex $unlisted 0] /]"
    } elseif {$listed} {
        set status UNMET; set note "$listed point(s), all listed in spec/unmet.tcl"
    } else {
        set status PASS
    }
    if {$worst eq ""} { set worst -; set where - } else { set worst [fmt $row $worst] }
    return [list $status $worst $where $margin $note {*}$perview]
}

# row_dict: one row's verdict with the points, views, codes and results files its worst case was taken over.
proc row_dict {row st worst where margin note wsch wext lim bf} {
    set id [dict get $row id]
    set pts {}; set views {}; set codes {}; set srcs {}
    foreach r $::MATCHED($id) {
        lappend pts [list [dict get $r corner] [dict get $r vdd] [dict get $r temp]]
        lappend views [dict get $r view]; lappend codes [dict get $r code]; lappend srcs [dict get $r src]
    }
    dict create id $id brief [dict get $row brief] figure_b $bf limit $lim unit [dict get $row unit] \
        status $st worst $worst where $where margin $margin note $note worst_sch $wsch worst_ext $wext \
        results [llength $::MATCHED($id)] required $::NREQ($id) points [lsort -unique $pts] views [lsort -unique $views] \
        codes [lsort -unique $codes] files [lsort -unique $srcs]
}

set ::MISSING {}
array set opt [list -results [file join $root build results] -profile signoff -out "" -views "" -missing "" -rows "" \
                   -unmet [file join $root spec unmet.tcl]]
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option '$k'" }
    set opt($k) $v
}
set ::VIEWS_ONLY $opt(-views)
if {$opt(-profile) ni {signoff short}} { die "unknown profile '$opt(-profile)' (signoff or short)" }
check_spec
set ::UNMET {}
if {$opt(-unmet) ne "none"} {
    if {![file exists $opt(-unmet)]} { die "unmet list '$opt(-unmet)' not found" }
    source $opt(-unmet)
    check_unmet
}
if {![file isdirectory $opt(-results)]} { die "results folder '$opt(-results)' not found" }
set results [load_results $opt(-results)]
set pass 0; set fail 0; set unmet 0
set lines {}; set rowdicts {}
set hdr "%-16s %-24s %-60s %-18s %-10s %-34s %-9s %-9s %-9s %s"
lappend lines [format $hdr row "brief row" "brief figure" "our limit" worst "worst at" margin "worst sch" "worst ext" verdict]
lappend lines [string repeat - 210]
foreach row $::SPEC {
    lassign [check_row $row $results $opt(-profile)] st worst where margin note wsch wext
    set op [expr {[dict get $row op] eq "min" ? ">=" : "<="}]
    set lim "$op [fmt $row [dict get $row limit]] [dict get $row unit]"
    set bf [dict get $row figure_b]
    if {[dict get $row derived] ne ""} { set bf "([dict get $row derived]) $bf" }
    lappend lines [format $hdr [dict get $row id] [string range [dict get $row brief] 0 23] [string range $bf 0 59] $lim $worst $where $margin $wsch $wext "$st[expr {$note ne "" ? " ($note)" : ""}]"]
    switch $st { PASS { incr pass } UNMET { incr unmet } default { incr fail } }
    lappend rowdicts [row_dict $row $st $worst $where $margin $note $wsch $wext $lim $bf]
}
lappend lines "spec check ($opt(-profile)): $pass passed, $fail failed, $unmet unmet"
puts [join $lines \n]
if {$opt(-out) ne ""} { write_file $opt(-out) "[join $lines \n]\n" }
# every required point without a measurement (and not listed unmet), one per line: <row> <corner>/<vdd>/<temp>/<view>/<code>
if {$opt(-missing) ne ""} { write_file $opt(-missing) [expr {[llength $::MISSING] ? "[join $::MISSING \n]\n" : ""}] }
if {$opt(-rows) ne ""} { write_file $opt(-rows) "[join $rowdicts \n]\n" }
exit [expr {$fail ? 1 : 0}]
