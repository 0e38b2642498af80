# colmux2_draw.tcl: paints the 2:1 column mux (one column pair, 5.76 um wide) and its DRC context.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc colmux2_draw.tcl
# (from cells/colmux2/). Saves colmux2.mag and colmux2_ctx.mag.
#
# Floorplan (x in a 5.76 um pair; met2 column lines from the array enter at the top edge):
#   BL0 met2 x=0.48, BLB0 2.40, BL1 3.36, BLB1 5.28 (0.30 wide, ending inside this cell);
#   x=1.44 and 4.32 are kept free of met2 for the per-column SW lines to pass straight through;
#   DL leaves at the bottom edge in met2 at x=1.92, DLB at x=3.84 (0.30 wide).
#   Vertical device strips (W=0.80) at x=0.72 (BL0), 2.16 (BLB0), 3.60 (BL1), 5.04 (BLB1):
#   nMOS row low (bitline contact at the bottom, data-line contact at the top), pMOS row high in the
#   n-well, five fingers (data-line contacts 0,2,4 joined by a met1 vertical, bitline contacts 1,3,5 on
#   mcon+via1 under the met2 line); li joins the n data-line contact to the lowest p one.
#   Horizontal met1: VSS rail (bottom, with substrate tap), DL, DLB, CSB, CS tracks in the middle,
#   VDD rail (top, with well tap).
set here [file dirname [file normalize [info script]]]
source [file join $here rp_layout.tcl]
cd $here

set Wc 5.76
set Hc 7.44
set xs {0.72 2.16 3.60 5.04}  ;# strip centres: BL0 BLB0 BL1 BLB1
set xm2 {0.48 2.40 3.36 5.28} ;# their met2 lines
set Wd 0.80
# y of the rows
set yn0 0.80      ;# nMOS diffusion bottom
set yp0 3.55      ;# pMOS diffusion bottom
set yDL 1.95; set yDLB 2.40; set yCSB 2.85; set yCS 3.30

# draw_colmux2: paint the leaf cell.
proc draw_colmux2 {} {
    global Wc Hc xs xm2 Wd yn0 yp0 yDL yDLB yCSB yCS
    fresh_cell colmux2
    # rails and taps
    R metal1 0 0 $Wc 0.48
    tap_row p 0.30 [expr {$Wc-0.30}] 0.24
    R nwell 0 2.55 $Wc $Hc
    R metal1 0 [expr {$Hc-0.56}] $Wc [expr {$Hc-0.08}]
    tap_row n 0.30 [expr {$Wc-0.30}] [expr {$Hc-0.36}]
    # device strips
    set nseg {{c 0.36} {g 0.15} {c 0.36}}
    set pseg {{c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36}}
    foreach x $xs xb $xm2 {
        lassign [strip n v $x $yn0 $Wd $nseg] ybn ygn ydn
        set pc [strip p v $x $yp0 $Wd $pseg]
        set ydp [lindex $pc 0]
        # data-line side: li from the n top contact to the p bottom contact
        R li [expr {$x-0.085}] $ydn [expr {$x+0.085}] $ydp
        # n bitline contact: mcon + met1 stub + via1 onto the met2 column line
        mcon $x $ybn
        R metal1 [expr {min($x,$xb)-0.16}] [expr {$ybn-0.16}] [expr {max($x,$xb)+0.16}] [expr {$ybn+0.16}]
        via1 $xb $ybn
        # p fingers: bitline contacts (1,3,5) get mcon + via1 right under the met2 line;
        # data-line contacts (0,2,4) join through a met1 vertical at xd (mirror of xb about x)
        set xd [expr {2*$x - $xb}]
        foreach i {1 3 5} { set y [lindex $pc [expr {2*$i}]]; C mcon $xb $y; via1 $xb $y }
        foreach i {0 2 4} { mcon $xd [lindex $pc [expr {2*$i}]] v }
        R metal1 [expr {$xd-0.115}] [lindex $pc 0] [expr {$xd+0.115}] [lindex $pc 8]
        # met2 column line from the lower bitline via to the top edge
        R metal2 [expr {$xb-0.15}] [expr {$ybn-0.16}] [expr {$xb+0.15}] $Hc
    }
    set ygn [expr {$yn0+0.36+0.075}]
    set ygp [expr {$yp0+0.36+0.075}]
    # p gate fingers: five lines per side joined by vertical poly bars at x=1.44 and 4.32
    for {set k 1} {$k < 5} {incr k} {
        set y [expr {$ygp + $k*0.51}]
        R poly 0.19 [expr {$y-0.075}] 2.69 [expr {$y+0.075}]
        R poly 3.07 [expr {$y-0.075}] 5.57 [expr {$y+0.075}]
    }
    R poly 1.365 $ygp 1.515 [expr {$ygp+4*0.51}]
    R poly 4.245 $ygp 4.395 [expr {$ygp+4*0.51}]
    # gate lines: n row left = CSB, right = CS; p row left = CS, right = CSB
    foreach y [list $ygn $ygp] {
        R poly 0.19 [expr {$y-0.075}] 2.69 [expr {$y+0.075}]
        R poly 3.07 [expr {$y-0.075}] 5.57 [expr {$y+0.075}]
    }
    foreach y [list $ygn $ygp] { pcont 1.44 $y h; pcont 4.32 $y h }
    # n left (CSB): li up to the CSB track
    R li 1.355 $ygn 1.525 $yCSB ; mcon 1.44 $yCSB
    # p left (CS): li down to the CS track
    R li 1.355 $yCS 1.525 $ygp ; mcon 1.44 $yCS
    # p right (CSB): li down to the CSB track
    R li 4.235 $yCSB 4.405 $ygp ; mcon 4.32 $yCSB
    # n right (CS): li up at x=4.32, jog left to x=3.98, up to the CS track
    R li 4.235 $ygn 4.405 2.48
    R li 3.895 2.31 4.405 2.48
    R li 3.895 2.31 4.065 [expr {$yCS+0.085}] ; mcon 3.98 $yCS
    # data lines: mcons on the li joins, met1 tracks, via1 + met2 down to the bottom edge
    mcon 0.72 $yDL ; mcon 3.60 $yDL
    mcon 2.16 $yDLB ; mcon 5.04 $yDLB
    R metal1 0.57 [expr {$yDL-0.115}] 3.75 [expr {$yDL+0.115}]
    R metal1 2.01 [expr {$yDLB-0.115}] 5.19 [expr {$yDLB+0.115}]
    R metal1 0 [expr {$yCSB-0.115}] $Wc [expr {$yCSB+0.115}]
    R metal1 0 [expr {$yCS-0.115}] $Wc [expr {$yCS+0.115}]
    via1 1.92 $yDL ; R metal2 1.77 0 2.07 $yDL
    via1 3.84 $yDLB ; R metal2 3.69 0 3.99 $yDLB
    # ports, in schematic order: BL0 BLB0 BL1 BLB1 DL DLB CS CSB VDD VSS
    set i 1
    foreach n {BL0 BLB0 BL1 BLB1} xb $xm2 {
        pin $n $i metal2 [expr {$xb-0.15}] [expr {$Hc-0.30}] [expr {$xb+0.15}] $Hc ; incr i
    }
    pin DL 5 metal2 1.77 0 2.07 0.30
    pin DLB 6 metal2 3.69 0 3.99 0.30
    pin CS 7 metal1 0 [expr {$yCS-0.115}] 0.30 [expr {$yCS+0.115}]
    pin CSB 8 metal1 0 [expr {$yCSB-0.115}] 0.30 [expr {$yCSB+0.115}]
    pin VDD 9 metal1 0 [expr {$Hc-0.56}] 0.30 [expr {$Hc-0.08}]
    pin VSS 10 metal1 0 0 0.30 0.48
    R comment 0 0 $Wc $Hc
    save colmux2
}

# draw_ctx: two abutting pairs (the row as it is tiled) for the tap and spacing rules.
proc draw_ctx {} {
    global Wc
    fresh_cell colmux2_ctx
    box 0 0 0 0
    getcell colmux2
    box [f3 $Wc] 0um [f3 $Wc] 0um
    getcell colmux2
    save colmux2_ctx
}

draw_colmux2
draw_ctx
quit -noprompt
