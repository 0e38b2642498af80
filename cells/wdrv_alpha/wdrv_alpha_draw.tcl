# wdrv_alpha_draw.tcl: paints wdrv_alpha.mag (low-swing charge-sharing write driver, 2.88 x 13.40 um)
# and wdrv_alpha_ctx.mag.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wdrv_alpha_draw.tcl
# Floorplan (y, bottom up):
#   0.19-0.49 VSS rail + substrate tap
#   row R 0.80-1.22  XRST (W 0.42): VSS | PCH | CN          PCH rail 1.43-1.72
#   li bar 2.25-2.42 joins every CN contact
#   row C 2.60-4.60  XPD0..2 (W 2.0, L 0.60/0.17/0.35): CN | VDD | CN | T0 | CN | T1 | CN
#                    VDD rail 4.81-5.10, T0 rail 5.31-5.60, T1 rail 5.76-6.05
#   row A 6.40-7.40  XWE (W 1.0): X | WE | CN              WE rail 7.61-7.90
#   row B 8.30-9.30  XSEL, XSELB (W 1.0): BL | D | X | DB | BLB   D rail 9.51-9.80, DB rail 9.96-10.25
#   gate contacts of row K 10.04-10.81 (DB onto the DB rail, D by li down to the D rail, WE by met1/via1
#                    onto the WE met2 riser at x 0.80-1.12 from the WE rail)
#   row K 11.05-13.05 keepers (W 2.0, low-VT): BL | DB | KA | WE | VDD | WE | KB | D | BLB
#                    (VDD reaches it by a met2 riser at x 1.935-2.09 from the VDD rail)
# X joins rows A and B by a met2 strap between BL and BLB (x 1.29-1.795); CN rises in li at x 2.21, joined
# to the row-A CN contact (x 1.99) by a li bar at y 6.33-6.50.
# Rails below y 10.40 are where they were in the 10.40 um version (the tile reads them from the labels).
# D, DB and WE rails stop 0.07 um short of the cell edges (the tile joins them per column pair).
locking disable
source [file join [file dirname [info script]] .. precharge_nload col_paint.tcl]

# gate_pc: a poly stub from y0 up to a poly contact at (x1, y1) plus its mcon onto a met1 rail.
proc gate_pc {xg L y0 y1} {
    R poly $xg $y0 [expr {$xg+$L}] [expr {$y1+0.01}]
    pcont [expr {$xg-0.01}] $y1
    mcon_at [expr {$xg-0.01}] $y1
}

# draw_keepers: row K (XKDB, XKWA, XKWB, XKD in one W 2.0 strip sharing the VDD contact) and its wiring.
proc draw_keepers {} {
    set y0 11.05
    lassign [mos_row n 0.30 $y0 2.0 {c {g 0.15} {d 0.385} {g 0.15} c {g 0.15} {d 0.39} {g 0.15} c}] \
        xbl xgdb xgwa xvdd xgwb xgd xblb
    # low-VT keepers (fourth session): a standard-VT follower stops ~VTn(body) under VDD, below the
    # 0.7-0.8 V bitline at ss 1.6 V -40 C, and let the unwritten line sag ~0.1 V under the cell's charge
    foreach xg [list $xgdb $xgwa $xgwb $xgd] { R nfetlvt $xg $y0 [expr {$xg+0.15}] [expr {$y0+2.0}] }
    # DB gate: poly down to a contact at y 10.12, mcon onto the DB rail (poly pad keeps 0.21 from row B's D pad)
    R poly $xgdb 10.29 [expr {$xgdb+0.15}] [expr {$y0-0.13}]
    pcont [expr {$xgdb-0.01}] 10.12
    mcon_at [expr {$xgdb-0.01}] 10.04
    # WE gates: joined by a poly bar below the row, contact, met1 to a via1 on the WE riser
    R poly $xgwa 10.48 [expr {$xgwb+0.15}] 10.81
    R poly $xgwa 10.48 [expr {$xgwa+0.15}] [expr {$y0-0.13}]
    R poly $xgwb 10.48 [expr {$xgwb+0.15}] [expr {$y0-0.13}]
    pcont $xvdd 10.56
    mcon_at $xvdd 10.56
    R metal1 0.81 10.50 [expr {$xvdd+0.20}] 10.79
    via1_at 0.83 10.515
    via1_at 0.83 7.625
    R metal2 0.80 7.555 1.12 10.845
    # D gate: contact at y 10.56, li left to x 1.70 and down to an mcon on the D rail
    R poly $xgd 10.56 [expr {$xgd+0.15}] [expr {$y0-0.13}]
    pcont [expr {$xgd-0.01}] 10.56
    R li 1.70 10.48 [expr {$xgd+0.16}] 10.65
    R li 1.70 9.57 1.87 10.65
    mcon_at 1.70 9.57
    # VDD: met2 riser x 1.935-2.09 from a via1 on the VDD rail to a via1 on the keeper's VDD contact
    via1_at 1.80 4.825
    R metal2 1.935 4.755 2.09 12.73
    mcon_at $xvdd 12.44
    R metal1 [expr {$xvdd-0.03}] 12.38 2.11 12.67
    via1_at 1.83 12.40
    # bitline drops of the keepers
    bl_drop $xbl 11.40
    bl_drop $xblb 11.40
    return [list $xbl $xgdb $xgwa $xvdd $xgwb $xgd $xblb]
}

# draw_wdrv_alpha: paint the cell.
proc draw_wdrv_alpha {} {
    fresh_cell wdrv_alpha
    set Wc 2.88; set Hc 13.40
    tap_row p 0.40 2.48 0.25
    # row R: reset of CN
    lassign [mos_row n 0.30 0.80 0.42 {c {g 0.15} {d 0.3} c}] xvss xpch xcnr
    R li $xvss 0.25 [expr {$xvss+0.17}] 1.24
    gate_pc $xpch 0.15 1.35 1.49
    R li $xcnr 0.78 [expr {$xcnr+0.17}] 2.42
    # row C: charge-sink pull-downs (MOS channel capacitors on CN)
    lassign [mos_row n 0.19 2.60 2.0 {c {g 0.60} c {g 0.17} c {g 0.35} c}] xc1 xg0 xc2 xg1 xc3 xg2 xc4
    foreach xc [list $xc1 $xc2 $xc3 $xc4] { R li $xc 2.25 [expr {$xc+0.17}] 2.95 }
    R li $xc1 2.25 [expr {$xc4+0.17}] 2.42
    gate_pc $xg0 0.60 4.73 4.87
    # T0 gate (L 0.17): contact 0.05 left of the stub so its pad keeps 0.21 from the T1 contact's pad corner
    R poly $xg1 4.73 [expr {$xg1+0.17}] 5.38
    pcont [expr {$xg1-0.05}] 5.37
    mcon_at [expr {$xg1-0.05}] 5.37
    gate_pc $xg2 0.35 4.73 5.80
    # CN rises to row A in li
    R li $xc4 4.50 [expr {$xc4+0.17}] 6.50
    # row A: XWE, X | WE | CN, CN contact at x 1.99 (X must stay left of the VDD met2 riser at 1.935);
    # the CN li riser from row C (x = xc4) joins it by a li bar under row A
    lassign [mos_row n 1.50 6.40 1.0 {c {g 0.15} c}] xxa xwe xcna
    R li $xcna 6.33 [expr {$xc4+0.17}] 6.50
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
    draw_keepers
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
    # FIXED_BBOX in Magic internal units: this magic (magscale 1 2) doubles values given as 1/200 um
    property FIXED_BBOX "0 0 [expr {round($Wc*100)}] [expr {round($Hc*100)}]"
    save wdrv_alpha
    return [list $xc1 $xg0 $xc2 $xg1 $xc3 $xg2 $xc4 $xxa $xwe $xcna]
}
puts "positions: [draw_wdrv_alpha]"
ctx_row wdrv_alpha 2 2.88
quit -noprompt
