# bitcell_ls_draw.tcl: hand-paints bitcell_ls.mag (low-swing 7T cell: 6T + source switch), bitcell_tap.mag
# (substrate/n-well tap column slice, one row high) and bitcell_ls_2x2.mag (2x2 array, odd row mirrored in y,
# tap column at the left). Run from this folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bitcell_ls_draw.tcl
# Geometry (um, origin lower-left of the repeated unit 2.88 x H):
#   y=0   VSS rail (met1, shared with the mirrored row), switch XSW: ndiff strip with its VSS contacts on y=0,
#         SW gate = horizontal poly y 0.14-0.29 across the whole cell, poly contact at x=0 (shared with the
#         neighbour column) to the SW met1 line y 0.255-0.485.
#   n-row ndiff y 0.745-1.745 (W 1.0): BL | AXL | Q | PDL | S | PDR | QB | AXR | BLB, vertical gates; the common
#         source S is bare diffusion that drops as a neck (x 1.29-1.59) into the switch drain.
#   band  y ~1.9-2.1: gate contacts of the cross-coupling (QB on PDL, Q on PDR), WL poly contacts at x=0/2.88;
#         Q reaches its gate contact through a met1 jumper, QB through li.
#   p-row pdiff y 2.40-2.82 (W 0.42, L 0.5): Q | PUL | VDD | PUR | QB, n-well from y 2.22 to H (shared).
#   WL met1 line y 2.575-2.805, VDD rail at y=H (shared). BL/BLB met2 x 0.33-0.63 / 2.25-2.55.

# other sign-off jobs may hold read locks on these .mag files; this script is the only writer
catch {locking disable}
set H 3.10
set W 2.88

# um: a coordinate as a Magic micron string.
proc um {v} { return "[format %.3f $v]um" }

# R: paint one rectangle of a layer (corners in um, any order).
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

# pin: label a rectangle of a layer as port NAME with index IDX (1-based, = schematic pin order).
proc pin {name idx layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
    port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
}

# netlabel: a plain (non-port) label naming an internal net.
proc netlabel {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# licon_li: a 0.17 contact of type T at (x1,y1) with its li cover (overhang 0.08 along dir x or y).
proc licon_li {t x1 y1 dir} {
    R $t $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    if {$dir eq "x"} { R li [expr {$x1-0.08}] $y1 [expr {$x1+0.25}] [expr {$y1+0.17}] } \
    else             { R li $x1 [expr {$y1-0.08}] [expr {$x1+0.17}] [expr {$y1+0.25}] }
}

# polycon: poly contact at (x1,y1) with poly pad (0.05 in x, 0.08 in y) and li cover (0.08 in y).
proc polycon {x1 y1} {
    R poly [expr {$x1-0.05}] [expr {$y1-0.08}] [expr {$x1+0.22}] [expr {$y1+0.25}]
    R pc $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    R li $x1 [expr {$y1-0.08}] [expr {$x1+0.17}] [expr {$y1+0.25}]
}

# mcon_m1: li-met1 contact at (x1,y1) with met1 cover 0.03 in x, 0.06 in y.
proc mcon_m1 {x1 y1} {
    R mcon $x1 $y1 [expr {$x1+0.17}] [expr {$y1+0.17}]
    R metal1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x1+0.20}] [expr {$y1+0.23}]
}

# bl_stack: BL/BLB drop: diffusion contact at (xc,y1), li, mcon, met1 island, via1 to the met2 line at x m2x1.
proc bl_stack {xc y1 m2x1} {
    licon_li ndc $xc $y1 x
    R mcon $xc $y1 [expr {$xc+0.17}] [expr {$y1+0.17}]
    R via1 [expr {$m2x1+0.02}] [expr {$y1-0.045}] [expr {$m2x1+0.28}] [expr {$y1+0.215}]
    R metal1 $m2x1 [expr {$y1-0.115}] [expr {$m2x1+0.30}] [expr {$y1+0.285}]
}

# set_fixed_bbox: stores the repeated unit 0..w x 0..h (um) of a saved cell as FIXED_BBOX, written straight into
# the .mag in file units (0.005 um, "magscale 1 2"): Magic keeps the property in the session grid, which a
# 0.0025 um coordinate refines, and then saves it unscaled (twice too large).
proc set_fixed_bbox {name w h} {
    set f [open $name.mag r]; set txt [read $f]; close $f
    set v "0 0 [expr {round($w/0.005)}] [expr {round($h/0.005)}]"
    if {![regsub {string FIXED_BBOX [^\n]*} $txt "string FIXED_BBOX $v" txt]} {
        regsub {<< end >>} $txt "<< properties >>\nstring FIXED_BBOX $v\n<< end >>" txt
    }
    set f [open $name.mag w]; puts -nonewline $f $txt; close $f
}

# draw_bitcell: paints bitcell_ls from an empty cell (n = n-row bottom, b = band contact row, p = p-row bottom).
proc draw_bitcell {} {
    global H W
    set n 0.81
    set b [expr {$n+1.19}]
    set p 2.445
    fresh_cell bitcell_ls
    # --- diffusion: switch strip (VSS contacts on y=0), neck S, n-row (W 1.0)
    R ndiff 0.70 -0.145 1.90 0.54
    R ndiff 1.29 0.54 1.59 $n
    R ndiff 0.35 $n 2.53 [expr {$n+1.0}]
    # --- switch: SW poly gate line from the poly contact at x=0 (shared with the left neighbour) over the strip
    R poly -0.135 0.14 2.03 0.29
    foreach x {0.81 1.215 1.62} { R ndc $x -0.085 [expr {$x+0.17}] 0.085; R mcon $x -0.085 [expr {$x+0.17}] 0.085 }
    R li 0.73 -0.085 1.87 0.085
    polycon -0.085 0.285
    R mcon -0.085 0.285 0.085 0.455
    # substrate tap (p+) on the VSS rail right of the switch, n-well tap (n+) on the VDD rail at x=0 (shared)
    R psd 2.175 -0.205 2.56 0.205
    R psc 2.28 -0.085 2.45 0.085
    R li 2.28 -0.165 2.45 0.165
    R mcon 2.28 -0.085 2.45 0.085
    R nsd -0.205 [expr {$H-0.205}] 0.205 [expr {$H+0.205}]
    R nsc -0.085 [expr {$H-0.085}] 0.085 [expr {$H+0.085}]
    R li -0.085 [expr {$H-0.165}] 0.085 [expr {$H+0.165}]
    R mcon -0.085 [expr {$H-0.085}] 0.085 [expr {$H+0.085}]
    # --- n-row gates (vertical poly): AXL, PDL, PDR, AXR; PD gates continue into the PU gates
    set pb [expr {$p-0.13}]
    R poly 0.635 [expr {$n-0.13}] 0.785 [expr {$b+0.1}]
    R poly 2.095 [expr {$n-0.13}] 2.245 [expr {$b+0.1}]
    R poly 1.065 [expr {$n-0.13}] 1.215 $pb
    R poly 1.665 [expr {$n-0.13}] 1.815 $pb
    # WL poly: band segments to the shared poly contacts at x=0 and x=W
    R poly -0.135 [expr {$b-0.05}] 0.785 [expr {$b+0.1}]
    R poly 2.095 [expr {$b-0.05}] [expr {$W+0.135}] [expr {$b+0.1}]
    polycon -0.085 $b
    polycon [expr {$W-0.085}] $b
    # --- p-row (W 0.42, L 0.5): Q | PUL | VDD | PUR | QB
    R pdiff 0.48 $p 2.385 [expr {$p+0.42}]
    R poly 0.765 $pb 1.265 [expr {$p+0.55}]
    R poly 1.60 $pb 2.10 [expr {$p+0.55}]
    R nwell -0.385 [expr {$p-0.18}] $W $H
    # --- BL / BLB drops (contact at the n-row bottom, via1 onto the met2 lines)
    bl_stack 0.41 [expr {$n+0.06}] 0.33
    bl_stack 2.30 [expr {$n+0.06}] 2.25
    # --- Q: n-row contact (top), li up to the p-row contact, mcon in the band, met1 jumper to the Q gate contact
    set nt [expr {$n+0.77}]
    set pc [expr {$p+0.125}]
    licon_li ndc 0.84 $nt y
    licon_li pdc 0.54 $pc x
    R li 0.84 [expr {$nt-0.08}] 1.01 [expr {$pc+0.25}]
    R li 0.46 $pc 1.01 [expr {$pc+0.17}]
    polycon 1.66 $b
    R poly 1.61 [expr {$b+0.25}] 1.88 $pb
    mcon_m1 0.84 $b
    mcon_m1 1.66 $b
    R metal1 0.81 [expr {$b-0.06}] 1.86 [expr {$b+0.23}]
    # --- QB: n-row contact, li arm to the QB gate contact on PDL, li up to the p-row contact
    R ndc 1.87 $nt 2.04 [expr {$nt+0.17}]
    R li 1.18 $nt 2.325 [expr {$nt+0.17}]
    polycon 1.18 $b
    R poly 1.065 [expr {$b+0.25}] 1.265 $pb
    R li 1.18 $nt 1.35 [expr {$b+0.25}]
    licon_li pdc 2.155 $pc y
    R li 2.10 $nt 2.325 [expr {$pc+0.25}]
    # --- VDD: p-row contact, li up to the rail, mcon centred on y=H (shared with the mirrored row)
    licon_li pdc 1.32 $pc y
    R li 1.32 [expr {$pc-0.08}] 1.49 [expr {$H+0.085}]
    R mcon 1.32 [expr {$H-0.085}] 1.49 [expr {$H+0.085}]
    # --- WL: mcons on the two poly contacts, met1 stubs up to the WL line
    set wl1 [expr {$H-0.485}]
    set wl2 [expr {$H-0.255}]
    R mcon -0.085 $b 0.085 [expr {$b+0.17}]
    R mcon [expr {$W-0.085}] $b [expr {$W+0.085}] [expr {$b+0.17}]
    R metal1 -0.115 [expr {$b-0.06}] 0.115 $wl2
    R metal1 [expr {$W-0.115}] [expr {$b-0.06}] [expr {$W+0.115}] $wl2
    # --- horizontal met1 lines: VSS, SW, WL, VDD; vertical met2 BL, BLB
    R metal1 0 -0.115 $W 0.115
    R metal1 -0.115 0.255 $W 0.485
    R metal1 0 $wl1 $W $wl2
    R metal1 0 [expr {$H-0.115}] $W [expr {$H+0.115}]
    R metal2 0.33 0 0.63 $H
    R metal2 2.25 0 2.55 $H
    # --- ports (order = schematic: BL BLB WL SW VDD VSS) and internal net names
    pin BL  1 metal2 0.33 0 0.63 $H
    pin BLB 2 metal2 2.25 0 2.55 $H
    pin WL  3 metal1 0 $wl1 $W $wl2
    pin SW  4 metal1 0 0.255 $W 0.485
    pin VDD 5 metal1 0 [expr {$H-0.115}] $W $H
    pin VSS 6 metal1 0 0 $W 0.115
    netlabel Q  li 0.84 [expr {$nt-0.08}] 1.01 $nt
    netlabel QB li 2.10 [expr {$b}] 2.325 [expr {$b+0.1}]
    netlabel S  ndiff 1.29 0.55 1.59 0.7
    save bitcell_ls
    set_fixed_bbox bitcell_ls $W $H
}

# draw_tap: a tap-column slice one row high (TW wide): p+ substrate tap on the VSS rail (y=0), n+ n-well tap on
# the VDD rail (y=H), and the row's met1 lines passed through. The tile's strap column repeats it like the cell.
proc draw_tap {TW} {
    global H
    fresh_cell bitcell_tap
    set xc 0.30
    R psd [expr {$xc-0.12}] -0.145 [expr {$xc+0.29}] 0.145
    R psc $xc -0.085 [expr {$xc+0.17}] 0.085
    R nsd [expr {$xc-0.12}] [expr {$H-0.145}] [expr {$xc+0.29}] [expr {$H+0.145}]
    R nsc $xc [expr {$H-0.085}] [expr {$xc+0.17}] [expr {$H+0.085}]
    R nwell 0 [expr {2.445-0.18}] $TW $H
    foreach y [list 0 $H] {
        R li [expr {$xc-0.08}] [expr {$y-0.085}] [expr {$xc+0.25}] [expr {$y+0.085}]
        R mcon $xc [expr {$y-0.085}] [expr {$xc+0.17}] [expr {$y+0.085}]
    }
    R metal1 0 -0.115 $TW 0.115
    R metal1 0 0.255 $TW 0.485
    R metal1 0 [expr {$H-0.485}] $TW [expr {$H-0.255}]
    R metal1 0 [expr {$H-0.115}] $TW [expr {$H+0.115}]
    pin VDD 1 metal1 0 [expr {$H-0.115}] $TW $H
    pin VSS 2 metal1 0 0 $TW 0.115
    save bitcell_tap
    set_fixed_bbox bitcell_tap $TW $H
}

# draw_2x2: two columns x two rows, row 1 mirrored in y about y=H, tap column (TW wide) at the left.
proc draw_2x2 {TW} {
    global H W
    file delete -force bitcell_ls_2x2.mag
    fresh_cell bitcell_ls_2x2
    foreach {name x y orient} [list \
        bitcell_ls 0 0 0  bitcell_ls $W 0 0  bitcell_ls 0 [expr {2*$H}] v  bitcell_ls $W [expr {2*$H}] v \
        bitcell_tap -$TW 0 0  bitcell_tap -$TW [expr {2*$H}] v] {
        box [um $x] [um $y] [um $x] [um $y]
        if {$orient eq "v"} { getcell $name v child 0 0 parent [um $x] [um $y] } \
        else                { getcell $name child 0 0 parent [um $x] [um $y] }
    }
    # ports: per column BL/BLB, per row WL/SW, shared VDD/VSS (order = bitcell_ls_2x2.spice)
    set i 1
    foreach {n layer x1 y1 x2 y2} [list \
        BL0 metal2 0.33 0 0.63 0.2   BLB0 metal2 2.25 0 2.55 0.2 \
        BL1 metal2 [expr {$W+0.33}] 0 [expr {$W+0.63}] 0.2   BLB1 metal2 [expr {$W+2.25}] 0 [expr {$W+2.55}] 0.2 \
        WL0 metal1 0.2 [expr {$H-0.485}] 0.4 [expr {$H-0.255}]   WL1 metal1 0.2 [expr {$H+0.255}] 0.4 [expr {$H+0.485}] \
        SW0 metal1 0.2 0.255 0.4 0.485   SW1 metal1 0.2 [expr {2*$H-0.485}] 0.4 [expr {2*$H-0.255}] \
        VDD metal1 0.2 [expr {$H-0.1}] 0.4 [expr {$H+0.1}]   VSS metal1 0.2 -0.1 0.4 0.1] {
        R $layer $x1 $y1 $x2 $y2
        pin $n $i $layer $x1 $y1 $x2 $y2
        incr i
    }
    save bitcell_ls_2x2
}

draw_bitcell
draw_tap 1.20
draw_2x2 1.20
quit -noprompt
