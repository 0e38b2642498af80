# layout_lib.tcl: small painting helpers (microns) shared by the ssw_delay and row_decoder
# draw scripts. All coordinates are in um; every shape is painted with box + paint.

# um: a micron value as a Magic distance string rounded to the 5 nm grid.
proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }

# r: paint layer on the rectangle (x0,y0)-(x1,y1).
proc r {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# e: erase layer on the rectangle (x0,y0)-(x1,y1).
proc e {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

# ncuts: how many 0.17 cuts at 0.34 pitch fit in a span of length w with 0.06 margins (at least 1).
proc ncuts {w} {
    set n [expr {int(floor(($w - 0.12 - 0.17)/0.34)) + 1}]
    return [expr {$n < 1 ? 1 : $n}]
}

# dcon: column of diff/tap contacts (type ndiffc pdiffc psc nsc) centred at x over the diff span y0..y1,
# with the li1 strip over them (0.08 overhang top and bottom). Returns {liy0 liy1}.
proc dcon {type x y0 y1} {
    set n [ncuts [expr {$y1-$y0}]]
    set yc [expr {($y0+$y1)/2.0}]
    set ys [expr {$yc - ($n-1)*0.17}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$ys + $i*0.34}]
        r $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    set ly0 [expr {$ys-0.165}]; set ly1 [expr {$ys+($n-1)*0.34+0.165}]
    r li [expr {$x-0.085}] $ly0 [expr {$x+0.085}] $ly1
    return [list $ly0 $ly1]
}

# pcon: poly contact centred at (x,y) with its poly pad and li pad (li over it 0.33 tall).
proc pcon {x y} {
    r poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    r pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# mcon: li-to-met1 via centred at (x,y) with met1 pad 0.23 x 0.29 (0.03 / 0.06 enclosure) and li pad.
proc mcon {x y} {
    r li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}

# via1: met1-to-met2 via centred at (x,y): 0.26 contact with met1 and met2 pads 0.32 x 0.32.
proc via1 {x y} {
    r m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# gate: vertical poly gate of length l starting at x over diff span y0..y1 (0.13 end caps),
# extended to yext (the poly-contact side) when yext is given.
proc gate {x l y0 y1 {yext ""}} {
    set a [expr {$y0-0.13}]; set b [expr {$y1+0.13}]
    if {$yext ne ""} { if {$yext < $a} { set a $yext }; if {$yext > $b} { set b $yext } }
    r poly $x $a [expr {$x+$l}] $b
}

# hwire / vwire: a wire of layer with width w from (x0,y) to (x1,y) / from (x,y0) to (x,y1).
proc hwire {layer x0 x1 y w} { r $layer [expr {min($x0,$x1)}] [expr {$y-$w/2.0}] [expr {max($x0,$x1)}] [expr {$y+$w/2.0}] }
proc vwire {layer x y0 y1 w} { r $layer [expr {$x-$w/2.0}] [expr {min($y0,$y1)}] [expr {$x+$w/2.0}] [expr {max($y0,$y1)}] }

# pin: label a port on layer over the rectangle, with port index idx (schematic pin order, 1-based).
proc pin {name layer idx x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $idx
}

# newcell: start an empty cell of this name (drops any earlier one in memory).
proc newcell {name} {
    load $name -silent
    select top cell
    box -1000um -1000um 1000um 1000um
    erase *
    catch {delete}
    # remove labels and child cells left from a previous draw
    select area
    catch {delete}
}

# ---- row template shared by the decoder and the timer (H = bitcell row pitch from cells/bitcell_ls/PINMAP.md)
set H 3.09
set NY0 0.45; set NY1 1.10; set PY0 1.80; set PY1 2.70; set GAPY 1.45
set T1 0.53; set T2 0.98; set T3 1.45; set T4 1.90; set T5 2.35
set WLY 1.78; set SWY 0.55 ;# WL / SW met1 exits at the array edge (PINMAP.md)


# cx / gx: x centre of contact column k / gate k.
proc cx {k} { return [expr {0.36 + 0.72*$k}] }
proc gx {k} { return [expr {0.72*($k+1)}] }

# rails: met1 VSS and VDD rails (half-width inside the cell) over width w, and the n-well.
proc rails {w} {
    r m1 0 0 $w 0.17
    r m1 0 [expr {$::H-0.17}] $w $::H
    r nwell -0.2 1.45 [expr {$w+0.2}] $::H
}

# railcon: li from a diff contact column at x to the rail (VSS when low=1, else VDD), with an mcon
# centred on the cell edge so that mirrored neighbours share it exactly.
proc railcon {x low} {
    set y [expr {$low ? 0.0 : $::H}]
    set ly [expr {$low ? 0.6 : 2.4}]
    vwire li $x $ly $y 0.17
    r li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}

# taps: p-tap (to VSS) and n-tap (to VDD, in the n-well) column centred at x.
proc taps {x} {
    r psd [expr {$x-0.22}] 0.35 [expr {$x+0.22}] 0.85
    dcon psc $x 0.35 0.85
    railcon $x 1
    r nsd [expr {$x-0.22}] 1.95 [expr {$x+0.22}] 2.65
    dcon nsc $x 1.95 2.65
    railcon $x 0
}

