# sense_latch_draw.tcl: paints the StrongARM sense latch (one column pair, 5.76 um wide) and its
# DRC context. Run from cells/sense_latch/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sense_latch_draw.tcl
# Saves sense_latch.mag and sense_latch_ctx.mag.
#
# Floorplan (bottom to top; horizontal diffusion strips, vertical poly gates, mirror-symmetric about x=2.88):
#   VSS rail + substrate tap; SAE met1 rail; tail strip VSS|SAE|T|SAE|VSS (2 x W=1.5);
#   DL/DLB gate contacts; main nMOS strip ON|OP|X|DL|T|DLB|Y|ON|OP (W=2, inputs L=0.5);
#   cross-coupling contacts and routes (n-well edge); pMOS strip ON|OP|VDD|ON|OP (W=1);
#   precharge pMOS strip ON|SAE|VDD|SAE|OP (W=0.6); SAE poly bar; VDD rail + well tap.
#   Output inverters Q=inv(ON) at the left edge and QB=inv(OP) at the right edge.
#   met2: DL x=1.92 and DLB x=3.84 enter at the top edge (as colmux2 leaves them);
#   Q x=0.48 and QB x=5.28 leave at the bottom edge; SAE met2 x=0.96 joins the bottom rail to the
#   precharge gates; x=1.44 and 4.32 stay free of met2 for the SW lines.
set here [file dirname [file normalize [info script]]]
source [file join $here .. colmux2 rp_layout.tcl]
cd $here

set Wc 5.76
set Hc 10.40

# pstub: a poly rectangle plus a poly contact at (cx, cy) and its li pad.
proc pstub {x1 y1 x2 y2 cx cy} {
    R poly $x1 $y1 $x2 $y2
    C polycont $cx $cy
    R li [expr {$cx-0.085}] [expr {$cy-0.17}] [expr {$cx+0.085}] [expr {$cy+0.17}]
}

# draw_sense_latch: paint the leaf cell.
proc draw_sense_latch {} {
    global Wc Hc
    fresh_cell sense_latch
    # rails, taps, well
    R metal1 0 0 $Wc 0.48
    tap_row p 0.30 [expr {$Wc-0.30}] 0.24
    R metal1 0 0.70 $Wc 0.93
    R nwell 0 6.40 $Wc $Hc
    R metal1 0 9.75 $Wc 10.23
    tap_row n 0.30 [expr {$Wc-0.30}] 9.99

    # tail: VSS | SAE | T | SAE | VSS, W=1.5, y 1.35..2.85
    strip n h 2.10 2.19 1.5 {{c 0.36} {g 0.15} {c 0.36} {g 0.15} {c 0.36}}
    R poly 2.55 0.94 2.70 1.35 ; R poly 3.06 0.94 3.21 1.35
    pstub 2.55 0.94 3.21 1.22 2.88 1.075
    R li 2.795 0.815 2.965 1.075 ; mcon 2.88 0.815
    foreach x {2.37 3.39} { R li [expr {$x-0.085}] 0.24 [expr {$x+0.085}] 2.10 }

    # main nMOS strip, W=2, y 3.70..5.70
    strip n h 4.70 1.44 2.0 {{c 0.36} {g 0.15} {d 0.25} {g 0.50} {c 0.36} {g 0.50} {d 0.25} {g 0.15} {c 0.36}}
    # T join (tail centre contact to main strip centre contact)
    R li 2.795 2.10 2.965 4.70
    # DL / DLB gate contacts below the strip, to met1 and the met2 data lines
    pstub 2.20 3.225 2.47 3.70 2.335 3.40
    pstub 3.29 3.225 3.56 3.70 3.425 3.40
    mcon 2.335 3.40 ; mcon 3.425 3.40
    R metal1 1.76 3.24 2.48 3.56 ; via1 1.92 3.40
    R metal1 3.28 3.24 4.00 3.56 ; via1 3.84 3.40
    R metal2 1.77 3.40 2.07 $Hc
    R metal2 3.69 3.40 3.99 $Hc

    # cross-coupled pMOS strip, W=1, y 6.95..7.95; precharge strip, W=0.6, y 8.45..9.05
    set pseg {{c 0.36} {g 0.15} {d 0.75} {c 0.36} {d 0.75} {g 0.15} {c 0.36}}
    strip p h 7.45 1.44 1.0 $pseg
    strip p h 8.75 1.44 0.6 $pseg
    # OP gate line (x 1.80..1.95) and ON gate line (x 3.81..3.96) from the n strip to the p strip
    R poly 1.80 5.70 1.95 6.95 ; R poly 3.81 5.70 3.96 6.95
    pstub 1.80 6.05 2.20 6.35 2.03 6.20
    pstub 3.56 6.45 3.96 6.75 3.73 6.60
    # ON node: li at x=1.62 joins n, p and precharge contacts; OP node: li at x=4.14
    R li 1.535 4.70 1.705 8.75
    R li 4.055 4.70 4.225 8.75
    # OP -> gate of M3/M5 (met1 at y=6.20); ON -> gate of M4/M6 (met1 at y=6.60)
    mcon 2.03 6.20 ; mcon 4.14 6.20 ; R metal1 1.885 6.085 4.285 6.315
    mcon 1.62 6.60 ; mcon 3.73 6.60 ; R metal1 1.475 6.485 3.875 6.715
    # VDD: li at x=2.88 from the p strip through the precharge strip to the tap row
    R li 2.795 7.45 2.965 9.99
    # precharge gates: poly bar above the strip, contact, met1 to the SAE met2 line at x=0.96
    R poly 1.80 9.05 1.95 9.52 ; R poly 3.81 9.05 3.96 9.52
    pstub 1.80 9.22 3.96 9.52 2.30 9.37
    mcon 2.30 9.37 ; R metal1 0.80 9.21 2.445 9.53 ; via1 0.96 9.37
    via1 0.96 0.815 ; R metal2 0.81 0.815 1.11 9.37

    # output inverters: left Q = inv(ON), right QB = inv(OP)
    foreach side {L R} {
        if {$side eq "L"} { set m 0 } else { set m 1 }
        # mx: mirror x about the cell centre for the right side
        set mx [list apply {{m x} { expr {$m ? 5.76 - $x : $x} }} $m]
        set xq  [{*}$mx 0.38]
        set xs  [{*}$mx 0.89]
        set xg1 [{*}$mx 0.56]; set xg2 [{*}$mx 0.71]
        set x0  [expr {min([{*}$mx 0.20], [{*}$mx 1.07])}]
        set seg {{c 0.36} {g 0.15} {c 0.36}}
        strip n h 4.70 $x0 0.5 $seg
        strip p h 7.45 $x0 1.0 $seg
        R poly $xg1 4.45 $xg2 6.95
        set xc [{*}$mx 0.88]
        pstub $xg1 6.05 [{*}$mx 1.05] 6.35 $xc 6.20
        # input li from the gate contact to the ON (OP) node li
        set xn [expr {$m ? 4.14 : 1.62}]
        R li $xc 6.115 $xn 6.285
        # supply li: n source down to the VSS tap row, p source up to the VDD tap row
        R li [expr {$xs-0.085}] 0.24 [expr {$xs+0.085}] 4.70
        R li [expr {$xs-0.085}] 7.45 [expr {$xs+0.085}] 9.99
        # output li joins n and p drains, mcon + via1 onto the output met2 line
        R li [expr {$xq-0.085}] 4.70 [expr {$xq+0.085}] 7.45
        set xo [expr {$m ? 5.28 : 0.48}]
        mcon $xq 5.00
        R metal1 [expr {min($xq,$xo)-0.16}] 4.84 [expr {max($xq,$xo)+0.16}] 5.16
        via1 $xo 5.00
        R metal2 [expr {$xo-0.15}] 0 [expr {$xo+0.15}] 5.00
    }

    # ports in schematic order: DL DLB SAE Q QB VDD VSS
    pin DL 1 metal2 1.77 [expr {$Hc-0.30}] 2.07 $Hc
    pin DLB 2 metal2 3.69 [expr {$Hc-0.30}] 3.99 $Hc
    pin SAE 3 metal1 0 0.70 0.30 0.93
    pin Q 4 metal2 0.33 0 0.63 0.30
    pin QB 5 metal2 5.13 0 5.43 0.30
    pin VDD 6 metal1 0 9.75 0.30 10.23
    pin VSS 7 metal1 0 0 0.30 0.48
    R comment 0 0 $Wc $Hc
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
