# sense_latch_draw.tcl: paints the isolated cross-coupled sense latch (one column pair, 5.76 x 12.40 um)
# and its DRC context. Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sense_latch_draw.tcl
# Saves sense_latch.mag and sense_latch_ctx.mag.
#
# Floorplan (bottom to top; horizontal diffusion rows, vertical poly columns shared between rows,
# mirror-symmetric about x=2.88 but for rows R and E, left half = node A / DL / Q, right half = node B / DLB / QB):
#   row R (y 0-1.40, drawn at absolute y): the head-node reset nMOS XHD (H | SAEB | VSS, W 0.42), its gate
#   contact below the diffusion on an li run to the SAEB met2 (x 4.80), H on met2 x 2.40 up to the P1 H join,
#   Q / QB met2 carried down to the bottom edge. Every row above is drawn DY = 1.40 higher (proc R below):
#   VSS rail + p-tap (y 0-0.48); SAE met1 rail (0.70-0.93) with the SAE poly bar contact under it;
#   N0 (W=0.6): VSS|SAEB|Q|B|VSS|SAE|SAEB|SAE|VSS|SAE|SAEB|SAE|VSS|A|QB|SAEB|VSS (reset, pull-down, 4-finger
#   inverter nMOS); the four SAE columns end on a poly bar under the SAE rail (contact x 2.45);
#   SAEB li track (y 2.05) joining the inverter output to the transmission-gate / reset columns;
#   N1 (W=2, lvt): DL|SAEB|A|B|S|SAE|VSS|SAE|S|A|B|SAEB|DLB  (gate nMOS, latch nMOS L 0.35, tail);
#   n/p gap: S join (li), B and A gate contacts, cross-coupling met1 tracks (B y 4.66, A y 5.11),
#   poly bars joining the latch columns to the output pMOS columns; n-well from y 5.0;
#   P1 (W=1.5, lvt): DL|SAE|A|B|H|B|Q  QB|A|H|A|B|SAE|DLB  (gate pMOS, latch pMOS, output pMOS);
#   SAE li track (y 7.69), SAEB li track (y 8.03) with the head poly bar contact;
#   P0 (W=1.2): SAEB|SAE|VDD|SAEB|H|SAEB|VDD|SAEB|H|SAEB|VDD|SAE|SAEB  (inverter pMOS, 4-finger head);
#   VDD rail + n-tap; row E (lvt pMOS, 3 fingers of W 1): DL|PCHB|DLB|PCHB|DL|PCHB|DLB equalizer, gates on a
#   poly bar under the PCHB met1 rail (11.80-12.10); DL contacts joined on met1 y 10.72, DLB on met1 y 11.28.
#   H reaches P0 on met1 verticals x 2.37 / 3.39 from the P1 H join.
#   met2: DL x=1.92 and DLB x=3.84 enter at the top (as colmux2 leaves them); Q x=0.48 and QB x=5.28
#   leave at the bottom; SAE x=0.96 (rail up to the SAE track), SAEB x=4.80, VSS x=2.88 (tail source
#   to the rail across the SAE rail). x=1.44 and 4.32 stay free of met2 for the SW lines.
locking disable
set here [file dirname [file normalize [info script]]]
source [file join $here .. colmux2 rp_layout.tcl]
cd $here

# every row but R is drawn DY higher than its coordinates below: R (shared with colmux2's rp_layout.tcl) is
# wrapped here; R0 paints at absolute coordinates (row R, the bottom extensions, the cell outline)
set DY 1.40
rename R R0
# R: paint one rectangle of a layer, DY higher.
proc R {layer x1 y1 x2 y2} { R0 $layer $x1 [expr {$y1+$::DY}] $x2 [expr {$y2+$::DY}] }
set Wc 5.76
set Hc 12.40
# row diffusion extents (y) and widths
set N0 {1.15 1.75}
set N1 {2.33 4.33}
set P1 {5.70 7.20}
set P0 {8.35 9.55}
# half-row segment lists, left to right (the right half is the mirror image)
set segN1 {{c 0.29} {d 0.20} {g 0.15} {c 0.36} {g 0.35} {d 0.10} {c 0.36} {g 0.15} {c 1.39} {g 0.15} {c 0.36} {d 0.10} {g 0.35} {c 0.36} {g 0.15} {d 0.20} {c 0.29}}
set segN0 {{c 0.36} {d 0.20} {g 0.15} {c 0.36} {g 0.35} {d 0.10} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.37} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {d 0.10} {g 0.35} {c 0.36} {g 0.15} {d 0.20} {c 0.36}}
set segP1L {{c 0.29} {g 0.35} {c 0.36} {g 0.35} {d 0.10} {c 0.36} {g 0.35} {c 0.36}}
set segP1R {{c 0.36} {g 0.35} {c 0.36} {d 0.10} {g 0.35} {c 0.36} {g 0.35} {c 0.29}}
set segP0 {{c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36}}

# mid: centre of a y range {a b}.
proc mid {r} { return [expr {([lindex $r 0]+[lindex $r 1])/2.0}] }
# wid: width of a y range {a b}.
proc wid {r} { return [expr {[lindex $r 1]-[lindex $r 0]}] }
# pch: a poly contact with a horizontal pad (0.35 x 0.27 poly, 0.33 x 0.17 li) at (cx, cy).
proc pch {cx cy} { pcont $cx $cy h }
# vli: a vertical li wire 0.17 wide centred on x from y1 to y2.
proc vli {x y1 y2} { R li [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
# hli: a horizontal li wire 0.17 wide centred on y from x1 to x2.
proc hli {y x1 x2} { R li $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}] }
# hm1: a horizontal met1 wire 0.23 wide centred on y from x1 to x2.
proc hm1 {y x1 x2} { R metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }
# vm1: a vertical met1 wire 0.23 wide centred on x from y1 to y2.
proc vm1 {x y1 y2} { R metal1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2 }
# vm2: a vertical met2 wire 0.30 wide centred on x from y1 to y2.
proc vm2 {x y1 y2} { R metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
# col: a poly column from x1 to x2 between y1 and y2.
proc col {x1 x2 y1 y2} { R poly $x1 $y1 $x2 $y2 }
# lvt: re-paint the gate areas of columns {x1 x2} over a row {ya yb} as low-VT devices (n or p).
proc lvt {type row cols} {
    set t [expr {$type eq "n" ? "nfetlvt" : "pfetlvt"}]
    foreach c $cols { R $t [lindex $c 0] [lindex $row 0] [lindex $c 1] [lindex $row 1] }
}

# draw_sense_latch: paint the leaf cell.
proc draw_sense_latch {} {
    global Wc Hc N0 N1 P1 P0 segN1 segN0 segP1L segP1R segP0
    fresh_cell sense_latch
    # rails, taps, well
    R metal1 0 0 $Wc 0.48
    tap_row p 0.30 [expr {$Wc-0.30}] 0.24
    R metal1 0 0.70 $Wc 0.93
    R nwell 0 5.00 $Wc $Hc
    R metal1 0 9.75 $Wc 10.23
    tap_row n 0.30 [expr {$Wc-0.30}] 9.99

    # diffusion rows (N0 from x 0.155; N1, P1 from 0.225 so that P1 keeps 0.18 inside the n-well edge)
    strip n h [mid $N0] 0.155 [wid $N0] $segN0
    strip n h [mid $N1] 0.225 [wid $N1] $segN1
    strip p h [mid $P1] 0.225 [wid $P1] $segP1L
    strip p h [mid $P1] 3.015 [wid $P1] $segP1R
    strip p h [mid $P0] 1.17 [wid $P0] $segP0

    # poly columns (x ranges), mirrored about 2.88
    # transmission-gate / reset columns (SAEB) through N0 and N1, contact on the SAEB track y 2.05
    foreach c {{0.715 0.865} {4.895 5.045}} {
        lassign $c a b
        col $a $b 1.02 4.46
        pch [expr {($a+$b)/2}] 2.05
    }
    # latch columns B (left) and A (right): N0 (pull-down), N1, P1; bars to the output columns
    col 1.225 1.575 1.02 7.33
    col 4.185 4.535 1.02 7.33
    col 2.035 2.385 5.40 7.33
    col 3.375 3.725 5.40 7.33
    R poly 1.225 5.40 2.385 5.55
    R poly 3.375 5.40 4.535 5.55
    pcont 1.40 4.66
    pcont 4.36 5.11
    # tail / inverter nMOS columns (SAE): N1 and N0, joined by a poly bar under the SAE rail
    col 2.035 2.185 0.68 4.46
    col 3.575 3.725 0.68 4.46
    col 2.545 2.695 0.68 1.88
    col 3.065 3.215 0.68 1.88
    R poly 2.035 0.68 3.725 0.95
    pch 2.45 0.815
    mcon 2.45 0.815
    # transmission-gate pMOS columns (SAE) in P1, contacts on the SAE track y 7.69
    foreach c {{0.515 0.865} {4.895 5.245}} {
        lassign $c a b
        col $a $b 5.57 7.825
        pch [expr {($a+$b)/2}] 7.69
    }
    # P0 inverter columns (SAE) down to the SAE track; four head columns (SAEB) on a bar at y 8.03
    foreach c {{1.53 1.68} {4.08 4.23}} {
        lassign $c a b
        col $a $b 7.555 9.68
        pch [expr {($a+$b)/2}] 7.69
    }
    foreach c {{2.04 2.19} {2.55 2.70} {3.06 3.21} {3.57 3.72}} { col {*}$c 7.895 9.68 }
    R poly 2.04 7.895 3.72 8.165
    pch 2.88 8.03

    # low-VT gates: all of N1 and P1
    lvt n $N1 {{0.715 0.865} {1.225 1.575} {2.035 2.185} {3.575 3.725} {4.185 4.535} {4.895 5.045}}
    lvt p $P1 {{0.515 0.865} {1.225 1.575} {2.035 2.385} {3.375 3.725} {4.185 4.535} {4.895 5.245}}

    # --- N0 wiring: VSS contacts down to the tap row; Q/QB to the output met2 lines; SAEB up
    foreach x {1.855 2.88 3.905} { vli $x 0.24 [mid $N0] }
    # the end contacts jog onto a tap contact column (x 0.67 / 5.09) so the li covers the tap contact
    foreach {x xt} {0.335 0.67 5.425 5.09} {
        vli $x 0.515 [mid $N0]
        hli 0.60 [expr {min($x,$xt)-0.085}] [expr {max($x,$xt)+0.085}]
        vli $xt 0.24 0.60
    }
    foreach {x xo} {1.045 0.48 4.715 5.28} {
        mcon $x [mid $N0]
        hm1 [mid $N0] [expr {min($x,$xo)-0.16}] [expr {max($x,$xo)+0.16}]
        via1 $xo [mid $N0]
    }
    vli 2.365 [mid $N0] 2.05 ; vli 3.395 [mid $N0] 2.05
    # SAEB track y 2.05: gate/reset columns, inverter output, SAEB met2 (x 4.80)
    hli 2.05 0.525 5.235
    mcon 4.80 2.05 ; via1 4.80 2.05
    vm2 4.80 2.05 8.03
    # --- N1 wiring: tail source (centre VSS) to the rail via met2 x 2.88
    mcon 2.88 [mid $N1] ; via1 2.88 [mid $N1]
    vm2 2.88 0.24 [mid $N1] ; via1 2.88 0.24
    # S join (li, y 4.60)
    vli 1.855 [mid $N1] 4.60 ; vli 3.905 [mid $N1] 4.60
    hli 4.60 1.77 3.99
    # nodes A (x 1.045) and B (x 4.715): li from N1 to P1; DL / DLB (x 0.37 / 5.39) likewise
    foreach x {0.37 1.045 4.715 5.39} { vli $x [mid $N1] [mid $P1] }
    # cross-coupling: gate B (1.40, 4.66) -> node B; gate A (4.36, 5.11) -> node A
    mcon 1.40 4.66 ; mcon 4.715 4.66 ; hm1 4.66 1.255 4.86
    mcon 4.36 5.11 ; mcon 1.045 5.11 ; hm1 5.11 0.90 4.505
    # --- P1 wiring: Q / QB to the output met2 lines (y 5.95), DL / DLB to their met2 (y 6.45), H join (y 6.95)
    foreach {x xo} {2.565 0.48 3.195 5.28} {
        mcon $x 5.95
        hm1 5.95 [expr {min($x,$xo)-0.16}] [expr {max($x,$xo)+0.16}]
        via1 $xo 5.95
        vm2 $xo 0 5.95
    }
    foreach {x xo} {0.37 1.92 5.39 3.84} {
        mcon $x 6.45
        hm1 6.45 [expr {min($x,$xo)-0.16}] [expr {max($x,$xo)+0.16}]
        via1 $xo 6.45
        vm2 $xo 6.45 $Hc
    }
    mcon 1.855 6.95 ; mcon 3.905 6.95 ; hm1 6.95 1.71 4.05
    foreach x {2.37 3.39} { vm1 $x 6.95 [mid $P0] ; mcon $x [mid $P0] }
    # --- SAE track y 7.69 (gate pMOS, inverter pMOS gates) fed by met2 x 0.96 from the SAE rail
    hli 7.69 0.525 5.235
    mcon 0.96 7.69 ; via1 0.96 7.69
    vm2 0.96 0.815 7.69 ; via1 0.96 0.815
    # --- SAEB track y 8.03 (head bar, inverter outputs in P0, SAEB met2)
    hli 8.03 1.265 4.885
    mcon 4.80 8.03 ; via1 4.80 8.03
    vli 1.35 8.03 [mid $P0] ; vli 4.41 8.03 [mid $P0]
    # P0 VDD contacts to the tap row
    foreach x {1.86 2.88 3.90} { vli $x [mid $P0] 9.99 }

    # --- row E above the VDD rail: data-line equalizer (lvt pMOS, gate PCHB), DL / DLB onto their met2 lines
    # (x 1.92 / 3.84), gate contact on the PCHB rail (y 11.80-12.10)
    # three fingers (W 1 each, L 0.35) DL|g|DLB|g|DL|g|DLB from x 1.635: contacts at 1.815 / 3.235 (DL) and
    # 2.525 / 3.945 (DLB); the gates join on a poly bar (y 11.80-12.10) with its contact on the PCHB rail
    strip p h 11.00 1.635 1.00 {{c 0.36} {g 0.35} {c 0.36} {g 0.35} {c 0.36} {g 0.35} {c 0.36}}
    foreach gx {1.995 2.705 3.415} {
        col $gx [expr {$gx+0.35}] 10.37 12.10
        R pfetlvt $gx 10.50 [expr {$gx+0.35}] 11.50
    }
    R poly 1.995 11.80 3.765 12.10
    pcont 2.88 11.95 v
    mcon 2.88 11.95
    foreach x {1.815 3.235} { mcon $x 10.72 }
    hm1 10.72 1.655 3.395 ; via1 1.92 10.72
    foreach x {2.525 3.945} { mcon $x 11.28 }
    hm1 11.28 2.365 4.105 ; via1 3.84 11.28
    R metal1 0 11.80 $Wc 12.10

    # --- row R (absolute y): head-node reset XHD, H contact x 2.40 | SAEB gate 2.58-2.73 | VSS contact 2.91,
    # diffusion y 0.55-0.97 (W 0.42); the VSS contact reaches the p-tap row (y DY+0.24) on li
    set dy $::DY
    set ::DY 0
    strip n h 0.76 2.22 0.42 {{c 0.36} {g 0.15} {c 0.36}}
    col 2.58 2.73 0.12 1.10
    pcont 2.655 0.25 h
    hli 0.25 2.57 4.80
    mcon 4.80 0.25 ; via1 4.80 0.25
    vm2 4.80 0.25 [expr {2.05+$dy}]
    mcon 2.40 0.76 ; via1 2.40 0.76
    vm2 2.40 0.76 [expr {6.95+$dy}] ; via1 2.40 [expr {6.95+$dy}]
    vli 2.91 0.76 [expr {0.24+$dy}]
    foreach x {0.48 5.28} { vm2 $x 0 [expr {0.10+$dy}] }
    set ::DY $dy

    # ports in schematic order: DL DLB SAE PCHB Q QB VDD VSS
    pin DL 1 metal2 1.77 [expr {$Hc-0.30}] 2.07 $Hc
    pin DLB 2 metal2 3.69 [expr {$Hc-0.30}] 3.99 $Hc
    pin SAE 3 metal1 0 0.70 0.30 0.93
    pin PCHB 4 metal1 0 11.80 0.30 12.10
    # Q / QB at the cell's bottom edge (absolute y), where the tile takes them
    set ::DY 0
    pin Q 5 metal2 0.33 0 0.63 0.30
    pin QB 6 metal2 5.13 0 5.43 0.30
    set ::DY $dy
    pin VDD 7 metal1 0 9.75 0.30 10.23
    pin VSS 8 metal1 0 0 0.30 0.48
    R0 comment 0 0 $Wc [expr {$Hc+$::DY}]
    # FIXED_BBOX in 1/100 um: this magic (magscale 1 2) doubles the value when it saves (as in wdrv_alpha)
    property FIXED_BBOX "0 0 [expr {round($Wc*100)}] [expr {round(($Hc+$::DY)*100)}]"
    save sense_latch
}

# draw_ctx: two abutting latches (as tiled along the row) for the tap and spacing rules.
proc draw_ctx {} {
    global Wc
    fresh_cell sense_latch_ctx
    foreach i {0 1} {
        box [f3 [expr {$i*$Wc}]] 0um [f3 [expr {$i*$Wc}]] 0um
        getcell sense_latch
    }
    save sense_latch_ctx
}

draw_sense_latch
draw_ctx
quit -noprompt
