# row_decoder_draw.tcl: paints rowdec_inv, rowdec_slice and the 16-row row_decoder (its own DRC context: taps in every leaf).
# Row template (H = 3.09 um, the bitcell row pitch, set in layout_lib.tcl): VSS met1 rail y 0..0.17, VDD rail H-0.17..H,
# ndiff y 0.45..1.10 (W 0.65), pdiff y 1.80..2.70 (W 0.90), n-well y >= 1.45, poly contacts in the gap at
# y = 1.45, met1 tracks y = 0.53 (OPEN), 0.98 (PB / AB), 1.45 (PA / A), 1.90 (WLEN), 2.35 (local).
# Contact columns sit at x = 0.36 + 0.72 k, gates at x = 0.72 (k + 1) (centres).
set here [file dirname [file normalize [info script]]]
source [file join $here .. ssw_delay layout_lib.tcl]

# fet_gate: vertical gate k across both strips (nmos and pmos) with its poly contact in the gap when pc=1.
proc fet_gate {k {pc 1} {nmos 1} {pmos 1}} {
    set x [gx $k]
    set y0 [expr {$nmos ? $::NY0-0.13 : $::GAPY-0.1}]
    set y1 [expr {$pmos ? $::PY1+0.13 : $::GAPY+0.1}]
    r poly [expr {$x-0.075}] $y0 [expr {$x+0.075}] $y1
    if {$pc} { pcon $x $::GAPY }
}

# gate_li: li from the poly contact of gate k to track y, ending in an mcon on that track.
proc gate_li {k y} {
    set x [gx $k]
    vwire li $x $::GAPY $y 0.17
    mcon $x $y
}

# ---------------------------------------------------------------- rowdec_inv
newcell rowdec_inv
set W 2.20
rails $W
taps 1.75
r ndiff 0.215 $NY0 1.225 $NY1
r pdiff 0.215 $PY0 1.225 $PY1
dcon ndiffc [cx 0] $NY0 $NY1
dcon pdiffc [cx 0] $PY0 $PY1
dcon ndiffc [cx 1] $NY0 $NY1
dcon pdiffc [cx 1] $PY0 $PY1
railcon [cx 1] 1
railcon [cx 1] 0
fet_gate 0
vwire li [cx 0] [expr {$NY1-0.2}] [expr {$PY0+0.2}] 0.17
# input A on track 3 (mcon on the poly contact), output AB on track 2; both leave at the right edge
mcon [gx 0] $T3
hwire m1 [gx 0] $W $T3 0.2
mcon [cx 0] $T2
hwire m1 [cx 0] $W $T2 0.2
pin A  m1 1 [expr {$W-0.2}] [expr {$T3-0.1}] $W [expr {$T3+0.1}]
pin AB m1 2 [expr {$W-0.2}] [expr {$T2-0.1}] $W [expr {$T2+0.1}]
pin VDD m1 3 0 [expr {$H-0.17}] $W $H
pin VSS m1 4 0 0 $W 0.17
save rowdec_inv

# ---------------------------------------------------------------- rowdec_slice
newcell rowdec_slice
set W 8.00
rails $W
taps 7.55
# SW NAND3 + WL NAND3 share one diff strip (c0..c6); the driver has its own strip (c7..c9)
r ndiff [expr {[cx 0]-0.145}] $NY0 [expr {[cx 6]+0.145}] $NY1
r pdiff [expr {[cx 0]-0.145}] $PY0 [expr {[cx 6]+0.145}] $PY1
r ndiff [expr {[cx 7]-0.145}] $NY0 [expr {[cx 9]+0.145}] $NY1
r pdiff [expr {[cx 7]-0.145}] $PY0 [expr {[cx 9]+0.145}] $PY1
foreach k {0 3 6 7 8 9} { dcon ndiffc [cx $k] $NY0 $NY1 }
foreach k {0 1 2 3 4 5 6 7 8 9} { dcon pdiffc [cx $k] $PY0 $PY1 }
foreach k {3 7 9} { railcon [cx $k] 1 }
foreach k {1 3 5 7 9} { railcon [cx $k] 0 }
# gates: g0 OPEN, g1 PB, g2 PA, g3 PA, g4 PB, g5 WLEN, g7 g8 WLB (driver)
foreach k {0 1 4 5 7} { fet_gate $k }
foreach k {2 3 8} { fet_gate $k 0 }
# PA: poly bar joining g2 and g3 with one contact at x = cx 3
r poly [expr {[gx 2]-0.075}] [expr {$GAPY-0.165}] [expr {[gx 3]+0.075}] [expr {$GAPY+0.165}]
pcon [cx 3] $GAPY
# driver: poly bar joining g7 and g8
r poly [expr {[gx 7]-0.075}] [expr {$GAPY-0.075}] [expr {[gx 8]+0.075}] [expr {$GAPY+0.075}]
# SW: nmos c0 to pmos c0 by li, pmos c0 and c2 by met1 (track 5), then met2 to the right edge, down to SWY
vwire li [cx 0] [expr {$NY1-0.2}] [expr {$PY0+0.2}] 0.17
mcon [cx 0] $T5; mcon [cx 2] $T5
hwire m1 [cx 0] [cx 2] $T5 0.2
via1 [cx 1] $T5
hwire m2 [cx 1] [expr {$W-0.2}] $T5 0.3
vwire m2 [expr {$W-0.2}] $T5 $SWY 0.3
via1 [expr {$W-0.2}] $SWY
hwire m1 [expr {$W-0.36}] $W $SWY 0.2
# WLB: nmos c6 to pmos c6 by li, li across the gap to the driver's poly contact, pmos c4 to c6 by met1
vwire li [cx 6] [expr {$NY1-0.2}] [expr {$PY0+0.2}] 0.17
hwire li [cx 6] [gx 7] $GAPY 0.17
mcon [cx 4] $T5; mcon [cx 6] $T5
hwire m1 [cx 4] [cx 6] $T5 0.2
# WL: driver output c8 (li through the gap), met1 to the right edge at WLY
vwire li [cx 8] [expr {$NY1-0.2}] [expr {$PY0+0.2}] 0.17
mcon [cx 8] $WLY
hwire m1 [cx 8] $W $WLY 0.2
# inputs from the left edge: OPEN track 1, PB track 2 (g1 and g4), PA track 3, WLEN track 4
gate_li 0 $T1
hwire m1 0 [gx 0] $T1 0.2
gate_li 1 $T2; gate_li 4 $T2
hwire m1 0 [gx 4] $T2 0.2
mcon [cx 3] $T3
hwire m1 0 [cx 3] $T3 0.2
gate_li 5 $T4
hwire m1 0 [gx 5] $T4 0.2
pin PA   m1 1 0 [expr {$T3-0.1}] 0.2 [expr {$T3+0.1}]
pin PB   m1 2 0 [expr {$T2-0.1}] 0.2 [expr {$T2+0.1}]
pin WLEN m1 3 0 [expr {$T4-0.1}] 0.2 [expr {$T4+0.1}]
pin OPEN m1 4 0 [expr {$T1-0.1}] 0.2 [expr {$T1+0.1}]
pin WL   m1 5 [expr {$W-0.2}] [expr {$WLY-0.1}] $W [expr {$WLY+0.1}]
pin SW   m1 6 [expr {$W-0.2}] [expr {$SWY-0.1}] $W [expr {$SWY+0.1}]
pin VDD  m1 7 0 [expr {$H-0.17}] $W $H
pin VSS  m1 8 0 0 $W 0.17
save rowdec_slice

# place: instance of cell with its origin at (dx,dy); flipped in y about its row (y -> H - y) when flip=1.
proc place {cell dx dy {flip 0}} {
    lassign [cellbbox $cell] bx0 by0 bx1 by1
    box 0um 0um 0um 0um
    getcell $cell
    if {$flip} { upsidedown }
    set ly [expr {$flip ? $dy + $::H - $by1 : $dy + $by0}]
    move to [um [expr {$dx + $bx0}]] [um $ly]
}

# cellbbox: bounding box {x0 y0 x1 y1} in um of a saved cell (reloads the current edit cell after).
proc cellbbox {cell} {
    set cur [cellname list self]
    load $cell -silent
    select top cell
    set bb [lmap v [box values] {expr {$v/200.0}}]
    load $cur -silent
    return $bb
}

# ---------------------------------------------------------------- row_decoder (16 rows assembled)
# Columns (x): field 1 (address buses A0..A3, A0B..A3B, met2), column P (rows 0..7: predecoder
# rowdec_slice PA0..3, PB0..3 with WLEN tied high and OPEN tied low; rows 8..11: rowdec_inv for A0..A3,
# mirrored in x so their stubs face field 1), field 2 (buses PB0..3, PA0..3, WLEN, OPEN), column R
# (16 rowdec_slice rows, WL / SW outputs at the right edge, facing the array). Odd rows are mirrored in y.

# rowy: parent y of local y in row r (odd rows mirrored about their lower edge).
proc rowy {r y} { return [expr {$r % 2 ? $::H*$r + $::H - $y : $::H*$r + $y}] }

# stub: met1 stub in row r at local track y from x0 to the bus at xb, with a via1 on the bus.
proc stub {r y x0 xb} {
    set Y [rowy $r $y]
    hwire m1 $x0 $xb $Y 0.2
    via1 $xb $Y
}

# jog: met1 from local track y of row r to the rail at local yr, at x.
proc jog {r y yr x} { vwire m1 $x [rowy $r $y] [rowy $r $yr] 0.2 }

# place_xflip: instance mirrored in x occupying [dx, dx+w] (w = cell width), optionally mirrored in y.
proc place_xflip {cell dx dy w {flip 0}} {
    lassign [cellbbox $cell] bx0 by0 bx1 by1
    box 0um 0um 0um 0um
    getcell $cell
    sideways
    if {$flip} { upsidedown }
    set ly [expr {$flip ? $dy + $::H - $by1 : $dy + $by0}]
    move to [um [expr {$dx + $w - $bx1}]] [um $ly]
}

newcell row_decoder
set NR 16
set XP 5.6; set WS 8.0; set WI 2.2
set XR 20.2
set YTOP [expr {$H*$NR}]
# bus x positions
for {set i 0} {$i < 4} {incr i} {
    set BX(A$i)  [expr {0.5 + 0.6*$i}]
    set BX(A${i}B) [expr {2.9 + 0.6*$i}]
    set BX(PB$i) [expr {14.2 + 0.6*$i}]
    set BX(PA$i) [expr {16.6 + 0.6*$i}]
}
set BX(WLEN) 19.0; set BX(OPEN) 19.6
foreach {n x} [array get BX] { vwire m2 $x -0.6 $YTOP 0.3 }
# rails across the whole width at every row boundary (VSS at even boundaries, VDD at odd)
# (pitch H) and the vertical met2 straps that join them: VSS at x = -1.1, VDD at x = -0.5
for {set b 0} {$b <= $NR} {incr b} {
    r m1 -1.4 [expr {$H*$b-0.17}] [expr {$XR+$WS}] [expr {$H*$b+0.17}]
    via1 [expr {$b % 2 ? -0.5 : -1.1}] [expr {$H*$b}]
}
vwire m2 -1.1 -0.2 $YTOP 0.3
vwire m2 -0.5 -0.2 $YTOP 0.3
# lit: address bus of bit b for value v (1 = true, 0 = complement)
proc lit {b v} { return [expr {$v ? "A$b" : "A${b}B"}] }
# column P: predecoder rows 0..7
for {set k 0} {$k < 4} {incr k} {
    foreach {r pa pb out} [list $k [lit 0 [expr {$k&1}]] [lit 1 [expr {$k>>1}]] PA$k \
                                [expr {$k+4}] [lit 2 [expr {$k&1}]] [lit 3 [expr {$k>>1}]] PB$k] {
        place rowdec_slice $XP [expr {$H*$r}] [expr {$r % 2}]
        stub $r $T3 $XP $BX($pa)
        stub $r $T2 $XP $BX($pb)
        # OPEN input tied low (to VSS rail), WLEN input tied high (to VDD rail)
        hwire m1 [expr {$XP-0.35}] $XP [rowy $r $T1] 0.2
        jog $r $T1 0.0 [expr {$XP-0.25}]
        hwire m1 [expr {$XP-0.35}] $XP [rowy $r $T4] 0.2
        jog $r $T4 $H [expr {$XP-0.25}]
        stub $r $WLY [expr {$XP+$WS}] $BX($out)
    }
}
# column P: address inverters rows 8..11 (mirrored in x: A and AB stubs face field 1)
for {set i 0} {$i < 4} {incr i} {
    set r [expr {8+$i}]
    place_xflip rowdec_inv [expr {$XP}] [expr {$H*$r}] $WI [expr {$r % 2}]
    stub $r $T3 $XP $BX(A$i)
    stub $r $T2 $XP $BX(A${i}B)
}
# column R: the 16 word-line rows
for {set r 0} {$r < $NR} {incr r} {
    place rowdec_slice $XR [expr {$H*$r}] [expr {$r % 2}]
    stub $r $T3 $XR $BX(PA[expr {$r%4}])
    stub $r $T2 $XR $BX(PB[expr {$r/4}])
    stub $r $T4 $XR $BX(WLEN)
    stub $r $T1 $XR $BX(OPEN)
    if {$r < 4} {
        # rows 0..3: the predecoder output PA<r> and this row's PA input land on the same bus: merge the vias
        set x $BX(PA$r); set ya [rowy $r $T3]; set yb [rowy $r $WLY]
        r m1 [expr {$x-0.16}] [expr {min($ya,$yb)}] [expr {$x+0.16}] [expr {max($ya,$yb)}]
        r m2 [expr {$x-0.16}] [expr {min($ya,$yb)}] [expr {$x+0.16}] [expr {max($ya,$yb)}]
    }
}
# ports in schematic order: A0..A3 WLEN OPEN WL0..15 SW0..15 VDD VSS
set idx 1
foreach n {A0 A1 A2 A3 WLEN OPEN} {
    set x $BX($n)
    pin $n m2 $idx [expr {$x-0.15}] -0.6 [expr {$x+0.15}] -0.3
    incr idx
}
foreach kind {WL SW} ly [list $WLY $SWY] {
    for {set r 0} {$r < $NR} {incr r} {
        set Y [rowy $r $ly]
        set x1 [expr {$XR+$WS}]
        r m1 [expr {$x1-0.3}] [expr {$Y-0.1}] $x1 [expr {$Y+0.1}]
        pin $kind$r m1 $idx [expr {$x1-0.3}] [expr {$Y-0.1}] $x1 [expr {$Y+0.1}]
        incr idx
    }
}
pin VDD m1 $idx -1.4 [expr {$H-0.17}] [expr {$XR+$WS}] [expr {$H+0.17}]; incr idx
pin VSS m1 $idx -1.4 -0.17 [expr {$XR+$WS}] 0.17
save row_decoder
quit -noprompt
