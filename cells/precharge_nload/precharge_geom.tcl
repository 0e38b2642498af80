# Geometry of the column precharge (shared by precharge_nload and precharge_pfull): 2.88 x 7.92 um.
#  y 0.19-0.49  met1 rail over a substrate tap (nload: VSS) or well tap (pfull: VDD)
#  y 0.80-2.00  row 1: BL | gate | VDD | gate | BLB   (the two loads / pull-ups, W = 1.2)
#  y 1.20-1.50  met1 VDD rail (nload) over row 1, mcon onto the middle (VDD) contact
#  y 2.13-2.46  poly bar joining the three gates, poly contact -> met1 PCH/PCHB rail (y 2.18-2.47)
#  y 2.66-4.06  row 2: BL | gate | BLB   (the equalizer, W = 1.4)
#  met2 BL x 0.33-0.63 and BLB x 2.25-2.55, full height, dropped onto the li contact strips at y ~3.3.
# nload only (the pMOS half of the equalizer; pfull keeps the rows above empty, same height):
#  y 4.40-7.92 n-well (0.34 from the row-2 nMOS), tied to the load supply VDD
#  y 4.58-6.58 row 3: BL | gate | BLB   (low-VT pMOS equalizer, W = 2.0, L = 0.35, gate PCHB)
#  y 6.76-7.05 met1 PCHB rail over the row-3 gate contact
#  y 7.34-7.64 met1 well-tap rail, joined to the VDD rail by a met2 strap at x 1.30-1.58
source [file join [file dirname [info script]] .. precharge_nload col_paint.tcl]

# draw_precharge: paint the precharge cell NAME of MOS type (n: nMOS loads, p: pMOS pull-ups).
proc draw_precharge {name type} {
    fresh_cell $name
    set Wc 2.88; set Hc 7.92
    set t [expr {$type eq "n" ? "p" : "n"}]
    if {$type eq "p"} { R nwell 0 0 $Wc $Hc }
    # tap row and its rail
    tap_row $t 0.40 2.48 0.25
    # row 1: loads
    set xs [mos_row $type 0.30 0.80 1.2 {c {g 0.15} {d 0.565} c {d 0.565} {g 0.15} c}]
    lassign $xs xbl xg1 xmid xg2 xblb
    # row 2: equalizer, gate in the middle
    set xs2 [mos_row $type 0.30 2.66 1.4 {c {d 0.78} {g 0.15} {d 0.78} c}]
    lassign $xs2 xbl2 xge xblb2
    # poly bar joining the gates (row 1 gates top at 2.13, row 2 gate bottom at 2.53)
    R poly $xg1 2.13 [expr {$xg2+0.15}] 2.46
    R poly $xge 2.40 [expr {$xge+0.15}] 2.60
    pcont 0.90 2.24
    mcon_at 0.90 2.24
    # li strips joining the BL contacts of both rows and the BLB contacts of both rows
    set litop [expr {$type eq "n" ? 6.60 : 4.08}]
    R li $xbl 0.78 [expr {$xbl+0.17}] $litop
    R li $xblb 0.78 [expr {$xblb+0.17}] $litop
    if {$xbl2 != $xbl} { R li $xbl2 2.64 $xbl 2.81 }
    if {$xblb2 != $xblb} { R li $xblb 2.64 [expr {$xblb2+0.17}] 2.81 }
    # VDD: the middle contact
    if {$type eq "n"} {
        mcon_at $xmid 1.265
        pin VDD 5 metal1 0 1.20 $Wc 1.50
        pin VSS 6 metal1 0 0.19 $Wc 0.49
        pin PCH 1 metal1 0 2.18 $Wc 2.47
        # row 3: pMOS half of the equalizer in its own n-well, gate PCHB (active low, with PCH)
        R nwell 0 4.40 $Wc $Hc
        # low-VT (L 0.35, the kit's minimum for it): a standard pMOS is off at ss -40 C, 1.6 V
        set xs3 [mos_row p 0.30 4.58 2.0 {c {d 0.68} {g 0.35} {d 0.68} c}]
        lassign $xs3 xbl3 xgp xblb3
        if {abs($xbl3-$xbl) > 1e-6 || abs($xblb3-$xblb) > 1e-6} { error "row 3 contacts off the bitline strips" }
        R pfetlvt $xgp 4.58 [expr {$xgp+0.35}] 6.58
        R poly $xgp 6.58 [expr {$xgp+0.35}] 6.82
        pcont [expr {$xgp+0.09}] 6.82
        mcon_at [expr {$xgp+0.09}] 6.82
        pin PCHB 2 metal1 0 6.76 $Wc 7.05
        # well tap, its rail and the met2 strap down to the VDD rail
        tap_row n 0.40 2.48 7.40
        R metal1 0 7.34 $Wc 7.64
        via1_at 1.31 1.22
        via1_at 1.31 7.36
        R metal2 1.29 1.15 1.59 7.69
    } else {
        R li $xmid 0.30 [expr {$xmid+0.17}] 0.80
        pin VDD 4 metal1 0 0.19 $Wc 0.49
        pin PCHB 1 metal1 0 2.18 $Wc 2.47
    }
    # bitline drops and the met2 bitlines
    bl_drop $xbl 3.25
    bl_drop $xblb 3.25
    set ib [expr {$type eq "n" ? 3 : 2}]
    pin BL $ib metal2 0.33 0 0.63 $Hc
    pin BLB [incr ib] metal2 2.25 0 2.55 $Hc
    # boundary
    box 0um 0um [um $Wc] [um $Hc]
    # FIXED_BBOX in 1/100 um: this magic (magscale 1 2) doubles the value when it saves (as in wdrv_alpha)
    property FIXED_BBOX "0 0 [expr {round($Wc*100)}] [expr {round($Hc*100)}]"
    save $name
    return [list $xbl $xg1 $xmid $xg2 $xblb $xbl2 $xge $xblb2]
}
