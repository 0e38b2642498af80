# ssw_delay_draw.tcl: paints the ssw_delay timer on the decoder's row template (one row of height H,
# nmos strip below, pmos strip above, poly contacts in the gap, met1 tracks T1..T5, taps at both ends).
# The cell is described as a left-to-right list of contact columns and gates; nets are routed on tracks.
set here [file dirname [file normalize [info script]]]
source [file join $here layout_lib.tcl]

# column list: {c NMOSNET PMOSNET} contact column ("-" = no contact there),
#              {t} break with a tap column in it, {g NET L STRIPS PC} gate (STRIPS n, p or np; PC 1 = poly contact in the gap, bar = poly bar
#              to the previous gate instead), {b} diffusion break.
set LS 1.2 ;# starved nfet / pfet length on X (gate OPEN)
set LC0 1.2 ;# fixed nfet gate capacitor on X (sets the code-0 delay)
set LC1 2.25; set LC2 8.1 ;# nfet gate capacitor lengths (W 0.65) switched by D0 / D1
set LG 3.0 ;# close-order guard: nfet length (slow WLD fall); its pfet is short (fast WLD rise)
set COLS [subst {
    {c VSS OPENB} {g WEN 0.15 np 1} {c OPENB -} {g WLD 0.15 np 1} {c VSS VDD}
    {g OPENB 0.15 np 1} {c OPEN OPEN} {g OPENB 0.15 np bar} {c VSS VDD}
    {g OPENB 0.15 np bar} {c OPEN OPEN} {g OPENB 0.15 np bar} {c VSS VDD}
    {g WEN 0.15 np 1} {c - WWB} {g DLY 0.15 np 1} {c WWB VDD} {b}
    {c VSS -} {g WWB $LG n 1} {c WLD VDD} {g WWB 0.15 p 1} {c - WLD} {b}
    {c VSS VDD} {g RD 0.15 np 1} {c WLENB -} {g WEN 0.15 np 1} {c - WLENB} {g DLY 0.15 np 1} {c VSS -}
    {g RD 0.15 np 1} {c WLENB VDD} {b}
    {c VSS VDD} {g WLENB 0.15 np 1} {c WLEN WLEN} {g WLENB 0.15 np bar} {c VSS VDD}
    {g WLENB 0.15 np bar} {c WLEN WLEN} {g WLENB 0.15 np bar} {c VSS VDD} {t}
    {c VSS VDD} {g OPEN $LS np 1} {c X X} {b}
    {c DLY DLY} {g X 0.15 np 1} {c VSS VDD} {g D0 0.15 np 1} {c D0B D0B} {b}
    {c D1B D1B} {g D1 0.15 np 1} {c VSS VDD} {b}
    {c - C1} {g D0B 0.15 p 1} {c - X} {g D1B 0.15 p 1} {c - C2} {b}
    {c VSS -} {g X $LC0 n 1} {c VSS -} {g C1 $LC1 n 1} {c VSS -} {g C2 $LC2 n 1} {c VSS -}
}]
# contact columns: 0-6 NOR + OPEN driver, 7-8 NAND (WWB), 9-11 guard (WLD), 12-16 AOI (WLENB),
# 17-21 WLEN driver, 22-23 starved stage (X), 24-26 DLY and D0 inverters, 27-28 D1 inverter,
# 29-31 code switches, 32-35 capacitors.
# routes: {NET TRACK PIN...}; PIN = cK (through contact or whichever strip has the net), gK (gate K).
set ROUTES {
    {OPENB T3 c0 c1 g2} {WEN T1 g0 g6 g13} {WLD T2 g1 c10 c11} {OPEN T5 c3 c5 g22}
    {WWB T3 c7 c8 g9 g10} {DLY T4 g7 g14 c24} {RD T2 g12 g15} {WLENB T3 c13 c14 c16 g17}
    {WLEN T1 c18 c20} {X T5 c23 g24 c30 g32} {D0 T3 g25} {D1 T3 g27} {D0B T4 c26 g29} {D1B T2 c27 g30}
    {C1 T3 c29 g33} {C2 T1 c31 g34}
}
set TAPX {}
set X0 1.00 ;# first contact column centre (taps sit left of it)

# build_columns: walk COLS, fill ::CXs (contact x, nets) and ::GXs (gate x0 x1 net strips pc); returns end x.
proc build_columns {} {
    set x $::X0; set ci 0; set gi 0; set prev c
    array unset ::CX; array unset ::CN; array unset ::GX
    foreach it $::COLS {
        switch [lindex $it 0] {
            c { if {$ci > 0 && $prev eq "b"} { set x [expr {$x + 0.72}] }
                set ::CX($ci) $x; set ::CN($ci) [lrange $it 1 2]; set lastc $ci; incr ci; set prev c }
            g { set l [lindex $it 2]; set gx0 [expr {$x + 0.285}]; set gx1 [expr {$gx0 + $l}]
                set gk [expr {$ci - 1}]
                set ::GX($gk) [list $gx0 $gx1 [lindex $it 1] [lindex $it 3] [lindex $it 4]]
                set x [expr {$gx1 + 0.285}]; set prev g }
            b { set prev b }
            t { set x [expr {$x + 0.72}]; lappend ::TAPX $x; set prev b }
        }
    }
    set ::NC $ci
    return $x
}

# strips: paint the ndiff / pdiff strips: one per run of contacts joined by gates of that type.
proc strips {} {
    foreach {t lay y0 y1} [list n ndiff $::NY0 $::NY1 p pdiff $::PY0 $::PY1] {
        set start ""
        for {set k 0} {$k < $::NC} {incr k} {
            set joined [expr {[info exists ::GX($k)] && [string first $t [lindex $::GX($k) 3]] >= 0}]
            if {$start eq "" && $joined} { set start $k }
            if {$start ne "" && !$joined} {
                r $lay [expr {$::CX($start)-0.145}] $y0 [expr {$::CX($k)+0.145}] $y1
                set start ""
            }
        }
    }
}

# contacts: diff contacts, rail connections and through-gap li for columns with one net on both strips.
proc contacts {} {
    for {set k 0} {$k < $::NC} {incr k} {
        lassign $::CN($k) nn pn
        set x $::CX($k)
        if {$nn ne "-"} { dcon ndiffc $x $::NY0 $::NY1; if {$nn eq "VSS"} { railcon $x 1 } }
        if {$pn ne "-"} { dcon pdiffc $x $::PY0 $::PY1; if {$pn eq "VDD"} { railcon $x 0 } }
        if {$nn eq $pn && $nn ne "-"} { vwire li $x [expr {$::NY1-0.2}] [expr {$::PY0+0.2}] 0.17 }
    }
}

# gates: poly of every gate over its strips, poly contacts and poly bars.
proc gates {} {
    foreach k [lsort -integer [array names ::GX]] {
        lassign $::GX($k) x0 x1 net st pc
        set y0 [expr {[string first n $st] >= 0 ? $::NY0-0.13 : $::GAPY-0.165}]
        set y1 [expr {[string first p $st] >= 0 ? $::PY1+0.13 : $::GAPY+0.165}]
        r poly $x0 $y0 $x1 $y1
        set xc [expr {($x0+$x1)/2.0}]
        if {$pc eq "1"} { pcon $xc $::GAPY }
        if {$pc eq "bar"} {
            set pk [expr {$k-1}]; while {![info exists ::GX($pk)]} { incr pk -1 }
            r poly [lindex $::GX($pk) 0] [expr {$::GAPY-0.075}] $x1 [expr {$::GAPY+0.075}]
        }
    }
}

# pinxy: x of a route pin of net and the y span of li already there {x ylo yhi}.
proc pinxy {p net} {
    set k [string range $p 1 end]
    if {[string index $p 0] eq "g"} {
        lassign $::GX($k) x0 x1
        return [list [expr {($x0+$x1)/2.0}] [expr {$::GAPY-0.165}] [expr {$::GAPY+0.165}]]
    }
    lassign $::CN($k) nn pn
    set x $::CX($k)
    if {$nn eq $net && $pn eq $net} { return [list $x $::NY0 $::PY1] }
    if {$nn eq $net} { return [list $x $::NY0 $::NY1] }
    if {$pn eq $net} { return [list $x $::PY0 $::PY1] }
    error "route pin $p has no net $net"
}

# routes: for each net, li from every pin to its track, an mcon there, and the met1 segment.
proc routes {} {
    foreach rt $::ROUTES {
        set net [lindex $rt 0]; set y [set ::[lindex $rt 1]]
        set xs {}
        foreach p [lrange $rt 2 end] {
            lassign [pinxy $p $net] x ylo yhi
            set ym [expr {($ylo+$yhi)/2.0}]
            if {$y < $ylo} { vwire li $x $y $ym 0.17 }
            if {$y > $yhi} { vwire li $x $ym $y 0.17 }
            mcon $x $y
            lappend xs $x
        }
        set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
        if {$xb - $xa < 0.4} { set xa [expr {$xa-0.2}]; set xb [expr {$xb+0.2}] }
        hwire m1 $xa $xb $y 0.2
        set ::RX($net) [list $xa $xb $y]
    }
}

# netpin: port label on the met1 of a routed net (over its first mcon pad).
proc netpin {net idx} {
    lassign $::RX($net) xa xb y
    pin $net m1 $idx [expr {$xa-0.1}] [expr {$y-0.1}] [expr {$xa+0.1}] [expr {$y+0.1}]
}

newcell ssw_delay
set xend [build_columns]
set W [expr {$xend + 1.2}]
rails $W
taps 0.35
taps [expr {$W-0.35}]
foreach x $::TAPX { taps $x }
strips
contacts
gates
routes
netpin WEN 1; netpin RD 2; netpin D0 3; netpin D1 4; netpin OPEN 5; netpin WLEN 6
pin VDD m1 7 0 [expr {$H-0.17}] $W $H
pin VSS m1 8 0 0 $W 0.17
save ssw_delay
puts "ssw_delay width $W"
quit -noprompt
