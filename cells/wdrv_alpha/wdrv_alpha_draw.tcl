# wdrv_alpha_draw.tcl: paints wdrv_alpha.mag (low-swing charge-sharing write driver, 2.88 x 10.40 um)
# and wdrv_alpha_ctx.mag.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wdrv_alpha_draw.tcl
# Floorplan (y, bottom up):
#   0.19-0.49 VSS rail + substrate tap
#   row R 0.80-1.22  XRST (W 0.42): VSS | PCH | CN          PCH rail 1.43-1.72
#   li bar 2.25-2.42 joins every CN contact
#   row C 3.15-4.60  XPD0..2 (W 1.45): CN | VDD | CN | T0 | CN | T1 | CN
#                    VDD rail 4.81-5.10, T0 rail 5.31-5.60, T1 rail 5.76-6.05
#   row A 6.40-7.40  XWE (W 1.0): X | WE | CN              WE rail 7.61-7.90
#   row B 8.30-9.30  XSEL, XSELB (W 1.0): BL | D | X | DB | BLB   D rail 9.51-9.80, DB rail 9.96-10.25
# X joins rows A and B by a met2 strap between BL and BLB (x 1.29-1.795); CN rises in li at x 1.99.
# D, DB and WE rails stop 0.07 um short of the cell edges (the tile joins them per column pair).
source [file join [file dirname [info script]] .. precharge_nload col_paint.tcl]

# gate_pc: a poly stub from y0 up to a poly contact at (x1, y1) plus its mcon onto a met1 rail.
proc gate_pc {xg L y0 y1} {
    R poly $xg $y0 [expr {$xg+$L}] [expr {$y1+0.01}]
    pcont [expr {$xg-0.01}] $y1
    mcon_at [expr {$xg-0.01}] $y1
}

# draw_wdrv_alpha: paint the cell.
proc draw_wdrv_alpha {} {
    fresh_cell wdrv_alpha
    set Wc 2.88; set Hc 10.40
    tap_row p 0.40 2.48 0.25
    # row R: reset of CN
    lassign [mos_row n 0.30 0.80 0.42 {c {g 0.15} {d 0.3} c}] xvss xpch xcnr
    R li $xvss 0.25 [expr {$xvss+0.17}] 1.24
    gate_pc $xpch 0.15 1.35 1.49
    R li $xcnr 0.78 [expr {$xcnr+0.17}] 2.42
    # row C: charge-sink pull-downs (MOS channel capacitors on CN)
    lassign [mos_row n 0.30 3.15 1.45 {c {g 0.15} c {g 0.19} c {g 0.45} c}] xc1 xg0 xc2 xg1 xc3 xg2 xc4
    foreach xc [list $xc1 $xc2 $xc3 $xc4] { R li $xc 2.25 [expr {$xc+0.17}] 3.25 }
    R li $xc1 2.25 [expr {$xc4+0.17}] 2.42
    gate_pc $xg0 0.15 4.73 4.87
    gate_pc $xg1 0.19 4.73 5.37
    gate_pc $xg2 0.45 4.73 5.82
    # CN rises to row A in li
    R li $xc4 4.50 [expr {$xc4+0.17}] 6.50
    # row A: XWE, X | WE | CN with CN aligned on x = xc4
    lassign [mos_row n [expr {$xc4-0.49}] 6.40 1.0 {c {g 0.15} c}] xxa xwe xcna
    gate_pc $xwe 0.15 7.53 7.67
    # row B: XSEL / XSELB
    lassign [mos_row n 0.30 8.30 1.0 {c {g 0.15} {d 0.565} c {d 0.565} {g 0.15} c}] xbl xd xxb xdb xblb
    gate_pc $xd 0.15 9.43 9.57
    gate_pc $xdb 0.15 9.43 10.02
    # X: rows A and B dropped onto a met2 strap
    bl_drop $xxa 6.75
    bl_drop $xxb 8.65
    R metal2 1.29 6.635 1.795 8.935
    # bitline drops
    bl_drop $xbl 8.65
    bl_drop $xblb 8.65
    # ports in schematic order: BL BLB D DB WE T0 T1 PCH VDD VSS
    pin BL 1 metal2 0.33 0 0.63 $Hc
    pin BLB 2 metal2 2.25 0 2.55 $Hc
    pin D 3 metal1 0.07 9.51 [expr {$Wc-0.07}] 9.80
    pin DB 4 metal1 0.07 9.96 [expr {$Wc-0.07}] 10.25
    pin WE 5 metal1 0.07 7.61 [expr {$Wc-0.07}] 7.90
    pin T0 6 metal1 0 5.31 $Wc 5.60
    pin T1 7 metal1 0 5.76 $Wc 6.05
    pin PCH 8 metal1 0 1.43 $Wc 1.72
    pin VDD 9 metal1 0 4.81 $Wc 5.10
    pin VSS 10 metal1 0 0.19 $Wc 0.49
    property FIXED_BBOX "0 0 [expr {int($Wc*200)}] [expr {int($Hc*200)}]"
    save wdrv_alpha
    return [list $xc1 $xg0 $xc2 $xg1 $xc3 $xg2 $xc4 $xxa $xwe $xcna]
}
puts "positions: [draw_wdrv_alpha]"
ctx_row wdrv_alpha 2 2.88
quit -noprompt
