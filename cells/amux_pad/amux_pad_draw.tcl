# amux_pad_draw.tcl: paints one slice (one column, 2.88 um wide) of the bitline-to-pad analog mux
# and its DRC context. Run from cells/amux_pad/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc amux_pad_draw.tcl
# Saves amux_pad.mag and amux_pad_ctx.mag.
#
# Floorplan (x within a 2.88 um column):
#   met2 verticals, full height (they pass straight through): BL x=0.48, SEL 0.96, SELB 1.92, BLB 2.40;
#   x=1.44 is kept free of met2 for the column's SW line.
#   Vertical device strips W=0.80 at x=0.72 (BL) and 2.16 (BLB): nMOS row low (bitline contact at the
#   bottom), pMOS row high in the n-well, five fingers (bitline contacts on mcon+via1 under the met2
#   line, pad-side contacts joined by a met1 vertical); the inner contacts join by li
#   and reach the horizontal met1 buses PAD_BL (y=2.35) and PAD_BLB (y=2.78), which run the full width
#   and abut slice to slice. VSS rail + substrate tap at the bottom, VDD rail + well tap at the top.
set here [file dirname [file normalize [info script]]]
source [file join $here .. colmux2 rp_layout.tcl]
cd $here

set Wc 2.88
set Hc 7.44
set xs {0.72 2.16}
set xm2 {0.48 2.40}
set Wd 0.80
set yn0 0.80; set yp0 3.55
set ySEL 1.90; set yPB 2.35; set yPBB 2.78; set ySELB 3.22

# draw_amux_pad: paint the leaf slice.
proc draw_amux_pad {} {
    global Wc Hc xs xm2 Wd yn0 yp0 ySEL yPB yPBB ySELB
    fresh_cell amux_pad
    R metal1 0 0 $Wc 0.48
    tap_row p 0.30 [expr {$Wc-0.30}] 0.24
    R nwell 0 2.55 $Wc $Hc
    R metal1 0 [expr {$Hc-0.56}] $Wc [expr {$Hc-0.08}]
    tap_row n 0.30 [expr {$Wc-0.30}] [expr {$Hc-0.36}]
    set seg {{c 0.36} {g 0.15} {c 0.36}}
    set pseg {{c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36}}
    foreach x $xs xb $xm2 ybus [list $yPB $yPBB] {
        lassign [strip n v $x $yn0 $Wd $seg] ybn ygn ydn
        set pc [strip p v $x $yp0 $Wd $pseg]
        set ydp [lindex $pc 0]
        R li [expr {$x-0.085}] $ydn [expr {$x+0.085}] $ydp
        mcon $x $ybus
        mcon $x $ybn
        R metal1 [expr {min($x,$xb)-0.16}] [expr {$ybn-0.16}] [expr {max($x,$xb)+0.16}] [expr {$ybn+0.16}]
        via1 $xb $ybn
        # p fingers: bitline contacts (1,3,5) on mcon + via1 under the met2 line, pad-side
        # contacts (0,2,4) joined by a met1 vertical at xd (mirror of xb about the strip centre)
        set xd [expr {2*$x - $xb}]
        foreach i {1 3 5} { set y [lindex $pc [expr {2*$i}]]; C mcon $xb $y; via1 $xb $y }
        foreach i {0 2 4} { mcon $xd [lindex $pc [expr {2*$i}]] v }
        R metal1 [expr {$xd-0.115}] [lindex $pc 0] [expr {$xd+0.115}] [lindex $pc 8]
        R metal2 [expr {$xb-0.15}] 0 [expr {$xb+0.15}] $Hc
    }
    set ygn [expr {$yn0+0.36+0.075}]
    set ygp [expr {$yp0+0.36+0.075}]
    foreach y [list $ygn $ygp] {
        R poly 0.19 [expr {$y-0.075}] 2.69 [expr {$y+0.075}]
        pcont 1.44 $y h
    }
    # p gate fingers: five lines joined by a vertical poly bar at x=1.44
    for {set k 1} {$k < 5} {incr k} {
        set y [expr {$ygp + $k*0.51}]
        R poly 0.19 [expr {$y-0.075}] 2.69 [expr {$y+0.075}]
    }
    R poly 1.365 $ygp 1.515 [expr {$ygp+4*0.51}]
    # SEL: n gate -> li up -> met1 stub -> via1 on the SEL met2 line (x=0.96)
    R li 1.355 $ygn 1.525 $ySEL ; mcon 1.44 $ySEL
    R metal1 0.80 [expr {$ySEL-0.16}] 1.60 [expr {$ySEL+0.16}] ; via1 0.96 $ySEL
    # SELB: p gate -> li down -> met1 stub -> via1 on the SELB met2 line (x=1.92)
    R li 1.355 $ySELB 1.525 $ygp ; mcon 1.44 $ySELB
    R metal1 1.28 [expr {$ySELB-0.16}] 2.08 [expr {$ySELB+0.16}] ; via1 1.92 $ySELB
    R metal2 0.81 0 1.11 $Hc
    R metal2 1.77 0 2.07 $Hc
    # buses
    R metal1 0 [expr {$yPB-0.115}] $Wc [expr {$yPB+0.115}]
    R metal1 0 [expr {$yPBB-0.115}] $Wc [expr {$yPBB+0.115}]
    # ports in schematic order: BL BLB PAD_BL PAD_BLB SEL SELB VDD VSS
    pin BL 1 metal2 0.33 [expr {$Hc-0.30}] 0.63 $Hc
    pin BLB 2 metal2 2.25 [expr {$Hc-0.30}] 2.55 $Hc
    pin PAD_BL 3 metal1 0 [expr {$yPB-0.115}] 0.30 [expr {$yPB+0.115}]
    pin PAD_BLB 4 metal1 0 [expr {$yPBB-0.115}] 0.30 [expr {$yPBB+0.115}]
    pin SEL 5 metal2 0.81 0 1.11 0.30
    pin SELB 6 metal2 1.77 0 2.07 0.30
    pin VDD 7 metal1 0 [expr {$Hc-0.56}] 0.30 [expr {$Hc-0.08}]
    pin VSS 8 metal1 0 0 0.30 0.48
    R comment 0 0 $Wc $Hc
    save amux_pad
}

# draw_ctx: three abutting slices (as tiled along the row) for the tap and spacing rules.
proc draw_ctx {} {
    global Wc
    fresh_cell amux_pad_ctx
    foreach i {0 1 2} {
        box [f3 [expr {$i*$Wc}]] 0um [f3 [expr {$i*$Wc}]] 0um
        getcell amux_pad
    }
    save amux_pad_ctx
}

draw_amux_pad
draw_ctx
quit -noprompt
