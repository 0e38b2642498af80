#!/usr/bin/env tclsh
# Sign-off driver: DRC (Magic full deck), LVS (Magic extraction + netgen) and parasitic
# extraction of one layout cell. Everything it writes goes to build/signoff/<top>/.
#   tclsh scripts/signoff.tcl drc   <top>
#   tclsh scripts/signoff.tcl lvs   <top> <schematic.spice>... [-schtop name]
#   tclsh scripts/signoff.tcl pex   <top> [-c]      (R+C by default, -c for C only)
#   tclsh scripts/signoff.tcl klayout <top>         (KLayout deck on build/tile/<top>.gds)
#   tclsh scripts/signoff.tcl area  <top>           (repeated-unit area -> build/results/<top>__area.txt)
#   tclsh scripts/signoff.tcl size  <top>           (the same size, build/signoff/<top>/<top>.area.txt only: datasheet)
# Layout cells are looked up in cells/*/, tile/ and build/tile/. Exit 0 only on a clean result.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

# mag_paths: the folders Magic searches for layout cells.
proc mag_paths {root} {
    set p [lsort [glob -nocomplain -type d [file join $root cells *]]]
    lappend p [file join $root tile] [file join $root build tile] [file join $root build faults]
    if {[info exists ::env(MJ_EXTRA_PATH)]} { set p [concat $::env(MJ_EXTRA_PATH) $p] }
    # a planted fault works on copies: FAULT_DIR/mag holds the edited layouts, searched first
    if {[info exists ::env(FAULT_DIR)]} { set p [concat [file join $::env(FAULT_DIR) mag] $p] }
    return $p
}

# signoff_root: where sign-off outputs go (build/signoff, or the fault's own folder).
proc signoff_root {root} {
    if {[info exists ::env(FAULT_DIR)]} { return [file join $::env(FAULT_DIR) signoff] }
    return [file join $root build signoff]
}

# find_mag: the .mag file of a cell, or a clear error.
proc find_mag {root top} {
    foreach d [mag_paths $root] {
        set f [file join $d $top.mag]
        if {[file exists $f]} { return $f }
    }
    die "layout cell '$top' not found (no $top.mag in cells/*/, tile/ or build/tile/)"
}

# run_magic: run one Magic job (drc, lvs, pexc, pexrc) on a cell; returns the job folder.
proc run_magic {root job top} {
    find_mag $root $top
    set out [file join [signoff_root $root] $top]
    file mkdir $out
    set ::env(MJ_JOB) $job
    set ::env(MJ_TOP) $top
    set ::env(MJ_OUT) $out
    set ::env(MJ_PATHS) [mag_paths $root]
    set rc [pdk_file libs.tech/magic/sky130A.magicrc]
    set log [file join $out $job.magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root scripts magic_job.tcl] \
                 < /dev/null > $log 2>@1} err]} {
        # magic returns non-zero on quit in some builds; judge by the outputs instead
    }
    return $out
}

# do_drc: full-deck DRC; prints the count and the reasons, exits non-zero on any error.
proc do_drc {root top} {
    set out [run_magic $root drc $top]
    set rep [file join $out $top.drc.txt]
    if {![file exists $rep]} { die "DRC of $top produced no report (see $out/drc.magic.log)" }
    set txt [read_file $rep]
    if {![regexp {DRC_ERRORS (\d+)} $txt -> n]} { die "DRC report of $top is incomplete" }
    if {$n != 0} {
        puts "DRC $top: FAIL, $n errors"
        foreach l [split $txt \n] { if {[regexp {^\d+ : } $l]} { puts "    $l" } }
        exit 1
    }
    puts "DRC $top: PASS, 0 errors (drc(full))"
}

# lvs_verdict: judge a netgen report; returns {ok message}.
proc lvs_verdict {txt} {
    set bad {}
    foreach pat {"Property errors were found" "Netlists do not match" "do not match"
                 "failed pin matching" "Cell pin lists are not equivalent" "has no pins"
                 "could not be matched" "Mismatch"} {
        if {[string first $pat $txt] >= 0} { lappend bad $pat }
    }
    # only the final (top) comparison decides the match
    set idx [string last "Circuit 1 cell" $txt]
    set tail [string range $txt [expr {max(0,[string last "Subcircuit summary" $txt])}] end]
    if {[string first "Circuits match uniquely." $tail] < 0 &&
        [string first "Circuits match uniquely." $txt] < 0} { lappend bad "no unique match" }
    if {[llength $bad]} { return [list 0 [join $bad ", "]] }
    return [list 1 "Circuits match uniquely, no property errors"]
}

# do_lvs: extract the layout, compare it with the schematic netlists in netgen.
proc do_lvs {root top schs schtop} {
    foreach s $schs { if {![file exists $s]} { die "schematic netlist '$s' not found" } }
    set out [run_magic $root lvs $top]
    set lay [file join $out $top.lvs.spice]
    if {![file exists $lay]} { die "extraction of $top produced no netlist (see $out/lvs.magic.log)" }
    set sch [file join $out $top.sch.spice]
    set f [open $sch w]
    foreach s $schs { puts $f "* from $s"; puts $f [read_file $s] }
    close $f
    set rep [file join $out $top.lvs.txt]
    catch {exec netgen -batch lvs "$lay $top" "$sch $schtop" \
               [pdk_file libs.tech/netgen/sky130A_setup.tcl] $rep < /dev/null > [file join $out netgen.log] 2>@1}
    if {![file exists $rep]} { die "netgen wrote no report for $top" }
    lassign [lvs_verdict [read_file $rep]] ok msg
    if {!$ok} { puts "LVS $top: FAIL ($msg), see $rep"; exit 1 }
    puts "LVS $top: PASS ($msg)"
}

# do_pex: write the extracted netlist with parasitics to build/signoff/<top>/.
proc do_pex {root top withR} {
    set job [pex_job $top $withR]
    if {$withR && $job eq "pexc"} {
        puts "PEX $top: coupling C only (see PEX_C_ONLY in spec/spec.tcl: extresist shorts supplies on it)"
    }
    set out [run_magic $root $job $top]
    set net [file join $out $top.$job.spice]
    if {![file exists $net]} { die "parasitic extraction of $top failed (see $out/$job.magic.log)" }
    puts "PEX $top: $net"
}

# do_area: the repeated-unit size of a layout cell (build/signoff/<top>/<top>.area.txt); with results 1 also
# the cell-area figure as a results file for the spec check (only the cells of the spec's area row).
proc do_area {root top {results 1}} {
    set out [run_magic $root area $top]
    set rep [file join $out $top.area.txt]
    if {![file exists $rep] || ![regexp {AREA (\S+) (\S+) (\S+) (\S+)} [read_file $rep] -> w h a src]} {
        die "area of $top not measured (see $out/area.magic.log)"
    }
    if {$results} { write_file [file join [results_dir $root] ${top}__area.txt] "cell_area - - - ext - $a\n" }
    puts [format "AREA %s: %.3f x %.3f um = %.3f um2 (%s)" $top $w $h [expr {$a*1e12}] $src]
}

# do_klayout: the kit's KLayout deck (feol and beol on) on a GDS under build/tile; density/fill counted apart.
proc do_klayout {root top} {
    set gds [file join $root build tile $top.gds]
    if {![file exists $gds]} { die "no GDS for '$top' ($gds): build the tile layout first" }
    set out [file join [signoff_root $root] $top]
    file mkdir $out
    set rep [file join $out $top.klayout.lyrdb]
    file delete -force $rep
    catch {exec klayout -b -r [pdk_file libs.tech/klayout/drc/sky130A_mr.drc] -rd input=$gds -rd top_cell=$top \
               -rd report=$rep -rd feol=1 -rd beol=1 < /dev/null > [file join $out klayout.log] 2>@1}
    if {![file exists $rep]} { die "KLayout wrote no report for $top (see $out/klayout.log)" }
    set txt [read_file $rep]
    set n 0; set dens 0; array set per {}
    foreach {- cat} [regexp -all -inline {<item>\s*<tags>[^<]*</tags>\s*<category>([^<]*)</category>} $txt] {
        set cat [string trim $cat ']
        if {[regexp -nocase {dens|fill} $cat]} { incr dens } else { incr n; incr per($cat) }
    }
    # an item the pattern above could not read still counts
    set items [regexp -all {<item>} $txt]
    if {$items > $n + $dens} { incr n [expr {$items - $n - $dens}] }
    if {$n} {
        puts "KLAYOUT DRC $top: FAIL, $n errors (density/fill $dens)"
        foreach c [array names per] { puts "    $per($c) : $c" }
        exit 1
    }
    puts "KLAYOUT DRC $top: PASS, 0 errors (sky130A_mr.drc feol beol; density/fill items $dens)"
}

set argv [lassign $argv cmd top]
if {$cmd eq "" || $top eq ""} { die "usage: signoff.tcl drc|lvs|pex|area|size|klayout <top> ..." }
need_pdk
switch $cmd {
    drc { do_drc $root $top }
    lvs {
        set schtop $top; set schs {}
        for {set i 0} {$i < [llength $argv]} {incr i} {
            set a [lindex $argv $i]
            if {$a eq "-schtop"} { incr i; set schtop [lindex $argv $i] } else { lappend schs [file normalize $a] }
        }
        if {![llength $schs]} { die "LVS of $top needs a schematic netlist (cell without a schematic)" }
        do_lvs $root $top $schs $schtop
    }
    area { do_area $root $top }
    size { do_area $root $top 0 }
    klayout { do_klayout $root $top }
    pex { do_pex $root $top [expr {[lindex $argv 0] ne "-c"}] }
    default { die "unknown sign-off command '$cmd' (drc, lvs, pex, area, size or klayout)" }
}
