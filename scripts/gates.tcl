#!/usr/bin/env tclsh
# Spec gates: for every row of spec/spec.tcl, results sets just inside and just past its limit and one for each
# kind of bad input, generated under build/gates/<row>/<case>/ and held by scripts/spec_check.tcl (the real
# command line). A new row gets its gates without writing anything. Each case names the verdict the target row
# must get (PASS, FAIL with a message, or UNMET); every other row must PASS.
#   tclsh scripts/gates.tcl [-rows {id ...}] [-dir build/gates] [-checker scripts/spec_check.tcl]
#   (-checker runs the cases on another copy of the checker: the tests feed it planted checker bugs, which the
#    gates must find)
# Prints one line per row: "GATES <row>: N cases (P must-pass, F must-fail, U unmet) OK|BAD" and the bad cases.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root

# inside_value: a value k steps inside a row's limit (k < 0: past it), in SI units.
proc inside_value {row k} {
    set d [expr {$k * [row_step $row] / double([dict get $row scale])}]
    set lim [dict get $row limit]
    return [expr {[dict get $row op] eq "min" ? $lim + $d : $lim - $d}]
}

# base_set: the results lines of every row at every point of a profile, one line per point of each figure and
# results file; a row's value is its limit, and a figure that several rows hold (the alpha window's two edges)
# takes the middle of their limits; returns a dict src -> list of lines {figure corner vdd temp view code value}.
proc base_set {profile} {
    set vals {}; set pts {}
    foreach row $::SPEC {
        set k [list [lindex [row_sources $row] 0] [dict get $row figure]]
        dict lappend vals $k [dict get $row limit]
        foreach p [row_points $row $profile] { dict set pts $k $p 1 }
    }
    set out {}
    dict for {k ps} $pts {
        lassign $k src fig
        set v [dict get $vals $k]
        set v [expr {[llength $v] == 1 ? [lindex $v 0] : ([tcl::mathfunc::min {*}$v] + [tcl::mathfunc::max {*}$v]) / 2.0}]
        foreach p [dict keys $ps] { dict lappend out $src [concat $fig $p $v] }
    }
    return $out
}

# sharers: the ids of the other rows that read the same figure from the same results file as a row.
proc sharers {row} {
    set k [list [lindex [row_sources $row] 0] [dict get $row figure]]
    set out {}
    foreach r $::SPEC {
        if {[dict get $r id] ne [dict get $row id] && [list [lindex [row_sources $r] 0] [dict get $r figure]] eq $k} { lappend out [dict get $r id] }
    }
    return $out
}

# row_lines: the indices of the lines of a set at the points a row needs in the short profile (its own points first).
proc row_lines {setv row} {
    set out {}
    set src [lindex [row_sources $row] 0]
    set req [row_points $row short]
    set i 0
    foreach l [dict get $setv $src] {
        if {[lindex $l 0] eq [dict get $row figure]} {
            foreach p $req {
                if {[pt_same [lrange $p 0 3] [lrange $l 1 4]] && ([lindex $p 4] eq "-" || [num_eq [lindex $p 4] [lindex $l 5]])} { lappend out $i; break }
            }
        }
        incr i
    }
    return $out
}

# set_line: replace field f (0 figure .. 6 value) of line i of the row's file in a set.
proc set_line {setv row i f val} {
    set src [lindex [row_sources $row] 0]
    set ls [dict get $setv $src]
    lset ls $i $f $val
    dict set setv $src $ls
    return $setv
}

# moved_point: a required point of the row with field f changed to another known value, preferably one that no
# required point has (that point is then missing while a line at a neighbouring point exists; a line moved onto
# a present point repeats its value, which is allowed); returns {index value} or {}.
proc moved_point {setv row profile f} {
    set req [row_points $row $profile]
    set known [switch $f {
        1 { concat $::CORNERS $::MM_CORNERS }
        2 { set ::SUPPLIES }
        3 { set ::TEMPS }
        4 { set ::VIEWS }
        5 { set ::TRIM_CODES }
    }]
    set src [lindex [row_sources $row] 0]
    set lines [dict get $setv $src]
    foreach i [row_lines $setv $row] {
        set l [lindex $lines $i]
        if {[lindex $l $f] eq "-"} continue
        foreach k $known {
            if {[num_eq $k [lindex $l $f]]} continue
            set p [lrange [lset l $f $k] 1 5]
            set hit 0
            foreach q $req { if {[pt_same $q $p]} { set hit 1; break } }
            foreach q $lines { if {[pt_same [lrange $q 1 5] $p]} { set hit 1; break } }
            if {!$hit} { return [list $i $k] }
            if {![info exists any]} { set any [list $i $k] }
        }
    }
    if {[info exists any]} { return $any }
    return {}
}

# pt_same: two points equal field by field.
proc pt_same {a b} {
    foreach x $a y $b { if {![num_eq $x $y]} { return 0 } }
    return 1
}

# write_set: write a set into a case folder (one file per source); returns the folder.
proc write_set {dir setv} {
    file delete -force $dir
    file mkdir $dir
    dict for {src lines} $setv { write_file [file join $dir $src.txt] "[join $lines \n]\n" }
    return $dir
}

# run_case: run the spec check on a case; returns "" when the target row got the expected verdict (and message)
# and every other row passed, else what went wrong.
proc run_case {row name profile setv expect {msg ""} {unmet none}} {
    set dir [write_set [file join $::GDIR [dict get $row id] $name] $setv]
    set failed [catch {exec tclsh $::CHECKER -profile $profile -results $dir -unmet $unmet 2>@1} out]
    incr ::ncase
    set id [dict get $row id]
    set bad {}
    foreach l [split $out \n] {
        if {![regexp {^(\S+)\s} $l -> rid] || $rid ni $::IDS} continue
        set verdict [expr {[regexp {(PASS|FAIL|UNMET)( \(.*\))?$} $l -> v note] ? $v : "?"}]
        if {$rid eq $id} {
            if {$verdict ne $expect} { lappend bad "row $id: $verdict, expected $expect" }
            if {$msg ne "" && ![regexp -- $msg $note]} { lappend bad "row $id: message '$note' lacks /$msg/" }
        } elseif {$verdict ne "PASS" && $rid ni [sharers $row]} { lappend bad "row $rid: $verdict (not the target)" }
    }
    if {![regexp "spec check \\($profile\\):" $out]} { lappend bad "no summary line: [string range $out 0 300]" }
    if {$failed != ($expect eq "FAIL")} { lappend bad "exit [expr {$failed ? "non-zero" : 0}] for expected $expect" }
    if {[llength $bad]} { return "$name: [join $bad {; }]" }
    return ""
}

array set opt [list -rows {} -out "" -checker scripts/spec_check.tcl -dir build/gates]
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
check_spec
if {![file exists $opt(-checker)]} { die "checker '$opt(-checker)' not found" }
set ::CHECKER $opt(-checker)
set ::IDS [lmap r $::SPEC { dict get $r id }]
foreach id $opt(-rows) { if {$id ni $::IDS} { die "no spec row '$id'" } }
set ::GDIR $opt(-dir)
file delete -force $::GDIR
set base(short) [base_set short]
set base(signoff) [base_set signoff]
set summary {}; set allbad 0
foreach row $::SPEC {
    set id [dict get $row id]
    if {[llength $opt(-rows)] && $id ni $opt(-rows)} continue
    set ::ncase 0
    set bad {}; set np 0; set nf 0; set nu 0
    set S $base(short)
    set idx [row_lines $S $row]
    set i0 [lindex $idx 0]
    set src [lindex [row_sources $row] 0]
    # -- limits: at the limit and one step inside pass, one step past fails (every point, and one point alone)
    lappend bad [run_case $row at_limit short $S PASS]; incr np
    lappend bad [run_case $row at_limit_signoff signoff $base(signoff) PASS]; incr np
    set T $S; foreach i $idx { set T [set_line $T $row $i 6 [inside_value $row 1]] }
    lappend bad [run_case $row inside short $T PASS]; incr np
    lappend bad [run_case $row past_one_point short [set_line $S $row $i0 6 [inside_value $row -1]] FAIL {out of limit at 1 point}]; incr nf
    set T $S; foreach i $idx { set T [set_line $T $row $i 6 [inside_value $row -1]] }
    lappend bad [run_case $row past_every_point short $T FAIL {out of limit}]; incr nf
    # -- a value past the limit at a point of the row's coverage that the short form does not require fails too
    set extra [lmap p [row_points $row signoff] { if {$p in [row_points $row short]} continue; set p }]
    if {[llength $extra]} {
        set T $S; dict lappend T $src [concat [dict get $row figure] [lindex $extra 0] [inside_value $row -1]]
        lappend bad [run_case $row past_beyond_short short $T FAIL {out of limit at 1 point}]; incr nf
    }
    # -- missing: one point, the whole row, and each of corner / supply / temperature / view / code moved off
    set T $S; dict set T $src [lreplace [dict get $T $src] $i0 $i0]
    lappend bad [run_case $row missing_point short $T FAIL {no measurement at 1 point}]; incr nf
    set T $S; dict set T $src [lmap l [dict get $T $src] { if {[lindex $l 0] eq [dict get $row figure]} continue; set l }]
    lappend bad [run_case $row missing_row short $T FAIL {no measurement}]; incr nf
    set T $base(signoff); set sidx [row_lines $T $row]; dict set T $src [lreplace [dict get $T $src] [lindex $sidx end] [lindex $sidx end]]
    lappend bad [run_case $row missing_point_signoff signoff $T FAIL {no measurement at 1 point}]; incr nf
    foreach {f dim} {1 corner 2 supply 3 temperature 4 view 5 code} {
        set m [moved_point $S $row short $f]
        if {![llength $m]} continue
        lappend bad [run_case $row missing_$dim short [set_line $S $row {*}[list [lindex $m 0] $f [lindex $m 1]]] FAIL {no measurement at 1 point}]; incr nf
    }
    # -- the results of another bench do not count for this row
    set T $S; set other ${src}_other
    dict set T $other [lmap i $idx { lindex [dict get $T $src] $i }]
    dict set T $src [lmap l [dict get $T $src] { if {[lindex $l 0] eq [dict get $row figure]} continue; set l }]
    lappend bad [run_case $row wrong_file short $T FAIL {no measurement}]; incr nf
    # -- bad values: non-numeric, unknown view, unknown code, the same point twice with different values
    lappend bad [run_case $row nonnumeric_nan short [set_line $S $row $i0 6 nan] FAIL {non-numeric}]; incr nf
    lappend bad [run_case $row nonnumeric_text short [set_line $S $row $i0 6 1.0e-3V] FAIL {non-numeric}]; incr nf
    set T $S; dict lappend T $src [lreplace [lindex [dict get $S $src] $i0] 4 4 lay]
    lappend bad [run_case $row wrong_view short $T FAIL {wrong view}]; incr nf
    set T $S; dict lappend T $src [lreplace [lindex [dict get $S $src] $i0] 5 5 7]
    lappend bad [run_case $row wrong_code short $T FAIL {wrong code}]; incr nf
    set dup [lindex [dict get $S $src] $i0]
    set T $S; dict lappend T $src [lreplace $dup 6 6 [inside_value $row 1]]
    lappend bad [run_case $row duplicate_differs short $T FAIL {reported twice}]; incr nf
    set T $S; dict lappend T $src $dup
    lappend bad [run_case $row duplicate_same short $T PASS]; incr np
    # -- the unmet list: a listed failing point is UNMET, an unlisted one fails, a listed point that passes fails
    set pt [lrange $dup 1 5]
    set uf [file normalize [file join $::GDIR $id unmet_listed.tcl]]
    set ustale [file normalize [file join $::GDIR $id unmet_stale.tcl]]
    file mkdir [file dirname $uf]
    write_file $uf "unmet $id [list $pt] [inside_value $row -1] {gate case: listed}\n"
    write_file $ustale "unmet $id [list $pt] [inside_value $row 1] {gate case: listed but met}\n"
    set P [set_line $S $row $i0 6 [inside_value $row -1]]
    lappend bad [run_case $row unmet_listed short $P UNMET {listed in spec/unmet} $uf]; incr nu
    if {[llength $idx] > 1} {
        set P2 [set_line $P $row [lindex $idx 1] 6 [inside_value $row -1]]
        lappend bad [run_case $row unmet_other_point short $P2 FAIL {out of limit at 1 point} $uf]; incr nf
    }
    lappend bad [run_case $row unmet_stale short $S FAIL {met there now} $ustale]; incr nf
    set bad [lmap b $bad { if {$b eq ""} continue; set b }]
    set line "GATES $id: $::ncase cases ($np must-pass, $nf must-fail, $nu unmet) [expr {[llength $bad] ? "BAD" : "OK"}]"
    puts $line
    foreach b $bad { puts "    $b" }
    lappend summary $line
    if {[llength $bad]} { incr allbad }
}
write_file [file join $::GDIR summary.txt] "[join $summary \n]\n"
puts "gates: [llength $summary] rows, $allbad with a bad case"
exit [expr {$allbad ? 1 : 0}]
