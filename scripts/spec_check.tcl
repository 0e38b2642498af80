#!/usr/bin/env tclsh
# Spec check: holds every measured figure in build/results/*.txt against spec/spec.tcl.
#   tclsh scripts/spec_check.tcl [-results DIR] [-profile signoff|short] [-out FILE] [-views {sch}] [-missing FILE]
#         [-rows FILE]
# (-views narrows the required views, used by the planted-fault runs that simulate one view only; -rows writes
# one Tcl dict per row: the verdict and the points and files its worst case was taken over, for the datasheet)
# A row with a missing measurement (any required corner/supply/temperature/view/code) fails.
# Prints one table, the brief's figure beside ours, and ends with "N passed, N failed".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root spec spec.tcl]

# load_results: every results line of a folder as a list of dicts.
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
            lappend out [dict create figure $fig corner $c vdd $v temp $t view $view code $code value $val src [file tail $f]]
        }
    }
    return $out
}

# num_eq: true when two numbers written differently are the same value.
proc num_eq {a b} {
    if {$a eq $b} { return 1 }
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a-$b) < 1e-9}] }
    return 0
}

# in_list: true when value x is in list l (numbers compared by value, '-' matches anything).
proc in_list {x l} {
    if {$l eq "-"} { return 1 }
    foreach y $l { if {[num_eq $x $y]} { return 1 } }
    return 0
}

# required_points: the {corner vdd temp view code} points a row must have for a profile.
proc required_points {row profile} {
    set pts {}
    set codes [dict get $row code]
    if {$profile eq "short" && [dict exists $row shortcode]} { set codes [dict get $row shortcode] }
    set corners [dict get $row corners]; set vdds [dict get $row vdds]; set temps [dict get $row temps]
    if {$corners eq "-"} {
        foreach view [dict get $row views] { lappend pts [list - - - $view -] }
        return $pts
    }
    if {$profile eq "signoff"} {
        set cvt {}
        foreach c $corners { foreach v $vdds { foreach t $temps { lappend cvt [list $c $v $t] } } }
    } else {
        set x [dict get $row xtemp]
        set cvt {}
        foreach {c v t} [list tt 1.8 27 ss 1.6 $x ff 1.8 $x ss_mm 1.6 $x fs_mm 1.6 $x] {
            if {[in_list $c $corners] && [in_list $v $vdds] && [in_list $t $temps]} { lappend cvt [list $c $v $t] }
        }
        # rows held at one corner only (cycle time: ss 1.6 V) keep that point
        if {![llength $cvt]} { lappend cvt [list [lindex $corners 0] [lindex $vdds 0] $x] }
    }
    set views [dict get $row views]
    if {$profile eq "short" && [dict exists $row shortviews]} { set views [dict get $row shortviews] }
    foreach p $cvt {
        foreach view $views {
            if {$::VIEWS ne "" && $view ni $::VIEWS} continue
            foreach code $codes { lappend pts [concat $p $view $code] }
        }
    }
    return $pts
}

# matches: true when a results line belongs to a row (figure and coverage).
proc matches {r row} {
    if {[dict get $r figure] ne [dict get $row figure]} { return 0 }
    if {[dict get $row corners] eq "-"} { return [in_list [dict get $r view] [dict get $row views]] }
    foreach {k rk} {corner corners vdd vdds temp temps view views} {
        if {![in_list [dict get $r $k] [dict get $row $rk]]} { return 0 }
    }
    return 1
}

# point_has: true when a results line covers a required point.
proc point_has {r p} {
    lassign $p c v t view code
    if {$c ne "-" && ![num_eq [dict get $r corner] $c]} { return 0 }
    if {$v ne "-" && ![num_eq [dict get $r vdd] $v]} { return 0 }
    if {$t ne "-" && ![num_eq [dict get $r temp] $t]} { return 0 }
    if {[dict get $r view] ne $view} { return 0 }
    if {$code ne "-" && ![num_eq [dict get $r code] $code]} { return 0 }
    return 1
}

# fmt: a figure in the row's display unit.
proc fmt {row x} {
    set y [expr {$x * [dict get $row scale]}]
    if {abs($y) >= 100} { return [format %.0f $y] }
    if {abs($y) >= 10} { return [format %.1f $y] }
    return [format %.3g $y]
}

# worst_of: the worst value of a row's results (by its op) and where it was seen, or {"" ""} when there is none.
proc worst_of {row rs} {
    set worst ""; set where ""
    foreach r $rs {
        set v [dict get $r value]
        if {$worst eq "" || ([dict get $row op] eq "min" ? $v < $worst : $v > $worst)} {
            set worst $v
            set where "[dict get $r corner] [dict get $r vdd]V [dict get $r temp]C [dict get $r view][expr {[dict get $r code] ne "-" ? " code [dict get $r code]" : ""}]"
            if {[dict get $row corners] eq "-"} { set where [dict get $r view] }
        }
    }
    return [list $worst $where]
}

# check_row: judge one row; returns {status worst where margin note worst_sch worst_ext}.
proc check_row {row results profile} {
    set mine [lmap r $results { if {[matches $r $row]} { set r } else continue }]
    set ::MATCHED([dict get $row id]) $mine
    set missing {}
    foreach p [required_points $row $profile] {
        set hit 0
        foreach r $mine { if {[point_has $r $p]} { set hit 1; break } }
        if {!$hit} { lappend missing [join $p /] }
    }
    foreach m $missing { lappend ::MISSING "[dict get $row id] $m" }
    set ::NREQ([dict get $row id]) [llength [required_points $row $profile]]
    foreach r $mine {
        set v [dict get $r value]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { return [list FAIL "?" "[dict get $r src]" "" "non-numeric value '$v'" - -] }
    }
    lassign [worst_of $row $mine] worst where
    if {$worst eq ""} { return [list FAIL - - - "no measurement" - -] }
    # the worst case of each view, for the datasheet's schematic and extracted columns
    set perview {}
    foreach view {sch ext} {
        set w [lindex [worst_of $row [lmap r $mine { if {[dict get $r view] eq $view} { set r } else continue }]] 0]
        lappend perview [expr {$w eq "" ? "-" : [fmt $row $w]}]
    }
    set lim [dict get $row limit]
    set margin [expr {[dict get $row op] eq "min" ? $worst - $lim : $lim - $worst}]
    set status [expr {$margin >= 0 ? "PASS" : "FAIL"}]
    set note ""
    if {[llength $missing] && $margin < 0} {
        # a measured value out of limit is the verdict; the missing points are only counted
        set note "out of limit ([llength $missing] point(s) not measured)"
    } elseif {[llength $missing]} {
        set status FAIL
        set note "no measurement at [llength $missing] point(s), e.g. [lrange $missing 0 1]"
    }
    return [list $status [fmt $row $worst] $where [fmt $row $margin] $note {*}$perview]
}

# row_dict: one row's verdict with the points, views, codes and results files its worst case was taken over.
proc row_dict {row st worst where margin note wsch wext lim bf} {
    set id [dict get $row id]
    set mine $::MATCHED($id)
    set pts {}; set views {}; set codes {}; set srcs {}
    foreach r $mine {
        lappend pts [list [dict get $r corner] [dict get $r vdd] [dict get $r temp]]
        lappend views [dict get $r view]; lappend codes [dict get $r code]; lappend srcs [dict get $r src]
    }
    dict create id $id brief [dict get $row brief] figure_b $bf limit $lim unit [dict get $row unit] \
        status $st worst $worst where $where margin $margin note $note worst_sch $wsch worst_ext $wext \
        results [llength $mine] required $::NREQ($id) points [lsort -unique $pts] views [lsort -unique $views] \
        codes [lsort -unique $codes] files [lsort -unique $srcs]
}

set ::MISSING {}
array set opt [list -results [file join $root build results] -profile signoff -out "" -views "" -missing "" -rows ""]
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option '$k'" }
    set opt($k) $v
}
set ::VIEWS $opt(-views)
if {$opt(-profile) ni {signoff short}} { die "unknown profile '$opt(-profile)' (signoff or short)" }
set results [load_results $opt(-results)]
set pass 0; set fail 0
set lines {}; set rowdicts {}
set hdr "%-16s %-24s %-60s %-18s %-10s %-34s %-9s %-9s %-9s %s"
lappend lines [format $hdr row "brief row" "brief figure" "our limit" worst "worst at" margin "worst sch" "worst ext" verdict]
lappend lines [string repeat - 210]
foreach row $::SPEC {
    lassign [check_row $row $results $opt(-profile)] st worst where margin note wsch wext
    set op [expr {[dict get $row op] eq "min" ? ">=" : "<="}]
    set lim "$op [fmt $row [dict get $row limit]] [dict get $row unit]"
    set name [dict get $row id]
    set bf [dict get $row figure_b]
    set br [dict get $row brief]
    if {[dict get $row derived] ne ""} { set bf "([dict get $row derived]) $bf" }
    lappend lines [format $hdr $name [string range $br 0 23] [string range $bf 0 59] $lim $worst $where $margin $wsch $wext "$st[expr {$note ne "" ? " ($note)" : ""}]"]
    if {$st eq "PASS"} { incr pass } else { incr fail }
    lappend rowdicts [row_dict $row $st $worst $where $margin $note $wsch $wext $lim $bf]
}
lappend lines "spec check ($opt(-profile)): $pass passed, $fail failed"
puts [join $lines \n]
if {$opt(-out) ne ""} { write_file $opt(-out) "[join $lines \n]\n" }
# every required point without a measurement, one per line: <row> <corner>/<vdd>/<temp>/<view>/<code>
if {$opt(-missing) ne ""} { write_file $opt(-missing) [expr {[llength $::MISSING] ? "[join $::MISSING \n]\n" : ""}] }
if {$opt(-rows) ne ""} { write_file $opt(-rows) "[join $rowdicts \n]\n" }
exit [expr {$fail ? 1 : 0}]
