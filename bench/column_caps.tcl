#!/usr/bin/env tclsh
# Capacitance of the bitlines and data lines of low-swing column 0 and of the baseline column, in either tile
# view (issue 14: the baseline column must carry the loads of a low-swing column's twin).
#   tclsh bench/column_caps.tcl [-views {sch ext}] [-corner tt] [-vdd 1.8] [-vbl 1.0] [-vblx {1.0 1.8}]
#                               [-sch build/tile/tile.spice] [-ext build/signoff/tile/tile.pexc.spice] [-tag ""]
# Writes one ngspice deck per view and bias into build/column_caps/ and prints a table (fF).
# Method: the tile is held static (precharge off, every word line low, SAE low so each latch tracks its data
# line, write drivers off); a DC source with an AC part sits on the measured net and C = Im(I) / (2 pi f) at
# 1 MHz. A bitline is measured with its data line free, so a data line the mux connects counts in the
# bitline's load; a data line is measured with every bitline held by a DC source (its own load only).
# CS low selects the even channel (BL0, BLX), CS high the odd one (BL1; the baseline's dummy pair at VPCX).
# Every other bitline of the pair (BLB0, BLBX, ...) is held at the same bias (an AC ground). BL0 and BLX are
# measured in the same analysis (80 um apart, their mutual C is far below 0.1 fF), likewise DL0 and DLX.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

array set opt [list -views {sch ext} -corner tt -vdd 1.8 -vbl 1.0 -vblx {1.0 1.8} -tag "" \
    -sch [file join $root build tile tile.spice] -ext [file join $root build signoff tile tile.pexc.spice]]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
need_pdk

# the probed nets: schematic name, flat extracted name
set NETS {bl0 {BL0 XWD0/BL} blb0 {BLB0 XWD0/BLB} bl1 {BL1 XWD1/BL} blb1 {BLB1 XWD1/BLB}
    blx {BLX XWDX/BL} blbx {BLBX XWDX/BLB} dl0 {DL0 XSA0/DL} dlb0 {DLB0 XSA0/DLB} dlx {DLX XSAX/DL} dlbx {DLBX XSAX/DLB}}

# tile_copy: the tile netlist of a view with the probed nets added to the end of the tile's pin list.
proc tile_copy {view} {
    global root NETS
    set src $::opt(-$view)
    if {![file exists $src]} { die "no $view netlist of the tile ($src): make build/stamp/pex.tile" }
    set t [read_file $src]
    set extra [join [lmap {n v} $NETS {lindex $v [expr {$view eq "ext"}]}]]
    # the .subckt line may continue on + lines: add the nets on a continuation line of their own
    set lines [split $t \n]
    set i [lsearch -regexp $lines {^\.subckt tile }]
    if {$i < 0} { die "no .subckt tile in $src" }
    while {[string match "+*" [lindex $lines [expr {$i+1}]]]} { incr i }
    return [join [linsert $lines [expr {$i+1}] "+ $extra"] \n]
}

# tile_line: the tile instance of bench/energy.spice (positional pins) with the probed nets appended.
proc tile_line {} {
    global root NETS
    set t [read_file [file join $root bench energy.spice]]
    if {![regexp {\nXTILE (.*?) tile\n} $t -> pins]} { die "no XTILE line in bench/energy.spice" }
    return "XTILE [string map {"\n+" ""} $pins] [join [dict keys $NETS]] tile"
}

# deck: an AC deck for one view, bitline bias vb (low-swing) and vbx (baseline).
proc deck {view vb vbx} {
    global opt root NETS
    set vdd $opt(-vdd)
    set d "* column_caps: $view view, low-swing bitlines at $vb V, baseline at $vbx V\n"
    append d ".lib [pdk_file libs.tech/combined/sky130.lib.spice] $opt(-corner)\n.temp 27\n"
    append d ".include [file join $::out tile_$view.spice]\n"
    append d "[tile_line]\n"
    foreach {n v} {vddp vdd vdda vdd vpcl vdd vddax vdd vpcx vdd vselb vdd pchb vdd csb vdd t0 0 t1 0} {
        append d "V$n $n 0 [expr {$v eq "vdd" ? $vdd : $v}]\n"
    }
    foreach n {a0 a1 a2 a3 wen rd dc0 dc1 pch we0 we1 sae dx dbx wex} { append d "V$n $n 0 0\n" }
    append d "Vcs cs 0 0\n"
    for {set k 0} {$k < 8} {incr k} { append d "Vd$k d$k 0 0\nVdb$k db$k 0 0\n" }
    foreach n {pad_bl pad_blb} { append d "R$n $n 0 1e9\n" }
    foreach n {bl0 blb0 bl1 blb1} { append d "V$n $n 0 dc $vb ac 0\n" }
    foreach n {blx blbx} { append d "V$n $n 0 dc $vbx ac 0\n" }
    # data lines: a source each, switched off (a 1 TOhm series stands in for 'not connected') unless measured
    foreach n {dl0 dlb0 dlx dlbx} {
        set b [expr {[string match *x* $n] ? $vbx : $vb}]
        append d "V$n ${n}_s 0 dc $b ac 0\nR$n ${n}_s $n 1e12\n"
    }
    append d ".options gmin=1e-15\n"
    append d ".control\nset noaskquit\nlet w = 2*3.14159265*1e6\n"
    # BL0 and BLX (80 um apart) carry their AC parts in the same analysis: one operating point per state
    foreach cs {0 1} {
        append d "alter vcs dc = [expr {$cs ? $vdd : 0}]\nalter vcsb dc = [expr {$cs ? 0 : $vdd}]\n"
        append d "alter vbl0 ac = 1\nalter vblx ac = 1\nac lin 1 1e6 1e6\n"
        foreach n {bl0 blx} { append d "let c = -imag(i(v$n))/w*1e15\necho \"CAP $view cs=$cs $n \$&c\"\n" }
        append d "alter vbl0 ac = 0\nalter vblx ac = 0\ndestroy all\n"
    }
    # data lines (CS low): every bitline held, each data-line source joined through 1 mOhm
    append d "alter vcs dc = 0\nalter vcsb dc = $vdd\n"
    foreach n {dl0 dlb0 dlx dlbx} { append d "alter r$n = 1e-3\n" }
    append d "alter vdl0 ac = 1\nalter vdlx ac = 1\nac lin 1 1e6 1e6\n"
    foreach n {dl0 dlx} { append d "let c = -imag(i(v$n))/w*1e15\necho \"CAP $view cs=0 $n \$&c\"\n" }
    append d ".endc\n.end\n"
    return $d
}

set out [file join $root build column_caps$opt(-tag)]
file mkdir $out
set rows {}
foreach view $opt(-views) {
    write_file [file join $out tile_$view.spice] [tile_copy $view]
    foreach vbx $opt(-vblx) {
        set f [file join $out ${view}_$vbx.spice]
        write_file $f [deck $view $opt(-vbl) $vbx]
        set log [exec sh -c "cd [list $out] && ngspice -b [list [file tail $f]] 2>&1 || true"]
        write_file [file join $out ${view}_$vbx.log] $log
        foreach line [split $log \n] {
            if {[regexp {^CAP (\S+) cs=(\d) (\S+) (\S+)} $line -> v cs n c]} { lappend rows [list $v $vbx $cs $n $c] }
        }
    }
}
puts [format "%-4s %-14s %-5s %-5s %s" view "baseline bias" CS net "C (fF)"]
foreach r $rows { lassign $r v vbx cs n c; puts [format "%-4s %-14s %-5s %-5s %.2f" $v "$vbx V" $cs $n $c] }
