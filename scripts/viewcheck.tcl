#!/usr/bin/env tclsh
# Views check (issue 15, deliverable 1): every bench's ext view runs the extracted netlist of the cells it names, and
# no bench measures its own copy of a cell built from schematic devices. For every bench (cells/*/bench/*.spice,
# bench/*.spice) the row of tests/cases/viewcheck.tcl names one device of one extracted netlist the bench includes, a
# scale on its W, one point and one figure. For each row the check
#  1. writes a planted copy of that extracted netlist (only that device's w= scaled) under
#     build/viewcheck/<bench>/planted/signoff/<cell>/, where scripts/sweep.tcl's FAULT_DIR mechanism takes it first;
#  2. writes the bench's decks of both views with FAULT_DIR at the planted folder and at an empty one (normal): the sch
#     decks must be byte-identical; the normal ext deck must include the cell's extracted netlist (build/signoff/...),
#     the planted one the planted copy in its place, and nothing else may differ;
#  3. runs the ext view at the point with the planted copy and without: the figure must differ by more than
#     VIEWCHECK_TOL (relative to the larger); the normal run is taken from the bench section of `make test`
#     (build/results) when its deck in build/sweep is byte-identical and the results file is newer than that deck and
#     every file it includes, else it is run here;
#  4. unless the row says schrun 0, runs the sch view with the planted copy: every figure must equal the normal sch
#     run's (reused the same way) exactly.
# A `via OTHER` row (a tile bench whose run costs minutes) is proven on its decks: its normal ext deck includes the very
# tile netlist OTHER's normal ext deck includes, its planted ext deck the very planted copy that OTHER's run proves is
# simulated, nothing else differs, and its sch decks are byte-identical; OTHER is checked in the same call.
# A bench that defines a .subckt of a cell it names fails; one that defines subcircuits of kit devices is named in the
# failure message. Benches of VIEWCHECK_KNOWN_FAIL that fail are KNOWN-FAIL (not counted); listed benches that pass FAIL.
#   tclsh scripts/viewcheck.tcl [-benches {a.spice ...}] [-schruns 1|0] [-mustfail owncopy]
#   -benches   only these benches (default: every bench; every bench must have a row)
#   -schruns 0 no sch runs (the sch decks are still compared); for the must-fail cases
#   -mustfail owncopy: plant a copy of the VIEWCHECK_MUSTFAIL bench that measures its own copy of the cell's schematic
#              and check it; exit 0 only if the check fails it on its ext figure
# Prints one "VIEWCHECK <bench>: PASS|FAIL|KNOWN-FAIL (...)" line per bench and "viewcheck: ..." at the end; exit 0 when
# no bench fails unexpectedly, 1 otherwise, 2 on bad input. Runs at most `ncores` ngspice jobs (SWEEP_JOBS).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root scripts sweep.tcl]
cd $root

# viewcheck_row: one row of the table (tests/cases/viewcheck.tcl).
proc viewcheck_row {bench fields} {
    if {[dict exists $::ROWS $bench]} { die "tests/cases/viewcheck.tcl: bench $bench has two rows" }
    dict set ::ROWS $bench [dict merge {params {} schrun 1 via {} why {}} $fields]
}

# say: a progress line, flushed at once.
proc say {msg} { puts "viewcheck: $msg"; flush stdout }

# net: a net name of an extracted netlist without Magic's terminal suffix (.tN) and trailing '#'.
proc net {n} { string trimright [regsub {\.t[0-9]+$} $n ""] "#" }

# device_line: index of the netlist line (of lines, read from file) that the row's device spec names; dies unless
# exactly one line matches (or the nth of several).
proc device_line {lines dev file} {
    set hits {}
    set i 0
    foreach l $lines {
        if {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> d g s b model]
            && $model eq "sky130_fd_pr__[dict get $dev model]" && [net $g] eq [dict get $dev g]
            && [lsort [list [net $d] [net $s]]] eq [lsort [dict get $dev sd]]} { lappend hits $i }
        incr i
    }
    if {[dict exists $dev nth]} {
        set k [dict get $dev nth]
        if {[llength $hits] < $k} { die "device {$dev} matches [llength $hits] lines of $file, fewer than nth $k" }
        return [lindex $hits $k-1]
    }
    if {[llength $hits] != 1} { die "device {$dev} matches [llength $hits] lines of $file (must be 1, or give nth)" }
    return [lindex $hits 0]
}

# plant: write dst, a copy of the extracted netlist src with the device's w= scaled; returns {old new} (its line).
proc plant {src dst dev scale} {
    set lines [split [read_file $src] \n]
    set i [device_line $lines $dev $src]
    set old [lindex $lines $i]
    if {![regexp {\sw=([0-9.eE+-]+)(\s|$)} $old -> w]} { die "no w= on the device line of $src: $old" }
    set nw [format %.6g [expr {$w * $scale}]]
    set new [regsub {(\sw=)[0-9.eE+-]+(\s|$)} $old "\\1$nw\\2"]
    write_file $dst [join [lreplace $lines $i $i $new] \n]
    return [list $old $new]
}

# deck: write the bench's deck of one view at the point with FAULT_DIR at fdir; returns the run folder.
proc deck {bench view point params fdir} {
    lassign $point c v t code
    set ::env(FAULT_DIR) $fdir
    set dir [write_deck $::root $bench "${c}_${v}_${t}_${view}_c$code" $c $v $t $view $code $params]
    unset ::env(FAULT_DIR)
    return $dir
}

# includes: the files a deck includes, in order.
proc includes {dir} {
    set out {}
    foreach l [split [read_file [file join $dir deck.spice]] \n] { if {[regexp {^\.include\s+(\S+)} $l -> f]} { lappend out $f } }
    return $out
}

# deck_lines: a deck's lines, each include of a file the driver derived into the run's own folder (e.g. the SNM
# benches' bitcell_ls_split, scripts/snm_cell.tcl) replaced by its name and its whole text: two run folders differ in
# path, so such a file is compared by what it holds.
proc deck_lines {dir} {
    set out {}
    foreach l [split [read_file [file join $dir deck.spice]] \n] {
        if {[regexp {^\.include\s+(\S+)} $l -> f] && [file dirname $f] eq $dir} {
            set l ".include (derived) [file tail $f]: [read_file $f]"
        }
        lappend out $l
    }
    return $out
}

# deck_diff: the lines in which two decks differ, as {a b} pairs (the decks must have the same number of lines).
proc deck_diff {da db} {
    set a [deck_lines $da]; set b [deck_lines $db]
    if {[llength $a] != [llength $b]} { return [list [list "[llength $a] lines" "[llength $b] lines"]] }
    set out {}
    foreach x $a y $b { if {$x ne $y} { lappend out [list $x $y] } }
    return $out
}

# derived_from: 1 when a deck_diff pair is a derived file whose header names src on the normal side and dst on the
# planted side (the driver derived it from the very netlist the planted copy replaces)
proc derived_from {pair src dst} {
    lassign $pair a b
    expr {[string match ".include (derived) *" $a] && [string match ".include (derived) *" $b]
          && [string first $src [lindex [split $a \n] 0]] >= 0 && [string first $dst [lindex [split $b \n] 0]] >= 0}
}

# reused: the figures {fig value ...} of the bench section's run of this deck (build/results), or "" when that run
# is not provably the same: its deck in build/sweep must be byte-identical and the results file newer than that deck
# and every file the deck includes.
proc reused {name dir view point} {
    lassign $point c v t code
    set ref [file join $::root build sweep $name [file tail $dir] deck.spice]
    set res [file join $::root build results $name.txt]
    if {![file exists $ref] || ![file exists $res]} { return "" }
    if {[read_file $ref] ne [read_file [file join $dir deck.spice]]} { return "" }
    set tr [file mtime $res]
    if {$tr < [file mtime $ref]} { return "" }
    foreach f [includes $dir] { if {![file exists $f] || [file mtime $f] > $tr} { return "" } }
    set out {}
    foreach l [split [read_file $res] \n] {
        if {[llength $l] != 7} continue
        lassign $l fig rc rv rt rview rcode val
        if {$rc eq $c && [in_num $rv $v] && [in_num $rt $t] && $rview eq $view && $rcode eq $code} { dict set out $fig $val }
    }
    return $out
}

# figs: the figures {fig value ...} of one view of a pool tag's results.
proc figs {tag view} {
    set out {}
    if {![dict exists $::results $tag]} { return $out }
    foreach l [dict get $::results $tag] { if {[lindex $l 4] eq $view} { dict set out [lindex $l 0] [lindex $l end] } }
    return $out
}

# local_subckts: the subcircuits a bench defines itself, as {lowercase name, 1 if it has kit devices ...}.
proc local_subckts {bench} {
    set out {}; set cur ""
    foreach l [split [read_file $bench] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { set cur [string tolower $cur]; dict set out $cur 0; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [string match -nocase "*sky130_fd_pr__*" $l]} { dict set out $cur 1 }
    }
    return $out
}

# prepare: plant, write and compare the decks of one row; queues its runs (::queue) and records its deck-level
# problems (::why) and figures to compare (::plan).
proc prepare {bench} {
    set row [dict get $::ROWS $bench]
    set name [bench_name $bench]
    set cells [bench_header $bench]
    set point [dict get $row point]
    if {[llength $point] != 4} { die "viewcheck row $bench: point '$point' must be {corner vdd temp code}" }
    lassign $point c v t code
    check_point $c $v $t $code ext
    # the point must be one the bench runs at sign-off (its rows' coverage, or DEFAULT_COVERAGE and its *@codes)
    set rel [string range [file normalize $bench] [string length $::root/] end]
    set hc [bench_header $bench codes]
    set all [bench_points $rel signoff [expr {$hc eq "" ? "-" : $hc}] [expr {$hc eq "" ? "-" : $hc}]]
    set ok 0
    foreach p $all {
        lassign $p pc pv pt pview pcode
        if {$pc eq $c && [in_num $pv $v] && [in_num $pt $t] && $pview eq "ext" && $pcode eq $code} { set ok 1 }
    }
    if {!$ok} { die "viewcheck row $bench: point {$point} ext is not in the bench's sign-off coverage" }
    set params [concat [bench_header $bench shortparams] [dict get $row params]]
    set base [file join $::root build viewcheck $name]
    file delete -force $base
    set normal [file join $base normal]; set planted [file join $base planted]
    file mkdir $normal
    dict set ::why $bench {}
    # a bench that defines a cell it names shadows the netlist the driver includes
    set local [local_subckts $bench]
    foreach cell $cells { if {[dict exists $local [string tolower $cell]]} { dict lappend ::why $bench "the bench defines its own .subckt $cell" } }
    dict set ::kitsub $bench [lmap {k has} $local { if {$has} { set k } else continue }]
    set via [dict get $row via]
    if {$via ne ""} {
        set vrow [dict get $::ROWS $via]
        set cell [dict get $vrow cell]
        if {$cell ni $cells} { die "viewcheck row $bench: via $via plants '$cell', which the bench does not name" }
        set planted [file join $::root build viewcheck [bench_name $via] planted]
    } else {
        set cell [dict get $row cell]
        if {$cell ni $cells} { die "viewcheck row $bench: cell '$cell' is not in its *@cells ($cells)" }
    }
    # the netlist the normal ext deck takes for the cell must be its extracted netlist
    set ::env(FAULT_DIR) $normal
    set src [cell_netlist $::root $cell ext $c $name]
    unset ::env(FAULT_DIR)
    set sroot [file join $::root build signoff $cell]
    if {[string first $sroot/ $src] != 0 || ![regexp "^[string map {. \\.} $cell]\\.pexr?c\\.spice\$" [file tail $src]]} {
        dict lappend ::why $bench "the ext view includes [string range $src [string length $::root/] end] for $cell, not an extracted netlist (build/signoff/$cell/$cell.pex*.spice)"
        return
    }
    set dst [file join $planted signoff $cell [string range [file dirname $src] [string length $sroot] end] [file tail $src]]
    if {$via eq ""} {
        file delete -force $planted
        lassign [plant $src $dst [dict get $row device] [dict get $row scale]] old new
        dict set ::plantline $bench "[lindex $old 0]: [regexp -inline {w=\S+} $old] -> [regexp -inline {w=\S+} $new]"
        say "$name: planted [file tail $src] [dict get $::plantline $bench] -> [string range $dst [string length $::root/] end]"
    } elseif {![file exists $dst]} {
        # e.g. an extraction corner that differs from the via bench's: the deck argument no longer holds
        dict lappend ::why $bench "its ext deck's $cell netlist has no planted copy from $via ([string range $dst [string length $::root/] end])"
        return
    }
    # decks: sch byte-identical; ext differs in the cell's include only, normal -> src, planted -> dst
    set dn [deck $bench sch $point $params $normal]; set dp [deck $bench sch $point $params $planted]
    set d [deck_diff $dn $dp]
    dict set ::schdeck $bench [expr {[llength $d] ? "differs" : "identical"}]
    if {[llength $d]} { dict lappend ::why $bench "the sch deck changes with the planted copy: [lindex $d 0 0] -> [lindex $d 0 1]" }
    set en [deck $bench ext $point $params $normal]; set ep [deck $bench ext $point $params $planted]
    set d [deck_diff $en $ep]
    # a file derived from the cell's netlist (*@split) follows the planted copy: that difference is the planted one
    set d [lmap p $d { if {[derived_from $p $src $dst]} continue; set p }]
    if {$d ne [list [list ".include $src" ".include $dst"]]} {
        dict lappend ::why $bench "the ext deck does not take the planted copy in place of [file tail $src] alone (differences: [llength $d])"
    }
    if {$via ne ""} {
        # the very file the via bench's normal ext deck includes
        set ven [file join $::root build viewcheck [bench_name $via] normal sweep [bench_name $via]]
        set vinc [lsearch -all -inline -glob [glob -nocomplain [file join $ven * deck.spice]] *_ext_*]
        if {![llength $vinc] || $src ni [includes [file dirname [lindex $vinc 0]]]} {
            dict lappend ::why $bench "its ext deck's $cell netlist is not the one $via's ext deck includes"
        }
        dict set ::plantline $bench "deck only, via [bench_name $via]"
        return
    }
    # runs: ext planted and normal, sch planted and normal (a normal run is reused when provably the same)
    set tile [expr {"tile" in $cells}]
    set plan [list ext $en $ep]
    if {$::opt(-schruns) && [dict get $row schrun]} { lappend plan sch $dn $dp }
    foreach {view dn dp} $plan {
        lappend ::queue [list [expr {2*$tile + ($view eq "ext")}] [list "$name|planted" $c $v $t $view $code $dp]]
        set r [reused $name $dn $view $point]
        if {[dict size $r]} {
            dict set ::reuse $bench $view $r
        } else {
            lappend ::queue [list [expr {2*$tile + ($view eq "ext")}] [list "$name|normal" $c $v $t $view $code $dn]]
        }
    }
    dict set ::plan $bench $plan
}

# judge: the verdict of one prepared bench from its runs; returns {verdict detail}.
proc judge {bench} {
    set row [dict get $::ROWS $bench]
    set name [bench_name $bench]
    set why [dict get $::why $bench]
    set detail ""
    set sd [expr {[dict exists $::schdeck $bench] ? [dict get $::schdeck $bench] : "not compared"}]
    if {[dict exists $::plan $bench]} {
        set fig [dict get $row figure]
        foreach {view dn dp} [dict get $::plan $bench] {
            set p [figs "$name|planted" $view]
            set n [expr {[dict exists $::reuse $bench $view] ? [dict get $::reuse $bench $view] : [figs "$name|normal" $view]}]
            set src [expr {[dict exists $::reuse $bench $view] ? "reused" : "run"}]
            if {![dict size $p] || ![dict size $n]} {
                set tag "$name|[expr {[dict size $p] ? "normal" : "planted"}]"
                set err [expr {[dict exists $::errors $tag] ? ": [lindex [dict get $::errors $tag] 0]" : ""}]
                lappend why "no figures from the [lindex [split $tag |] 1] $view run$err"
                continue
            }
            if {$view eq "ext"} {
                if {![dict exists $p $fig] || ![dict exists $n $fig]} { lappend why "no $fig in the $view runs"; continue }
                set a [dict get $n $fig]; set b [dict get $p $fig]
                if {![string is double -strict $a] || ![string is double -strict $b]} { lappend why "$fig not numeric ($a, $b)"; continue }
                set m [expr {max(abs($a), abs($b))}]
                set rel [expr {$m == 0 ? 0.0 : abs($b - $a) / $m}]
                append detail "ext $fig [format %.6g $a] ($src) -> [format %.6g $b] planted ([format %+.2f [expr {100.0*($b-$a)/($a == 0 ? 1 : abs($a))}]] %)"
                if {$rel <= $::VIEWCHECK_TOL} {
                    set k [dict get $::kitsub $bench]
                    lappend why "ext figure $fig did not move with the planted [dict get $row cell] netlist ([format %.6g $a] -> [format %.6g $b], tolerance [expr {100*$::VIEWCHECK_TOL}] %)[expr {[llength $k] ? "; the bench builds its own subcircuit(s) of kit devices: [join $k {, }]" : ""}]"
                }
            } else {
                set bad [lmap f [lsort -unique [concat [dict keys $n] [dict keys $p]]] {
                    if {[dict exists $n $f] && [dict exists $p $f] && [dict get $n $f] eq [dict get $p $f]} continue
                    set f
                }]
                append detail ", [dict size $p] sch figures [expr {[llength $bad] ? "differ" : "equal"}] ($src)"
                if {[llength $bad]} { lappend why "sch figures changed with the planted copy: [join [lrange $bad 0 3] {, }]" }
            }
        }
        set detail "$detail; sch deck $sd[expr {[lsearch -exact [dict get $::plan $bench] sch] < 0 ? " (no sch run)" : ""}]"
    } elseif {[dict get $row via] ne ""} {
        set detail "deck only: ext deck takes [bench_name [dict get $row via]]'s planted tile, sch deck $sd"
        # the via bench must itself pass
        set via [dict get $row via]
        if {[dict exists $::verdicts $via] && [lindex [dict get $::verdicts $via] 0] ne "PASS"} { lappend why "its via bench [bench_name $via] did not pass" }
    }
    set verdict [expr {[llength $why] ? "FAIL" : "PASS"}]
    if {[llength $why]} { set detail "[join $why {; }][expr {$detail ne "" ? " | $detail" : ""}]" }
    return [list $verdict $detail]
}

# owncopy: the must-fail bench: a copy of bench whose instances of cell use a bench-local copy of the cell's schematic
# (renamed CELL_owncopy); the *@cells header is kept, so the extracted netlist is still included. Returns its path.
proc owncopy {bench cell} {
    set txt [read_file $bench]
    set n [regsub -all -line "^(X\\S*\\s.*\\s)${cell}(\\s*)\$" $txt "\\1${cell}_owncopy\\2" txt]
    if {!$n} { die "must-fail: no instance of $cell in $bench" }
    set sch [read_file [file join $::root cells $cell $cell.spice]]
    if {![regsub -nocase -line "^\\.subckt\\s+$cell\\s" $sch ".subckt ${cell}_owncopy " sch]} { die "must-fail: no .subckt $cell in its schematic" }
    regsub -nocase -line "^\\.ends\\s+$cell\\s*\$" $sch ".ends ${cell}_owncopy" sch
    set out [file join $::root build viewcheck mustfail [file rootname [file tail $bench]]_owncopy.spice]
    write_file $out "$txt\n* PLANTED (scripts/viewcheck.tcl -mustfail owncopy): the bench's own copy of $cell from its schematic\n$sch"
    return $out
}

array set opt {-benches {} -schruns 1 -mustfail {}}
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
if {$opt(-schruns) ni {0 1}} { die "-schruns must be 0 or 1" }
if {$opt(-mustfail) ni {"" owncopy}} { die "unknown must-fail case '$opt(-mustfail)' (owncopy)" }
need_pdk
if {[auto_execok ngspice] eq ""} { die "ngspice is not on PATH" }
set ROWS {}
source [file join $root tests cases viewcheck.tcl]
set all [lsort [concat [glob -nocomplain cells/*/bench/*.spice] [glob -nocomplain bench/*.spice]]]
foreach b [dict keys $ROWS] { if {$b ni $all} { die "tests/cases/viewcheck.tcl: row for $b, which is not a bench" } }
foreach b $VIEWCHECK_KNOWN_FAIL { if {$b ni $all} { die "tests/cases/viewcheck.tcl: VIEWCHECK_KNOWN_FAIL names $b, which is not a bench" } }
if {$opt(-mustfail) eq "owncopy"} {
    set src $VIEWCHECK_MUSTFAIL
    if {![dict exists $ROWS $src]} { die "VIEWCHECK_MUSTFAIL $src has no row" }
    set b [string range [owncopy $src [dict get $ROWS $src cell]] [string length $root/] end]
    dict set ROWS $b [dict get $ROWS $src]
    set benches [list $b]
    say "must-fail: $b measures its own copy of [dict get $ROWS $src cell] from the schematic"
} else {
    set benches [expr {[llength $opt(-benches)] ? $opt(-benches) : $all}]
}
set missing {}
set benches [lmap b $benches { string map [list $root/ ""] [file normalize $b] }]
foreach b $benches {
    if {![file exists $b]} { die "bench '$b' not found" }
    if {![dict exists $ROWS $b]} { lappend missing $b }
}
if {[llength $missing]} { die "no row in tests/cases/viewcheck.tcl for: [join $missing {, }] (name a device, point and figure)" }
# a via row needs its via bench checked in the same call, first
set order {}
foreach b $benches {
    set via [dict get $ROWS $b via]
    if {$via ne "" && $via ni $order} { lappend order $via }
    if {$b ni $order} { lappend order $b }
}
set order [concat [lmap b $order { if {[dict get $ROWS $b via] eq ""} { set b } else continue }] \
                  [lmap b $order { if {[dict get $ROWS $b via] ne ""} { set b } else continue }]]
set T0 [clock milliseconds]
set queue {}; set why {}; set plan {}; set schdeck {}; set reuse {}; set kitsub {}; set plantline {}; set verdicts {}
foreach b $order { prepare $b }
set queue [lmap q [lsort -integer -decreasing -index 0 $queue] { lindex $q 1 }]
set nreuse 0
dict for {b vs} $reuse { incr nreuse [dict size $vs] }
say "[llength $order] benches, [llength $queue] ngspice runs ([ncores] at a time), $nreuse normal runs reused from the bench section"
set results {}; set runms {}; set errors {}
if {[llength $queue]} { run_pool $queue [ncores] }
set nfail 0; set nknown 0; set npass 0
foreach b $order {
    lassign [judge $b] verdict detail
    if {$verdict eq "FAIL" && $b in $VIEWCHECK_KNOWN_FAIL} { set verdict KNOWN-FAIL }
    if {$verdict eq "PASS" && $b in $VIEWCHECK_KNOWN_FAIL} {
        set verdict FAIL
        set detail "listed in VIEWCHECK_KNOWN_FAIL (tests/cases/viewcheck.tcl) but passes: remove it from the list | $detail"
    }
    dict set verdicts $b [list $verdict $detail]
    switch $verdict { PASS { incr npass } FAIL { incr nfail } KNOWN-FAIL { incr nknown } }
    set pl [expr {[dict exists $plantline $b] ? " [dict get $plantline $b]" : ""}]
    puts "VIEWCHECK $b: $verdict ([bench_name $b]: [dict get $ROWS $b point]$pl; $detail)"
}
set cpu 0
dict for {k ms} $runms { incr cpu $ms }
say "[llength $order] benches: $npass pass, $nknown known failures, $nfail fail; [llength $queue] runs, [format %.1f [expr {$cpu/1000.0}]] s of ngspice runs, [format %.1f [expr {([clock milliseconds]-$T0)/1000.0}]] s wall"
if {$opt(-mustfail) ne ""} {
    lassign [dict get $verdicts [lindex $order 0]] verdict detail
    if {$verdict eq "FAIL" && [regexp {ext figure \S+ did not move} $detail]} { say "must-fail $opt(-mustfail): caught"; exit 0 }
    say "must-fail $opt(-mustfail): MISSED ($verdict)"; exit 1
}
exit [expr {$nfail ? 1 : 0}]
