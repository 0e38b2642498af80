# Painting helpers for the column-periphery cells (precharge_nload, precharge_pfull, wdrv_alpha,
# wdrv_full). Coordinates in microns. Sourced by each NAME_draw.tcl.

# um: a coordinate as a Magic micron string.
proc um {v} { return "[format %.3f $v]um" }

# R: paint one rectangle of a layer.
proc R {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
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

# pin: paint a rectangle and make it port NAME with index IDX.
proc pin {name idx layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# sd_contact: a diffusion contact column (type ndc/pdc) at x1..x1+0.17 over y1..y2 with li strip
# extended by ext above and below.
proc sd_contact {type x1 y1 y2 {ext 0.08}} {
    R $type $x1 $y1 [expr {$x1+0.17}] $y2
    R li $x1 [expr {$y1-$ext}] [expr {$x1+0.17}] [expr {$y2+$ext}]
}

# mos_row: a horizontal diffusion strip of height W from y0, with contacts and vertical gates.
# segs: list of items, {c} a contact (0.17 + 0.055 spacing to gates), {g L} a gate, {d len} bare diffusion.
# Returns the list of the left x of each item. Gate poly extends 0.13 above and below.
proc mos_row {type x0 y0 W segs} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set x [expr {$x0 + 0.06}]
    set xs {}
    set prev ""
    foreach s $segs {
        lassign $s kind L
        if {$kind eq "d"} { set x [expr {$x + $L}]; continue }
        if {$kind eq "c"} {
            if {$prev eq "g"} { set x [expr {$x + 0.055}] }
            lappend xs $x
            sd_contact $cont $x [expr {$y0+0.06}] [expr {$y0+$W-0.06}]
            set x [expr {$x + 0.17}]
        } else {
            if {$prev eq "c"} { set x [expr {$x + 0.055}] }
            lappend xs $x
            R poly $x [expr {$y0-0.13}] [expr {$x+$L}] [expr {$y0+$W+0.13}]
            set x [expr {$x + $L}]
        }
        set prev $kind
    }
    R $diff $x0 $y0 [expr {$x + 0.06}] [expr {$y0+$W}]
    return $xs
}

# pcont: a poly contact with its pad: pc 0.17 square at (x1,y1), poly 0.05 around in x and 0.08 in y,
# li over it extended 0.08 in y.
proc pcont {x1 y1} {
    R poly [expr {$x1-0.05}] [expr {$y1-0.08}] [expr {$x1+0.22}] [expr {$y1+0.25}]
    R pc $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    R li $x1 [expr {$y1-0.08}] [expr {$x1+0.17}] [expr {$y1+0.25}]
}

# mcon_at: li-to-met1 contact, 0.17 square at (x1,y1), with a li pad and a met1 pad (0.03/0.06 around).
proc mcon_at {x1 y1} {
    R mcon $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    R li $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    R metal1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x1+0.20}] [expr {$y1+0.23}]
}

# via1_at: met1-to-met2 via drawn 0.26 square at (x1,y1) with met1/met2 pads (0.03 in y, 0.02 in x).
proc via1_at {x1 y1} {
    R via1 $x1 $y1 [expr {$x1+0.26}] [expr {$y1+0.26}]
    R metal1 [expr {$x1-0.02}] [expr {$y1-0.07}] [expr {$x1+0.28}] [expr {$y1+0.33}]
    R metal2 [expr {$x1-0.02}] [expr {$y1-0.07}] [expr {$x1+0.28}] [expr {$y1+0.33}]
}

# bl_drop: connect a li strip at x1 (0.17 wide) to a met2 bitline through mcon + via1 at height y1.
proc bl_drop {x1 y1} {
    mcon_at $x1 $y1
    via1_at [expr {$x1 - 0.045}] [expr {$y1 - 0.045}]
}

# tap_row: a substrate (p) or well (n) tap strip x1..x2 with its contact row at y1..y1+0.17,
# li over it and mcons every 0.68 um (the met1 rail is painted by the caller).
proc tap_row {type x1 x2 y1} {
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    R $d [expr {$x1-0.12}] [expr {$y1-0.06}] [expr {$x2+0.12}] [expr {$y1+0.23}]
    R $c $x1 $y1 $x2 [expr {$y1+0.17}]
    R li [expr {$x1-0.08}] $y1 [expr {$x2+0.08}] [expr {$y1+0.17}]
    for {set x [expr {$x1+0.1}]} {$x + 0.17 <= $x2} {set x [expr {$x + 0.68}]} {
        R mcon $x $y1 [expr {$x+0.17}] [expr {$y1+0.17}]
    }
}

# ctx_row: a context cell NAME_ctx with n copies of NAME abutted at pitch px (for tap/spacing checks).
proc ctx_row {name n px} {
    fresh_cell ${name}_ctx
    for {set i 0} {$i < $n} {incr i} {
        box [um [expr {$i*$px}]] 0um [um [expr {$i*$px}]] 0um
        getcell $name
    }
    save ${name}_ctx
}
