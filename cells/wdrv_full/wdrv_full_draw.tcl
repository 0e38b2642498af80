# wdrv_full_draw.tcl: paints wdrv_full.mag (full-swing write driver, 2.88 x 5.45 um) and wdrv_full_ctx.mag.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wdrv_full_draw.tcl
# Floorplan (y): VSS rail + substrate tap 0.19-0.49; row A (XWE, W 1.4): VSS | WE | X at 0.80-2.20;
# WE rail 2.41-2.70; row B (XPD, XPDB, W 1.2): BL | D | X | DB | BLB at 3.15-4.35; D rail 4.56-4.85;
# DB rail 5.01-5.30. X joins rows A and B through a met2 strap at x 1.29-1.59 (between BL and BLB).
# D, DB and WE rails stop 0.07 um short of the cell edges: the tile joins them per column pair.
source [file join [file dirname [info script]] .. precharge_nload col_paint.tcl]

# draw_wdrv_full: paint the cell.
proc draw_wdrv_full {} {
    fresh_cell wdrv_full
    set Wc 2.88; set Hc 5.45
    tap_row p 0.40 2.48 0.25
    # row A: VSS | WE | X
    lassign [mos_row n 0.30 0.80 1.4 {c {g 0.15} {d 0.565} c}] xvss xwe xxa
    R li $xvss 0.25 [expr {$xvss+0.17}] 2.22
    R poly $xwe 2.33 [expr {$xwe+0.15}] 2.47
    pcont [expr {$xwe-0.01}] 2.47
    mcon_at [expr {$xwe-0.01}] 2.47
    # row B: BL | D | X | DB | BLB
    lassign [mos_row n 0.30 3.15 1.2 {c {g 0.15} {d 0.565} c {d 0.565} {g 0.15} c}] xbl xd xxb xdb xblb
    R poly $xd 4.48 [expr {$xd+0.15}] 4.62
    pcont [expr {$xd-0.01}] 4.62
    mcon_at [expr {$xd-0.01}] 4.62
    R poly $xdb 4.48 [expr {$xdb+0.15}] 5.07
    pcont [expr {$xdb-0.01}] 5.07
    mcon_at [expr {$xdb-0.01}] 5.07
    # X: both rows dropped onto a met2 strap
    bl_drop $xxa 1.40
    bl_drop $xxb 3.65
    R metal2 [expr {$xxa-0.065}] 1.33 [expr {$xxa+0.235}] 3.98
    # bitline drops
    bl_drop $xbl 3.65
    bl_drop $xblb 3.65
    # ports in schematic order: BL BLB D DB WE VSS
    pin BL 1 metal2 0.33 0 0.63 $Hc
    pin BLB 2 metal2 2.25 0 2.55 $Hc
    pin D 3 metal1 0.07 4.56 [expr {$Wc-0.07}] 4.85
    pin DB 4 metal1 0.07 5.01 [expr {$Wc-0.07}] 5.30
    pin WE 5 metal1 0.07 2.41 [expr {$Wc-0.07}] 2.70
    pin VSS 6 metal1 0 0.19 $Wc 0.49
    # FIXED_BBOX in 1/100 um: this magic (magscale 1 2) doubles the value when it saves (as in wdrv_alpha)
    property FIXED_BBOX "0 0 [expr {round($Wc*100)}] [expr {round($Hc*100)}]"
    save wdrv_full
}
draw_wdrv_full
ctx_row wdrv_full 2 2.88
quit -noprompt
