# Painting helpers shared by the read-path cells (colmux2, sense_latch, amux_pad).
# All coordinates in microns. Sourced by each NAME_draw.tcl.

# f3: a coordinate as a Magic micron string with 3 decimals.
proc f3 {v} { return "[format %.3f $v]um" }

# R: paint one rectangle of a layer.
proc R {layer x1 y1 x2 y2} {
    box [f3 [expr {min($x1,$x2)}]] [f3 [expr {min($y1,$y2)}]] [f3 [expr {max($x1,$x2)}]] [f3 [expr {max($y1,$y2)}]]
    paint $layer
}

# C: paint a square contact (or via) of side s centred at (cx, cy).
proc C {type cx cy {s 0.17}} {
    set h [expr {$s/2.0}]
    R $type [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}

# contact_row: contacts of one type spread along a line of length len centred at (cx, cy),
# horizontal (dir h) or vertical (dir v), pitch 0.34, plus a li bar covering them (0.08 end overhang).
proc contact_row {type dir cx cy len} {
    set n [expr {max(1, int(floor(($len - 0.12 + 0.17) / 0.34)))}]
    set span [expr {($n-1)*0.34}]
    for {set i 0} {$i < $n} {incr i} {
        set o [expr {-$span/2.0 + $i*0.34}]
        if {$dir eq "h"} { C $type [expr {$cx+$o}] $cy } else { C $type $cx [expr {$cy+$o}] }
    }
    set e [expr {$span/2.0 + 0.085 + 0.08}]
    if {$dir eq "h"} { R li [expr {$cx-$e}] [expr {$cy-0.085}] [expr {$cx+$e}] [expr {$cy+0.085}] } \
    else             { R li [expr {$cx-0.085}] [expr {$cy-$e}] [expr {$cx+0.085}] [expr {$cy+$e}] }
}

# strip: a diffusion strip of one MOS type (n or p) holding segments in series.
# dir v: the strip runs upward from y0, width W centred on x = c (gates horizontal);
# dir h: the strip runs rightward from x0, width W centred on y = c (gates vertical).
# segs: list of {c len} (contacted region), {d len} (bare diffusion), {g L} (gate).
# Returns the list of segment centres along the strip.
proc strip {type dir c start W segs} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set pos $start
    set centres {}
    foreach s $segs {
        lassign $s kind len
        set a $pos; set b [expr {$pos+$len}]; set m [expr {($a+$b)/2.0}]
        lappend centres $m
        set lo [expr {$c-$W/2.0}]; set hi [expr {$c+$W/2.0}]
        if {$dir eq "v"} { R $diff $lo $a $hi $b } else { R $diff $a $lo $b $hi }
        if {$kind eq "g"} {
            if {$dir eq "v"} { R poly [expr {$lo-0.13}] $a [expr {$hi+0.13}] $b } \
            else             { R poly $a [expr {$lo-0.13}] $b [expr {$hi+0.13}] }
        } elseif {$kind eq "c"} {
            if {$dir eq "v"} { contact_row $cont h $c $m $W } else { contact_row $cont v $m $c $W }
        }
        set pos $b
    }
    return $centres
}

# pcont: a poly contact at (cx, cy) with a 0.27 x 0.35 poly pad (long side along dir) and its li pad.
proc pcont {cx cy {dir v}} {
    if {$dir eq "v"} { R poly [expr {$cx-0.135}] [expr {$cy-0.175}] [expr {$cx+0.135}] [expr {$cy+0.175}] } \
    else             { R poly [expr {$cx-0.175}] [expr {$cy-0.135}] [expr {$cx+0.175}] [expr {$cy+0.135}] }
    C polycont $cx $cy
    if {$dir eq "v"} { R li [expr {$cx-0.085}] [expr {$cy-0.165}] [expr {$cx+0.085}] [expr {$cy+0.165}] } \
    else             { R li [expr {$cx-0.165}] [expr {$cy-0.085}] [expr {$cx+0.165}] [expr {$cy+0.085}] }
}

# mcon: li-to-met1 contact at (cx, cy) with li and met1 pads (met1 0.23 x 0.29 along dir).
proc mcon {cx cy {dir h}} {
    C mcon $cx $cy
    R li [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
    if {$dir eq "h"} { R metal1 [expr {$cx-0.145}] [expr {$cy-0.115}] [expr {$cx+0.145}] [expr {$cy+0.115}] } \
    else             { R metal1 [expr {$cx-0.115}] [expr {$cy-0.145}] [expr {$cx+0.115}] [expr {$cy+0.145}] }
}

# via1: met1-to-met2 via at (cx, cy): 0.15 cut drawn as 0.26 square, met1 and met2 pads 0.32 square.
proc via1 {cx cy} {
    R metal1 [expr {$cx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.16}] [expr {$cy+0.16}]
    R metal2 [expr {$cx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.16}] [expr {$cy+0.16}]
    C via1 $cx $cy 0.26
}

# via2: met2-to-met3 via at (cx, cy), cut drawn 0.28 square, met2 and met3 pads 0.38 square.
proc via2 {cx cy} {
    R metal2 [expr {$cx-0.19}] [expr {$cy-0.19}] [expr {$cx+0.19}] [expr {$cy+0.19}]
    R metal3 [expr {$cx-0.19}] [expr {$cy-0.19}] [expr {$cx+0.19}] [expr {$cy+0.19}]
    C via2 $cx $cy 0.28
}

# tap_row: a substrate (p) or well (n) tap strip from x1 to x2 centred on y, contacts every 0.34 um,
# li over them and mcons every 0.68 um onto the rail metal1 (the rail itself is painted by the caller).
proc tap_row {type x1 x2 y} {
    set d [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    R $d $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    contact_row $c h [expr {($x1+$x2)/2.0}] $y [expr {$x2-$x1-0.12}]
    set n [expr {int(floor(($x2-$x1-0.4)/0.68))}]
    set x0 [expr {($x1+$x2)/2.0 - $n*0.34}]
    for {set i 0} {$i <= $n} {incr i} { C mcon [expr {$x0+$i*0.68}] $y }
}

# pin: label a rectangle of a layer as port NAME with index IDX.
proc pin {name idx layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# fresh_cell: open an empty cell NAME (erasing anything loaded under that name).
proc fresh_cell {name} {
    load $name -silent
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select area
    catch {delete}
    erase *
    erase labels
    select clear
}
