#!/usr/bin/env tclsh
# Consistency of spec/ with the brief and with the flow:
#  1. the brief's table (tests/fixtures/BRIEF.md, copied by command from ../shared/BRIEF.md and compared with it
#     where that exists) is in spec/spec.tcl word for word: every brief row is held by a row whose brief and
#     figure_b are the brief's figure and limit text;
#  2. each brief limit, read from its text, equals our limit, or differs by at most a factor of 2 with a reason;
#     the direction (at least / at most) equals the row's op; coverage words (supplies, corners, codes) are held;
#  3. the points every bench runs (a dry run of run_benches: the decks are read back) equal the points its rows
#     need, in the short and the sign-off profile (expanded here from the row fields, not by scripts/coverage.tcl);
#  4. every deck pairs its device corner with the declared netlist: the schematic for sch, and for ext the
#     extraction at spec.tcl's EXT_CORNER of that corner, C-only (pexc) for the PEX_C_ONLY tops and for every cell of
#     the EXT_CONLY_BENCHES, R+C otherwise.
#   tclsh scripts/consistency.tcl [-brief tests/fixtures/BRIEF.md]
# Prints every disagreement and ends with "consistency: OK" or "consistency: N problems".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root scripts sweep.tcl]
cd $root
set PROBLEMS {}

# problem: record one disagreement.
proc problem {msg} { lappend ::PROBLEMS $msg; puts "PROBLEM $msg" }

# brief_table: the rows {figure limit} of the brief's specification table.
proc brief_table {file} {
    set rows {}; set in 0
    foreach l [split [read_file $file] \n] {
        if {[regexp {^\|\s*Figure\s*\|\s*Limit\s*\|} $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^\|[-| ]+\|$} $l]} continue
        if {![regexp {^\|(.*)\|(.*)\|$} $l -> f lim]} break
        lappend rows [list [string trim $f] [string trim $lim]]
    }
    return $rows
}

# si: a number with a display unit in SI.
proc si {n unit} {
    set m [dict get {mV 1e-3 V 1 ns 1e-9 us 1e-6 um2 1e-12 fJ 1e-15} $unit]
    return [expr {$n * $m}]
}

# brief_limit: the {op value} a brief limit text states, "coverage" for a text that states coverage only, or "".
proc brief_limit {text} {
    set num {([0-9]+(?:\.[0-9]+)?)\s*(mV|V|ns|us|um2|fJ)}
    if {[regexp "at least $num" $text -> n u]} { return [list min [si $n $u]] }
    if {[regexp "at most $num" $text -> n u]} { return [list max [si $n $u]] }
    if {[regexp "within $num" $text -> n u]} { return [list max [si $n $u]] }
    if {[regexp {at most half} $text]} { return {max 0.5} }
    if {[regexp {no flip over twice} $text]} { return {min 2} }
    if {[regexp {^[0-9.]+ V, [0-9.]+ V minimum$} $text]} { return coverage }
    if {[regexp {^every trim code at } $text]} { return coverage }
    return ""
}

# check_brief: parts 1 and 2.
proc check_brief {file} {
    set shared [file join $::root .. shared BRIEF.md]
    set fixture [file join $::root tests fixtures BRIEF.md]
    if {[file exists $shared] && [read_file $shared] ne [read_file $fixture]} {
        problem "tests/fixtures/BRIEF.md differs from ../shared/BRIEF.md: copy it again by command (cp ../shared/BRIEF.md tests/fixtures/)"
    }
    set table [brief_table $file]
    if {[llength $table] < 5} { problem "no specification table read from $file ([llength $table] rows)"; return }
    set names [lmap r $table { lindex $r 0 }]
    foreach row $::SPEC {
        set b [dict get $row brief]
        if {$b ni $names && ![string match "(*)" $b]} { problem "row [dict get $row id]: brief name '$b' is not a figure of the brief's table" }
    }
    foreach br $table {
        lassign $br fig text
        set lim [brief_limit $text]
        if {$lim eq ""} { problem "brief row '$fig': no rule reads its limit '$text' (add one to brief_limit)"; continue }
        # the rows that hold this brief row: its name and its limit text word for word (a derived row may too)
        set own [lmap r $::SPEC { if {[dict get $r brief] eq $fig && [dict get $r figure_b] eq $text} { set r } else continue }]
        if {![llength $own]} { problem "brief row '$fig' ('$text') is held by no row of spec/spec.tcl (brief and figure_b word for word)"; continue }
        # every row that carries this brief figure word for word is held to it
        foreach r [lmap r $::SPEC { if {[dict get $r brief] eq $fig} { set r } else continue }] {
            set id [dict get $r id]
            if {[dict get $r derived] eq "" && [dict get $r figure_b] ne $text} {
                problem "row $id: figure_b '[dict get $r figure_b]' is not the brief's '$text'"
            }
            # a derived row with its own figure (e.g. the alpha window) is held by the gates, not by the brief's text
            if {[dict get $r figure_b] ne $text} continue
            if {$lim eq "coverage"} continue
            lassign $lim op val
            if {[dict get $r op] ne $op} { problem "row $id: op [dict get $r op], the brief says $op ('$text')" }
            set ratio [expr {double([dict get $r limit]) / $val}]
            if {abs($ratio - 1) > 1e-9} {
                if {$ratio > 2.0 + 1e-9 || $ratio < 0.5 - 1e-9} { problem "row $id: limit [dict get $r limit] is [format %.3g $ratio] x the brief's $val (at most a factor of 2)" }
                if {[string trim [dict get $r reason]] eq ""} { problem "row $id: limit [dict get $r limit] differs from the brief's $val with no reason" }
            }
        }
        # coverage words of the brief
        foreach r $own {
            set id [dict get $r id]
            if {[regexp {^([0-9.]+) V, ([0-9.]+) V minimum$} $text -> vn vmin]} {
                foreach v [list $vn $vmin] { if {![in_num $v [dict get $r vdds]]} { problem "row $id: supply $v V of the brief is not in its supplies [dict get $r vdds]" } }
                if {[tcl::mathfunc::min {*}[dict get $r vdds]] < $vmin - 1e-9} { problem "row $id: a supply below the brief's minimum $vmin V" }
            }
            if {[regexp {^every trim code at (.*)$} $text -> cs]} {
                if {[dict get $r code] ne $::TRIM_CODES} { problem "row $id: codes [dict get $r code], the brief says every trim code ($::TRIM_CODES)" }
                foreach c [regsub -all {,|and} $cs " "] { if {$c ni [dict get $r corners]} { problem "row $id: corner $c of the brief is not covered" } }
            }
            if {[regexp { at (ss|ff|sf|fs|tt), ([0-9.]+) V$} $text -> c v]} {
                if {$c ni [dict get $r corners] || ![in_num $v [dict get $r vdds]]} { problem "row $id: the brief's point $c $v V is not covered" }
            }
        }
    }
}

# expect_points: the {corner vdd temp view code} points a row needs, expanded from its fields (a second reading of
# spec.tcl, independent of scripts/coverage.tcl).
proc expect_points {row profile} {
    set cs [dict get $row corners]; set vs [dict get $row vdds]; set ts [dict get $row temps]
    set views [dict get $row views]; set codes [dict get $row code]
    if {$profile eq "short"} {
        if {[dict exists $row shortviews]} { set views [dict get $row shortviews] }
        if {[dict exists $row shortcode]} { set codes [dict get $row shortcode] }
        set x [dict get $row xtemp]
        set cvt {}
        foreach p $::SHORT_POINTS {
            lassign $p c v t
            if {$t eq "x"} { set t $x }
            if {$c in $cs && $v in $vs && $t in $ts} { lappend cvt [list $c $v $t] }
        }
        if {![llength $cvt]} { set cvt [list [list [lindex $cs 0] [lindex $vs 0] $x]] }
    } else {
        set cvt {}
        foreach c $cs { foreach v $vs { foreach t $ts { lappend cvt [list $c $v $t] } } }
    }
    set out {}
    foreach p $cvt { foreach w $views { foreach k $codes { lappend out [concat $p $w $k] } } }
    return $out
}

# deck_point: the {corner vdd temp view code} a written deck runs, and the netlists it includes.
proc deck_point {dir} {
    set d [read_file [file join $dir deck.spice]]
    set corner ""; set temp ""; set vdd ""; set code ""; set incs {}
    foreach l [split $d \n] {
        if {[regexp {^\.lib\s+(\S+)\s+(\S+)} $l -> lib corner]} continue
        if {[regexp {^\.temp\s+(\S+)} $l -> temp]} continue
        if {[regexp {^\.param vdd=(\S+) code=(\S+)} $l -> vdd code]} continue
        if {[regexp {^\.include\s+(\S+)} $l -> f]} { lappend incs $f }
    }
    return [list $corner $vdd $temp $code $incs]
}

# check_decks: parts 3 and 4 for one profile.
proc check_decks {profile} {
    if {[catch {exec tclsh scripts/run_benches.tcl -profile $profile -dryrun 1 2>@1} out]} { problem "dry run ($profile) failed: $out"; return }
    set runs {}
    foreach l [split $out \n] {
        if {![regexp {^RUN (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $l -> b c v t view code dir]} continue
        lassign [deck_point $dir] dc dv dt dcode incs
        if {$dc ne $c || ![in_num $dv $v] || ![in_num $dt $t] || $dcode ne [expr {$code eq "-" ? 0 : $code}]} {
            problem "$b $c $v $t $view $code: the deck runs corner '$dc' vdd '$dv' temp '$dt' code '$dcode'"
        }
        # which netlist each cell of the bench comes from
        foreach cell [bench_header $b] {
            set sch [expr {[file exists cells/$cell/$cell.spice] ? [file normalize cells/$cell/$cell.spice] : [file normalize build/tile/$cell.spice]}]
            set job [expr {$cell in $::PEX_C_ONLY || [bench_name $b] in $::EXT_CONLY_BENCHES ? "pexc" : "pexrc"}]
            set xc [dict get $::EXT_CORNER $c]
            set ext [file normalize [file join build signoff $cell [expr {$xc eq "nom" ? "" : $xc}] $cell.$job.spice]]
            set want [expr {$view eq "sch" ? $sch : $ext}]
            if {$want ni $incs} { problem "$b $c $v $t $view: includes [lmap i $incs { file tail $i }], not [file tail $want] for $cell (extraction $xc)" }
        }
        dict lappend runs $b [list $c $v $t $view $code]
    }
    if {![dict size $runs]} { problem "dry run ($profile) listed no runs"; return }
    set n 0
    dict for {b pts} $runs {
        set rows [lmap r $::SPEC { if {$b in [dict get $r bench]} { set r } else continue }]
        if {![llength $rows]} {
            # a bench that feeds no row runs DEFAULT_COVERAGE
            set dc $::DEFAULT_COVERAGE
            foreach p $pts {
                lassign $p c v t view
                if {$c ni [dict get $dc corners] || ![in_num $v [dict get $dc vdds]] || ![in_num $t [dict get $dc temps]] || $view ni [dict get $dc views]} {
                    problem "$b (no spec row) runs $p, outside DEFAULT_COVERAGE"
                }
            }
            continue
        }
        # every point of every row is run (a code-independent row takes a run at any code)
        set need {}
        foreach r $rows {
            foreach p [expect_points $r $profile] {
                lappend need $p
                set hit 0
                foreach q $pts {
                    if {[lindex $q 0] eq [lindex $p 0] && [in_num [lindex $q 1] [lindex $p 1]] && [in_num [lindex $q 2] [lindex $p 2]]
                        && [lindex $q 3] eq [lindex $p 3] && ([lindex $p 4] eq "-" || [lindex $q 4] eq [lindex $p 4])} { set hit 1; break }
                }
                if {!$hit} { problem "$b ($profile): row [dict get $r id] needs [join $p /], which no run covers" }
            }
        }
        # and nothing is run that no row needs
        foreach q $pts {
            set hit 0
            foreach p $need {
                if {[lindex $q 0] eq [lindex $p 0] && [in_num [lindex $q 1] [lindex $p 1]] && [in_num [lindex $q 2] [lindex $p 2]]
                    && [lindex $q 3] eq [lindex $p 3] && [lindex $q 4] eq [lindex $p 4]} { set hit 1; break }
            }
            if {!$hit} { problem "$b ($profile): runs [join $q /], which no row needs" }
        }
        incr n [llength $pts]
    }
    puts "consistency: $profile dry run: [dict size $runs] benches, $n runs of benches with spec rows held against their rows"
}

array set opt [list -brief tests/fixtures/BRIEF.md]
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
if {![file exists $opt(-brief)]} { die "brief '$opt(-brief)' not found" }
need_pdk
check_spec
check_brief $opt(-brief)
foreach profile {short signoff} { check_decks $profile }
if {[llength $PROBLEMS]} { puts "consistency: [llength $PROBLEMS] problems"; exit 1 }
puts "consistency: OK"
