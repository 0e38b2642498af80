# tile.tcl: places the hand-drawn leaf cells into the low-swing test tile (N x N array of bitcell_ls,
# one full-swing baseline column, column periphery, row decoder, switch/word-line timer, analog mux)
# and paints the routing, taps and straps. Writes build/tile/tile.mag and build/tile/tile.gds (size 16;
# other sizes write build/tile/tile_N.mag/.gds, DRC only: the schematic generator and decoder stop at 16 rows).
#   tclsh tile/tile.tcl [-size 16]        (re-runs itself inside Magic)
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tile/tile.tcl
#        (size from the environment variable TILE_SIZE, default 16)
# Floorplan (x to the right, y up; um):
#   left: row_decoder (+ ssw_delay under it), a routing channel that jogs each row's WL/SW from the
#   decoder's row pitch to the bitcell pitch (both read from the .mag labels), the VDD/VSS/VDDA/PCH straps;
#   then the array with a bitcell_tap column every 8 bit columns and at both edges; then a gap and the
#   baseline column with its own tap column and VDDAX strap.
#   Above the array: amux_pad row. Below: precharge, write driver, column mux, sense latch rows.

# ---------------------------------------------------------------- launcher (plain tclsh)
if {[llength [info commands getcell]] == 0} {
    set here [file dirname [file normalize [info script]]]
    array set opt {-size 16}
    foreach {k v} $argv { if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }; set opt($k) $v }
    set ::env(TILE_SIZE) $opt(-size)
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $here tile.tcl] </dev/null >@stdout 2>@stderr} msg]
    if {$code} { puts stderr $msg }
    set root [file dirname $here]
    set top [expr {$opt(-size) == 16 ? "tile" : "tile_$opt(-size)"}]
    if {![file exists [file join $root build tile $top.mag]]} { puts stderr "error: $top.mag not written"; exit 1 }
    exit 0
}

set root [file normalize [file join [file dirname [info script]] ..]]
set N 16
if {[info exists ::env(TILE_SIZE)]} { set N $::env(TILE_SIZE) }
set R $N                       ;# rows = columns
set out [file join $root build tile]
file mkdir $out
foreach d [glob -type d [file join $root cells *]] { addpath $d }

# leaf_pins: dict port name -> {layer x1 y1 x2 y2} (um) read from a leaf's .mag port labels.
proc leaf_pins {cell} {
    set f [glob -nocomplain [file join $::root cells * $cell.mag]]
    if {$f eq ""} { error "no layout for leaf $cell" }
    set h [open [lindex $f 0]]; set t [read $h]; close $h
    set d [dict create]
    set last ""
    foreach line [split $t \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> l a b c e n]} {
            set last [list $n [list $l [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]]
        } elseif {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l a b c e n]} {
            set last [list $n [list $l [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]]
        } elseif {[string match "port *" $line] && $last ne ""} {
            dict set d {*}$last
            set last ""
        }
    }
    return $d
}
foreach c {precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay} {
    set LEAF($c) [leaf_pins $c]
}
# edge_nwell: y ranges (um) of a leaf's n-well rectangles that touch its left edge (x=0).
proc edge_nwell {cell} {
    set f [lindex [glob [file join $::root cells * $cell.mag]] 0]
    set h [open $f]; set t [read $h]; close $h
    set l {}; set in 0
    foreach line [split $t \n] {
        if {[string match "<< *" $line]} { set in [string equal $line "<< nwell >>"]; continue }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $a <= 0} {
            lappend l [list [expr {$b/200.0}] [expr {$d/200.0}]]
        }
    }
    return $l
}
# pinc: centre (x or y) of a leaf pin.
proc pinc {cell name axis} {
    lassign [dict get $::LEAF($cell) $name] l x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1+$x2)/2.0 : ($y1+$y2)/2.0}]
}

# ---------------------------------------------------------------- geometry constants (um)
set CW 2.88                    ;# column pitch
set WT 0.96                    ;# tap column width (bitcell_tap)
set GROUP 8                    ;# bit columns between tap columns
set GB 2.00                    ;# extra gap between the array's last tap column and the baseline column
set GP 0.80                    ;# gap between array bottom and the precharge row
set GA 0.60                    ;# gap between array top and the amux row
set H 3.09                     ;# bitcell pitch in y (read from bitcell_ls.mag when it exists)
set TRK 0.60                   ;# routing channel track pitch
set HAVE_CELL [file exists [file join $root cells bitcell_ls bitcell_ls.mag]]

# um: a coordinate rounded to the 5 nm grid, as a Magic micron string.
proc um {v} { return [format "%.3fum" [expr {round($v*200.0)/200.0}]] }

# rect: paint a layer on the box (x1,y1)-(x2,y2) in um.
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# hwire: horizontal wire of a layer from x1 to x2 centred at y with width w.
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# vwire: vertical wire of a layer from y1 to y2 centred at x with width w.
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# via1: a met1-met2 via centred at (x,y) with 0.32 pads on both metals.
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2: a met2-met3 via centred at (x,y) with 0.38 pads on both metals.
proc via2 {x y} {
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# place: an instance of cell at parent point (x,y) for the cell's origin, orientation orient, name inst.
proc place {cell inst x y {orient 0}} {
    select clear
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $inst
    select clear
}

# pin: a port label on a layer over the box (paints the layer there so the label sits on own paint).
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    set i [lsearch -exact $::PIN_ORDER $name]
    if {$i < 0} { error "pin $name is not a tile pin" }
    port make [expr {$i+1}]
    lappend ::PINS $name
}

# ---------------------------------------------------------------- bitcell geometry
# bitcell_info: row pitch H and the (centre y, width) of WL and SW from bitcell_ls.mag port labels
# (PINMAP values until the layout exists); tap column width WT from bitcell_tap.mag.
proc bitcell_info {} {
    global H HAVE_CELL BC WT
    set BC(WL) {2.69 0.23}; set BC(SW) {0.37 0.23}
    if {!$HAVE_CELL} { return }
    set p [leaf_pins bitcell_ls]
    set H [lindex [dict get $p BL] 4]
    foreach k {WL SW} {
        lassign [dict get $p $k] l x1 y1 x2 y2
        set BC($k) [list [expr {($y1+$y2)/2.0}] [expr {$y2-$y1}]]
    }
    set WT [lindex [dict get [leaf_pins bitcell_tap] VDD] 3]
}

# ---------------------------------------------------------------- x positions
# colx: lower-left x of bit column c (a tap column precedes every group of GROUP columns).
proc colx {c} { global XA0 CW WT GROUP; return [expr {$XA0 + $c*$CW + ($c/$GROUP)*$WT}] }
# tapxs: list of x of the tap columns inside/at the edges of the array (left edge of each).
proc tapxs {} {
    global N GROUP WT CW
    set l {}
    for {set g 0} {$g <= $N/$GROUP} {incr g} {
        if {$g == 0} { lappend l [expr {[colx 0]-$WT}] } else { lappend l [expr {[colx [expr {$g*$GROUP-1}]]+$CW}] }
    }
    return $l
}

bitcell_info
# row decoder: 16 rows; its row pitch from the WL0..WL15 labels
set DEC_ROWP [expr {([pinc row_decoder WL15 y]-[pinc row_decoder WL1 y])/14.0}]
set DEC_PITCH [expr {16*$DEC_ROWP+2.4}]   ;# y pitch of stacked row decoders (sizes above 16 rows)
set YDEC [expr {max(-0.15, $R/2*$H - ($R/2)*$DEC_ROWP - ($R/16-1)*($DEC_PITCH-16*$DEC_ROWP)/2.0)}]
# ---------------------------------------------------------------- routing channel (decoder rows -> bit rows)
# dec_y: absolute y of decoder output net (WL or SW) of row r.
proc dec_y {kind r} {
    global YDEC
    return [expr {$YDEC + ($r/16)*$::DEC_PITCH + [pinc row_decoder $kind[expr {$r % 16}] y]}]
}
# cell_y: absolute y of bitcell line (WL or SW) of row r (odd rows mirrored in y).
proc cell_y {kind r} {
    global H BC
    set local [lindex $BC($kind) 0]
    if {$r % 2} { return [expr {($r+1)*$H-$local}] }
    return [expr {$r*$H+$local}]
}
# assign_tracks: give each row net (WL, SW) a jog track in the channel: {track kind row lo hi y_dec y_stack}.
proc assign_tracks {} {
    global R BC
    set placed {}
    set nets {}
    for {set r 0} {$r < $R} {incr r} { foreach k {WL SW} { lappend nets [list $k $r [dec_y $k $r] [stack_y $k $r]] } }
    foreach n $nets {
        lassign $n k r yd yb
        set lo [expr {min($yd,$yb)-0.19}]; set hi [expr {max($yd,$yb)+0.19}]
        set ok 0
        for {set t 0} {$t < 64} {incr t} {
            set ok 1
            foreach p $placed {
                lassign $p pt k2 r2 plo phi pyd pyb
                if {$pt == $t && !($hi + 0.2 <= $plo || $lo >= $phi + 0.2)} { set ok 0; break }
            }
            if {$ok} break
        }
        if {!$ok} { error "channel: no track for $k$r" }
        lappend placed [list $t $k $r $lo $hi $yd $yb]
    }
    return $placed
}
# stack_y: y of the met3->met1 via stack of a row line: moved from the line toward the row middle so its
# met1 pad keeps 0.14 um from the VDD/VSS rail next to the line.
proc stack_y {kind r} {
    global H
    set y [cell_y $kind $r]
    set d [expr {$kind eq "WL" ? 0.29 : 0.25}]
    if {$y < $r*$H + $H/2.0} { return [expr {$y+$d}] }
    return [expr {$y-$d}]
}
# route_channel: paint each row net: met1 from the decoder, via1, met2 jog on its track, via2, met3 to
# the via stack at XSTK, via2+via1, met1 into the array (met1 and met3 horizontals never meet).
proc route_channel {placed} {
    global XTRK0 TRK XDOUT BC XSTK
    foreach p $placed {
        lassign $p t k r lo hi yd yb
        set xt [expr {$XTRK0+$t*$TRK}]
        hwire metal1 [expr {$XDOUT-0.3}] $xt $yd 0.23
        via1 $xt $yd
        vwire metal2 $xt $yd $yb 0.32
        via2 $xt $yb
        hwire metal3 $xt $XSTK $yb 0.30
        via2 $XSTK $yb
        rect via1 [expr {$XSTK-0.13}] [expr {$yb-0.13}] [expr {$XSTK+0.13}] [expr {$yb+0.13}]
        rect metal1 [expr {$XSTK-0.16}] [expr {$yb-0.13}] [expr {$XSTK+0.16}] [expr {$yb+0.13}]
        set yl [cell_y $k $r]; set w2 [expr {[lindex $BC($k) 1]/2.0}]
        rect metal1 [expr {$XSTK-0.16}] $yb [expr {$XSTK+0.16}] [expr {$yl+($yl>$yb ? $w2 : -$w2)}]
        hwire metal1 [expr {$XSTK-0.16}] [expr {[colx 0]-$::WT+0.1}] $yl [lindex $BC($k) 1]
    }
}

set TRACKS [assign_tracks]
set NTRK [expr {[tcl::mathfunc::max {*}[lmap p $TRACKS {lindex $p 0}]]+1}]
puts "channel: [llength $TRACKS] nets on $NTRK tracks"
set NT [expr {2*$R}]          ;# channel nets
set XDEC 1.4                  ;# row decoder origin x (its bbox starts at -1.4)
set XDOUT [expr {$XDEC+28.2}] ;# decoder output pin right edge
set XTRK0 [expr {$XDOUT+0.8}] ;# first jog track
set XVDD  [expr {$XTRK0+$NTRK*$TRK+0.3}]   ;# periphery VDD strap (met2)
set XVSS  [expr {$XVDD+0.9}]               ;# VSS strap (met2)
set XVDDA [expr {$XVSS+0.9}]               ;# array VDDA strap (met2, array rows only)
set XSTK  [expr {$XVDDA+0.8}]              ;# via stacks met3 -> met1 of the row lines (array rows only)
set XPCH  $XSTK                            ;# PCH strap (periphery rows only)
set XA0   [expr {$XSTK+0.8+$WT}]           ;# first bit column
set XE    [expr {[colx [expr {$N-1}]]+$CW}] ;# right edge of the array's last column
set XB    [expr {$XE+$WT+$GB}]             ;# baseline column
set YTOP  [expr {$R*$H}]

# ---------------------------------------------------------------- start the cell
set TOP [expr {$N == 16 ? "tile" : "tile_$N"}]   ;# other sizes get their own cell so tile.mag stays the 16 x 16
load $TOP -force
cellname delete $TOP
load $TOP

set PINS {}
# the tile's pin order comes from the generated schematic (tile/gen_tile_spice.tcl)
set spice [file join $out tile.spice]
if {[info exists ::env(TILE_SPICE)]} { set spice $::env(TILE_SPICE) }
if {![file exists $spice]} { exec tclsh [file join $root tile gen_tile_spice.tcl] }
set f [open $spice]; set t [read $f]; close $f
if {![regexp -line {^\.subckt tile (.*)$} $t -> PIN_ORDER]} { error "no .subckt tile in $spice" }
# the timer's input pin names as the schematic connects them (its delay code pins are named there)
set TIMER_NETS {WEN RD D0 D1}
if {[regexp -line {^XTIMER (\S+) (\S+) (\S+) (\S+) } $t -> a b c d]} { set TIMER_NETS [list $a $b $c $d] }
if {$N != 16} {
    # other sizes: the same pin names, generated here (LVS only at 16)
    set PIN_ORDER {}
    foreach p [concat {A0 A1 A2 A3} $TIMER_NETS {PCH PCHB WE0 WE1 T0 T1 CS CSB SAE}] { lappend PIN_ORDER $p }
    foreach p {D DB Q QB} { for {set k 0} {$k < $N/2} {incr k} { lappend PIN_ORDER $p$k } }
    lappend PIN_ORDER DX DBX WEX QX QBX
    foreach p {SEL SELB} { for {set k 0} {$k <= $N} {incr k} { lappend PIN_ORDER $p$k } }
    lappend PIN_ORDER PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX
}

# ---------------------------------------------------------------- periphery rows (below the array)
# leaf_height: a leaf's height (um) from its FIXED_BBOX, scaled by its known width w (some cells store the
# bbox doubled); default dflt when the cell has no FIXED_BBOX.
proc leaf_height {cell w dflt} {
    set f [lindex [glob [file join $::root cells * $cell.mag]] 0]
    set h [open $f]; set t [read $h]; close $h
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> a b c d]} { return $dflt }
    return [expr {round(($d-$b)*$w/double($c-$a)*200.0)/200.0}]
}
set HWD [leaf_height wdrv_alpha 2.88 10.4]   ;# write driver height (13.40 with the keeper row)
set HPC [leaf_height precharge_nload 2.88 7.92]  ;# precharge height (7.92 with the pMOS equalizer row)
set Y_PC  [expr {-$GP-$HPC}]
set Y_WD  [expr {$Y_PC-$HWD}]
set Y_MX  [expr {$Y_WD-7.44}]
set GS 0.40                    ;# gap between the sense latch row (n-well at its top) and the mux row (p-tap at its bottom)
set HSA [leaf_height sense_latch 5.76 13.8]  ;# sense latch height (13.80 with the head-node reset row R; from its FIXED_BBOX)
set Y_SA  [expr {$Y_MX-$GS-$HSA}]
set Y_AM  [expr {$YTOP+$GA}]

for {set c 0} {$c < $N} {incr c} {
    set x [colx $c]
    place precharge_nload XPC$c $x $Y_PC
    place wdrv_alpha XWD$c $x $Y_WD
    place amux_pad XAM$c $x $Y_AM
    if {$c % 2 == 0} {
        set k [expr {$c/2}]
        place colmux2 XMX$k $x $Y_MX
        place sense_latch XSA$k $x $Y_SA
        foreach dx {1.92 3.84} { vwire metal2 [expr {$x+$dx}] [expr {$Y_SA+$HSA-0.05}] [expr {$Y_MX+0.05}] 0.30 }
    }
}
# baseline column periphery
place precharge_pfull XPCX $XB $Y_PC
set Y_WDX [expr {$Y_WD+$HWD-5.45}]   ;# baseline driver top aligned with the row top
place wdrv_full XWDX $XB $Y_WDX
place colmux2 XMXX $XB $Y_MX
place sense_latch XSAX $XB $Y_SA
foreach dx {1.92 3.84} { vwire metal2 [expr {$XB+$dx}] [expr {$Y_SA+$HSA-0.05}] [expr {$Y_MX+0.05}] 0.30 }
place amux_pad XAMX $XB $Y_AM

# rail y ranges (relative to the cell origin) of the periphery cells, by net, from the port labels
foreach {rw cell nets} {
    pc precharge_nload {VSS VSS VDD VPCL PCH PCH PCHB PCHB}
    wd wdrv_alpha      {VSS VSS PCH PCH VDD VDD T0 T0 T1 T1}
    mx colmux2         {VSS VSS CSB CSB CS CS VDD VDD}
    sa sense_latch     {VSS VSS SAE SAE VDD VDD PCHB PCHB}
    am amux_pad        {VSS VSS PAD_BL PAD_BL PAD_BLB PAD_BLB VDD VDD}
} {
    foreach {lab net} $nets { lassign [dict get $LEAF($cell) $lab] - - a - b; set RAIL($rw,$net) [list $a $b] }
}
array set ROWY [list pc $Y_PC wd $Y_WD mx $Y_MX sa $Y_SA am $Y_AM]

# rail: paint a met1 bridge of row rw's rail net from x1 to x2.
proc rail {rw net x1 x2} {
    global RAIL ROWY
    lassign $RAIL($rw,$net) a b
    rect metal1 $x1 [expr {$ROWY($rw)+$a}] $x2 [expr {$ROWY($rw)+$b}]
}
# railc: centre y of row rw's rail net.
proc railc {rw net} { global RAIL ROWY; lassign $RAIL($rw,$net) a b; return [expr {$ROWY($rw)+($a+$b)/2.0}] }

# bridge the full-width rails across the tap-column gaps inside the array
foreach tx [lrange [tapxs] 1 end-1] {
    foreach key [array names RAIL] {
        lassign [split $key ,] rw net
        rail $rw $net [expr {$tx-0.1}] [expr {$tx+$WT+0.1}]
    }
}
# join the n-wells of neighbouring periphery cells across the tap-column gaps (same VDD; a 0.96 um gap
# would break the n-well spacing rule)
foreach tx [lrange [tapxs] 1 end-1] {
    foreach {rw cell} {am amux_pad mx colmux2 sa sense_latch wd wdrv_alpha pc precharge_nload} {
        foreach yr [edge_nwell $cell] {
            rect nwell [expr {$tx-0.1}] [expr {$ROWY($rw)+[lindex $yr 0]}] [expr {$tx+$WT+0.1}] [expr {$ROWY($rw)+[lindex $yr 1]}]
        }
    }
}
# extend the rails to the left straps and label the rail-only pins
set XL [expr {[colx 0]}]
foreach key [array names RAIL] {
    lassign [split $key ,] rw net
    set x1 [expr {$rw eq "pc" ? $XVSS-0.3 : $XVDD-0.3}]
    rail $rw $net $x1 [expr {$XL+0.1}]
}
foreach {rw net} {wd T0 wd T1 mx CS mx CSB sa SAE am PAD_BL am PAD_BLB pc VPCL} {
    lassign $RAIL($rw,$net) a b
    set x1 [expr {$rw eq "pc" ? $XVSS-0.3 : $XVDD-0.3}]
    pin $net metal1 $x1 [expr {$ROWY($rw)+$a}] [expr {$x1+0.2}] [expr {$ROWY($rw)+$b}]
}
# straps: VDD, VSS (full height, also feed the array and amux row), PCH (precharge + write driver rows)
set YBOT [expr {$Y_SA}]
set YSTOP [expr {$Y_AM+7.44}]
vwire metal2 $XVDD $YBOT $YSTOP 0.6
vwire metal2 $XVSS $YBOT $YSTOP 0.6
vwire metal2 $XPCH [expr {[railc wd PCH]-0.2}] [expr {[railc pc PCH]+0.2}] 0.4
foreach {rw net} {wd VDD mx VDD sa VDD am VDD} { via1 $XVDD [railc $rw $net] }
foreach {rw net} {pc VSS wd VSS mx VSS sa VSS am VSS} { via1 $XVSS [railc $rw $net] }
foreach {rw net} {pc PCH wd PCH} { via1 $XPCH [railc $rw $net] }
pin VDD metal2 [expr {$XVDD-0.3}] $YBOT [expr {$XVDD+0.3}] [expr {$YBOT+0.6}]
pin VSS metal2 [expr {$XVSS-0.3}] $YBOT [expr {$XVSS+0.3}] [expr {$YBOT+0.6}]
pin PCH metal2 [expr {$XPCH-0.2}] [expr {[railc wd PCH]-0.2}] [expr {$XPCH+0.2}] [expr {[railc wd PCH]+0.2}]

# ---------------------------------------------------------------- per-column signals
# write enables: WE met1 (y 7.61-7.90 in wdrv_alpha; the cell's own WE riser above it uses the same via) -> via1 at x+0.96 -> met2 -> via2 -> met3 bus
set YWE [expr {$Y_WD+7.755}]
set YB0 [expr {$Y_WD+7.00}]
set YB1 [expr {$Y_WD+6.20}]
for {set c 0} {$c < $N} {incr c} {
    set x [expr {[colx $c]+0.96}]
    set yb [expr {$c%2 ? $YB1 : $YB0}]
    via1 $x $YWE
    vwire metal2 $x $yb $YWE 0.32
    via2 $x $yb
}
foreach b {0 1} yb [list $YB0 $YB1] {
    hwire metal3 [expr {$XVDD-0.3}] [expr {[colx [expr {$N-1}]]+1.3}] $yb 0.38
    pin WE$b metal3 [expr {$XVDD-0.3}] [expr {$yb-0.19}] [expr {$XVDD+0.1}] [expr {$yb+0.19}]
}
# write data: D/DB met1 (y 9.51-9.80 / 9.96-10.25, x 0.07-2.81) joined across each pair
for {set k 0} {$k < $N/2} {incr k} {
    set xm [expr {[colx [expr {2*$k+1}]]}]
    pin D$k  metal1 [expr {$xm-0.2}] [expr {$Y_WD+9.51}] [expr {$xm+0.2}] [expr {$Y_WD+9.80}]
    pin DB$k metal1 [expr {$xm-0.2}] [expr {$Y_WD+9.96}] [expr {$xm+0.2}] [expr {$Y_WD+10.25}]
    set xs [colx [expr {2*$k}]]
    pin Q$k  metal2 [expr {$xs+0.33}] $Y_SA [expr {$xs+0.63}] [expr {$Y_SA+0.3}]
    pin QB$k metal2 [expr {$xs+5.13}] $Y_SA [expr {$xs+5.43}] [expr {$Y_SA+0.3}]
}
# analog mux selects at the top edge of the amux row
for {set c 0} {$c <= $N} {incr c} {
    set x [expr {$c < $N ? [colx $c] : $XB}]
    pin SEL$c  metal2 [expr {$x+0.81}] [expr {$Y_AM+7.14}] [expr {$x+1.11}] [expr {$Y_AM+7.44}]
    pin SELB$c metal2 [expr {$x+1.77}] [expr {$Y_AM+7.14}] [expr {$x+2.07}] [expr {$Y_AM+7.44}]
}
# bitlines through the gaps (array bottom to precharge, array top to amux)
# (painted per column in array_place; here only the baseline column below its write driver)

# ---------------------------------------------------------------- baseline column periphery wiring
# rails shared with the array periphery: VSS, VDD, SAE, PAD buses
foreach {rw net} {mx VSS mx VDD sa VSS sa VDD sa SAE sa PCHB am VSS am VDD am PAD_BL am PAD_BLB} { rail $rw $net [expr {$XE-0.1}] [expr {$XB+0.1}] }
# baseline bitlines from the write driver down to the mux's even (half-0) inputs
vwire metal2 [expr {$XB+0.48}] [expr {$Y_MX+7.3}] [expr {$Y_WDX+0.1}] 0.30
vwire metal2 [expr {$XB+2.40}] [expr {$Y_MX+7.3}] [expr {$Y_WDX+0.1}] 0.30
# the mux's odd (half-1) inputs: a dummy pair held at the baseline precharge supply VPCX (tile/README.md), met2
# up through the free area right of the baseline driver onto the precharge row's VPCX rail, extended right
set YVPX [expr {$Y_PC+0.34}]
foreach dx {3.36 5.28} {
    vwire metal2 [expr {$XB+$dx}] [expr {$Y_MX+7.3}] $YVPX 0.30
    via1 [expr {$XB+$dx}] $YVPX
}
rect metal1 [expr {$XB+2.70}] [expr {$Y_PC+0.19}] [expr {$XB+5.44}] [expr {$Y_PC+0.49}]
# baseline mux selects: CS and CSB rails bridged from the array's muxes (the even channel is on BLX when CS is
# low, i.e. in every half-0 operation, like an even low-swing column)
foreach net {CS CSB} { rail mx $net [expr {$XE-0.1}] [expr {$XB+0.1}] }
# baseline write driver VSS (y 0.19-0.49 of wdrv_full) -> met2 down to the write-driver row's VSS rail
set xwv [expr {$XB-1.8}]
rect metal1 [expr {$xwv-0.16}] [expr {$Y_WDX+0.19}] [expr {$XB+0.1}] [expr {$Y_WDX+0.49}]
rail wd VSS [expr {$XE-0.1}] [expr {$xwv+0.16}]
via1 $xwv [expr {$Y_WDX+0.34}]; vwire metal2 $xwv [railc wd VSS] [expr {$Y_WDX+0.34}] 0.32; via1 $xwv [railc wd VSS]
# baseline pins
pin DX  metal1 [expr {$XB+1.2}] [expr {$Y_WDX+4.56}] [expr {$XB+1.6}] [expr {$Y_WDX+4.85}]
pin DBX metal1 [expr {$XB+1.2}] [expr {$Y_WDX+5.01}] [expr {$XB+1.6}] [expr {$Y_WDX+5.30}]
pin WEX metal1 [expr {$XB+2.0}] [expr {$Y_WDX+2.41}] [expr {$XB+2.4}] [expr {$Y_WDX+2.70}]
pin QX  metal2 [expr {$XB+0.33}] $Y_SA [expr {$XB+0.63}] [expr {$Y_SA+0.3}]
pin QBX metal2 [expr {$XB+5.13}] $Y_SA [expr {$XB+5.43}] [expr {$Y_SA+0.3}]
# the low-swing columns' PCHB rail (pMOS equalizers) joins the baseline precharge's PCHB rail in the gap
set xpj [expr {$XE+1.5}]
rail pc PCHB [expr {$XE-0.1}] [expr {$xpj+0.16}]
via1 $xpj [railc pc PCHB]
vwire metal2 $xpj [expr {$Y_PC+2.325}] [railc pc PCHB] 0.32
via1 $xpj [expr {$Y_PC+2.325}]
rect metal1 [expr {$xpj-0.16}] [expr {$Y_PC+2.18}] [expr {$XB+0.1}] [expr {$Y_PC+2.47}]
# the sense latches' PCHB rail (data-line equalizers) rises on met2 in the gap to the precharge row's PCHB rail,
# behind a VSS met2 shield on the array side: PCHB swings full rail at the end of every precharge while the
# last column's BLB (met2, 0.33 um inside XE) is released; the bare riser at XE+0.5 coupled 1.55 fF into BLB15
# (+50 mV kick per cycle, writes of Q7 at code 0 failed at ss 1.6 V -40 C on the extracted tile). The shield is
# tied to the mux and write-driver rows' VSS rails (both bridged across the gap). Extracted BLB15-PCHB: 0.14 fF.
set xpd [expr {$XE+0.85}]
via1 $xpd [railc sa PCHB]; vwire metal2 $xpd [railc sa PCHB] [railc pc PCHB] 0.32; via1 $xpd [railc pc PCHB]
set xsh [expr {$XE+0.30}]
vwire metal2 $xsh [railc sa PCHB] [railc pc PCHB] 0.30
via1 $xsh [railc mx VSS]; via1 $xsh [railc wd VSS]
pin PCHB metal1 [expr {$XB+1.2}] [expr {$Y_PC+2.18}] [expr {$XB+1.6}] [expr {$Y_PC+2.47}]
pin VPCX metal1 [expr {$XB+1.2}] [expr {$Y_PC+0.19}] [expr {$XB+1.6}] [expr {$Y_PC+0.49}]

# ---------------------------------------------------------------- decoder and timer
for {set j 0} {$j < $R/16} {incr j} { place row_decoder XDEC[expr {$j ? $j : ""}] $XDEC [expr {$YDEC+$j*$DEC_PITCH}] }
# the timer's VSS rail lies inside the precharge row's VSS rail so its left extension merges with that
# rail; its VDD rail goes to the VDD strap left of the precharge rails
lassign [dict get $LEAF(ssw_delay) VDD] - - SV1 - SV2
lassign [dict get $LEAF(ssw_delay) VSS] - - SS1 - SS2
set YSSW [expr {[railc pc VSS]-($SS1+$SS2)/2.0}]
if {$YDEC-1.45 < $YSSW+$SV2+0.14} { error "no room between timer and decoder" }
# the timer's right edge stays at x 26.1 (left of the straps); a wider timer grows the tile to the left
lassign [dict get $LEAF(ssw_delay) VDD] - - - SWX -
set XTIM [expr {26.1-$SWX}]
place ssw_delay XTIMER $XTIM $YSSW
# lpin: a pin label over a leaf instance's own pin (leaf at origin x0,y0).
proc lpin {name cell lab x0 y0} {
    lassign [dict get $::LEAF($cell) $lab] l x1 y1 x2 y2
    pin $name $l [expr {$x0+$x1}] [expr {$y0+$y1}] [expr {$x0+$x2}] [expr {$y0+$y2}]
}
foreach a {A0 A1 A2 A3} { lpin $a row_decoder $a $XDEC $YDEC }
foreach a {WEN RD D0 D1} n $TIMER_NETS { lpin $n ssw_delay $a $XTIM $YSSW }
# timer OPEN / WLEN up to the decoder's OPEN / WLEN pins (met2 stubs at its bottom edge)
foreach {nm yj} [list OPEN [expr {$YDEC-1.0}] WLEN [expr {$YDEC-0.5}]] {
    set sx [expr {$XTIM+[pinc ssw_delay $nm x]}]; set sy [expr {$YSSW+[pinc ssw_delay $nm y]}]
    set dx [expr {$XDEC+[pinc row_decoder $nm x]}]; set dy [expr {$YDEC+[pinc row_decoder $nm y]}]
    via1 $sx $sy
    vwire metal2 $sx $sy $yj 0.32
    via1 $sx $yj
    hwire metal1 $sx $dx $yj 0.32
    via1 $dx $yj
    vwire metal2 $dx $yj $dy 0.30
}
# decoder supply straps (x -1.1 VSS, -0.5 VDD relative) down onto the timer rails
set xdv [expr {$XDEC-0.5}]; set xds [expr {$XDEC-1.1}]
set yv [expr {$YSSW+($SV1+$SV2)/2.0}]; set ys0 [expr {$YSSW+($SS1+$SS2)/2.0}]
vwire metal2 $xdv $yv [expr {$YDEC-0.1}] 0.30
vwire metal2 $xds $ys0 [expr {$YDEC-0.1}] 0.30
via1 [expr {$xdv+0.3}] $yv
via1 $xds $ys0
# timer rails out to the straps
rect metal1 [expr {$XTIM+$SWX}] [expr {$YSSW+$SV1}] [expr {$XVDD+0.16}] [expr {$YSSW+$SV2}]
rect metal1 [expr {$XTIM+$SWX}] [expr {$YSSW+$SS1}] [expr {$XVSS-0.2}] [expr {$YSSW+$SS2}]
via1 $XVDD $yv

# ---------------------------------------------------------------- array
# tap_column: bitcell_tap slices (substrate + n-well taps, rails, WL/SW feed-through) over all rows at x.
proc tap_column {x tag} {
    global R H
    for {set r 0} {$r < $R} {incr r} {
        if {$r % 2} { place bitcell_tap XT${tag}_$r $x [expr {($r+1)*$H}] v } else { place bitcell_tap XT${tag}_$r $x [expr {$r*$H}] }
    }
}
# array_place: the bitcell instances of the array and the baseline column, tap columns, bitline gaps.
proc array_place {} {
    global R N H XB XE WT GB GP GA Y_AM CW HAVE_CELL
    for {set r 0} {$r < $R && $HAVE_CELL} {incr r} {
        for {set c 0} {$c < $N} {incr c} {
            if {$r % 2} { place bitcell_ls XC${r}_$c [colx $c] [expr {($r+1)*$H}] v } else { place bitcell_ls XC${r}_$c [colx $c] [expr {$r*$H}] }
        }
        if {$r % 2} { place bitcell_ls XCX$r $XB [expr {($r+1)*$H}] v } else { place bitcell_ls XCX$r $XB [expr {$r*$H}] }
    }
    set tx [tapxs]
    set i 0
    foreach x $tx { tap_column $x [incr i] }
    tap_column [expr {$XB+$CW}] X
    # array rails out to the straps: VSS (even k) to XVSS, VDDA (odd k) to XVDDA; VSS and WL across the
    # gap to the baseline column; VDDAX rails right of the baseline tap column to its strap
    set XVX [expr {$XB+$CW+$WT+0.9}]
    set ys [expr {-0.3}]; set ye [expr {$R*$H+0.3}]
    vwire metal2 $::XVDDA $ys $ye 0.40
    vwire metal2 $XVX $ys $ye 0.40
    pin VDDA metal2 [expr {$::XVDDA-0.2}] $ys [expr {$::XVDDA+0.2}] [expr {$ys+0.4}]
    pin VDDAX metal2 [expr {$XVX-0.2}] $ys [expr {$XVX+0.2}] [expr {$ys+0.4}]
    for {set k 0} {$k <= $R} {incr k} {
        set y [expr {$k*$H}]
        if {$k % 2 == 0} {
            hwire metal1 [expr {$::XVSS-0.16}] [expr {[lindex $tx 0]+0.1}] $y 0.23
            via1 $::XVSS $y
            hwire metal1 [expr {$XE+$WT-0.1}] [expr {$XB+0.1}] $y 0.23
        } else {
            hwire metal1 [expr {$::XVDDA-0.16}] [expr {[lindex $tx 0]+0.1}] $y 0.23
            via1 $::XVDDA $y
            hwire metal1 [expr {$XB+$CW+$WT-0.1}] [expr {$XVX+0.16}] $y 0.23
            via1 $XVX $y
            # the baseline cell's half n-well tap at its left edge needs the rail under its contact
            hwire metal1 [expr {$XB-0.3}] [expr {$XB+0.1}] $y 0.23
        }
    }
    # n-well continued left of the first tap column (its n-tap sits 0.06 um from its left edge)
    set nw [lindex [edge_nwell bitcell_tap] 0]
    set nwd [expr {$H-[lindex $nw 0]}]
    for {set k 1} {$k <= $R} {incr k 2} {
        rect nwell [expr {[lindex $tx 0]-0.3}] [expr {$k*$H-$nwd}] [expr {[lindex $tx 0]+0.1}] [expr {min($k*$H+$nwd, $R*$H)}]
    }
    for {set r 0} {$r < $R} {incr r} {
        hwire metal1 [expr {$XE+$WT-0.1}] [expr {$XB+0.1}] [cell_y WL $r] [lindex $::BC(WL) 1]
        # the baseline cell's SW contact at its left edge needs met1 beyond the edge (not joined to the array SW)
        hwire metal1 [expr {$XB-0.3}] [expr {$XB+0.1}] [cell_y SW $r] [lindex $::BC(SW) 1]
        # baseline switch tied closed: SW met1 leaves the baseline tap column and turns onto its VDDAX rail
        set xs [expr {$XB+$CW+$WT+0.20}]
        set ysw [cell_y SW $r]
        set yv [expr {$r % 2 ? $r*$H : ($r+1)*$H}]
        hwire metal1 [expr {$XB+$CW+$WT-0.1}] [expr {$xs+0.25}] $ysw [lindex $::BC(SW) 1]
        rect metal1 $xs $ysw [expr {$xs+0.25}] $yv
    }
    # bitlines through the gaps below and above the array
    for {set c 0} {$c <= $N} {incr c} {
        set x [expr {$c < $N ? [colx $c] : $XB}]
        foreach bx {0.48 2.40} {
            vwire metal2 [expr {$x+$bx}] [expr {-$GP-0.05}] 0.05 0.30
            vwire metal2 [expr {$x+$bx}] [expr {$R*$H-0.05}] [expr {$Y_AM+0.05}] 0.30
        }
    }
}

array_place
route_channel $TRACKS
if {!$HAVE_CELL} {
    # no bitcell yet: bitlines straight through the array area (periphery-only LVS check)
    for {set c 0} {$c <= $N} {incr c} {
        set x [expr {$c < $N ? [colx $c] : $XB}]
        foreach bx {0.48 2.40} { vwire metal2 [expr {$x+$bx}] [expr {-$GP-0.05}] [expr {$Y_AM+0.05}] 0.30 }
    }
}

# ---------------------------------------------------------------- save
select top cell
cd $out
save $TOP
gds write $TOP
select top cell
puts "XA0=$XA0 XE=$XE XB=$XB taps=[tapxs] XVDD=$XVDD XSTK=$XSTK"
set bbox [lmap v [box values] {expr {$v/200.0}}]
puts "TILE N=$N H=$H bbox_um $bbox pins [llength $PINS]"
# the tile's size and pins for the datasheet (build/tile/<top>.info)
set fh [open [file join $out $TOP.info] w]
puts $fh "bbox_um $bbox\npins $PIN_ORDER"
close $fh
quit -noprompt
