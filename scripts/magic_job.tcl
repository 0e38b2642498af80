# Magic-side job run by scripts/signoff.tcl: DRC, LVS extraction or parasitic extraction.
# Inputs come from the environment: MJ_JOB (drc|lvs|pexc|pexrc), MJ_TOP (cell name),
# MJ_PATHS (search path list), MJ_OUT (output folder, also the working folder).
set job   $env(MJ_JOB)
set top   $env(MJ_TOP)
set out   $env(MJ_OUT)
foreach p $env(MJ_PATHS) { addpath $p }
cd $out
load $top -dereference
select top cell
expand

# drc_count: run the full kit deck on the whole cell and write every error with its reason.
proc drc_count {top out} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n 0
    set f [open [file join $out $top.drc.txt] w]
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts $f "[llength $boxes] : $why"
        foreach b $boxes { puts $f "    $b" }
    }
    puts $f "DRC_ERRORS $n"
    close $f
    puts "DRC_ERRORS $n"
}

# ext_lvs: write the device-level netlist that netgen compares (no parasitics).
proc ext_lvs {top} {
    extract path extfiles
    extract all
    ext2spice lvs
    ext2spice -p extfiles -o $top.lvs.spice
}

# ext_pex: write an extracted netlist with coupling C (and R when withR is 1).
proc ext_pex {top withR} {
    extract path extfiles
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    if {$withR} {
        extract do resistance
        extract all
        extresist all
        ext2spice extresist on
        # flat output: hierarchical extresist netlists export well nodes as extra subcell ports
        # and tie some of them to the wrong parent net (seen on row_decoder)
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -p extfiles -o $top.pexrc.spice
    } else {
        # flat as well: hierarchical output with coupling C drops ports of subcells that the parent wires onto
        # (the tile's row_decoder lost WLEN, OPEN, VDD and VSS), leaving those nets floating inside the subcell
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -p extfiles -o $top.pexc.spice
        sort_caps $top.pexc.spice
    }
}

# sort_caps: rewrite a flat netlist's coupling capacitors in a fixed order: each pair of nodes once (the two
# names sorted, parallel entries summed), zero values dropped, sorted and renumbered. Magic writes them in hash
# order, with the pair's node order and the split of parallel entries changing from run to run; ngspice's
# matrix order, and with it its time steps and run time (3 to 30+ min for the same tile bench), followed it.
proc sort_caps {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set at -1
    array set cap {}
    foreach l $lines {
        if {[regexp {^C\d+ (\S+) (\S+) ([0-9.eE+-]+)([fp])} $l -> a b v u]} {
            if {$at < 0} { set at [llength $out]; lappend out "" }
            if {$u eq "p"} { set v [expr {$v*1000.0}] }
            set k [lsort [list $a $b]]
            set cap($k) [expr {[info exists cap($k)] ? $cap($k) + $v : $v}]
            continue
        }
        if {[regexp {^C\d+ \S+ \S+ 0(\s|$)} $l]} continue
        lappend out $l
    }
    if {$at < 0} return
    set i 0; set cl {}
    foreach k [lsort [array names cap]] {
        if {$cap($k) > 0} { lappend cl [format "C%d %s %s %.6gf" [incr i] {*}$k $cap($k)] }
    }
    set out [lreplace $out $at $at {*}$cl]
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
}

# cell_area: the repeated-unit area of a cell (its FIXED_BBOX when set, else its bounding box), in m2.
proc cell_area {top out} {
    set bb [property FIXED_BBOX]
    set src FIXED_BBOX
    if {$bb eq ""} { set bb [box values]; set src bbox }
    lassign $bb x1 y1 x2 y2
    set um [cif scale out]
    set w [expr {($x2-$x1)*$um}]; set h [expr {($y2-$y1)*$um}]
    set f [open [file join $out $top.area.txt] w]
    puts $f "AREA $w $h [expr {$w*$h*1e-12}] $src"
    close $f
}

file mkdir extfiles
switch $job {
    area  { select top cell; cell_area $top $out }
    drc   { drc_count $top $out }
    lvs   { ext_lvs $top }
    pexc  { ext_pex $top 0 }
    pexrc { ext_pex $top 1 }
    default { puts stderr "magic_job: unknown job $job"; exit 2 }
}
quit -noprompt
