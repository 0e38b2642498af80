#!/usr/bin/env tclsh
# Generates the tile schematic (build/tile/tile.spice) from the leaf schematics: 16 x COLS low-swing array
# with its periphery, one full-swing baseline column built from the same leaves, and the analog mux.
#   tclsh tile/gen_tile_spice.tcl [-cols 16] [-out build/tile/tile.spice]
# The netlist is self-contained (the leaf subcircuits are copied in from cells/*/NAME.spice) so a bench
# can include it alone and LVS can compare against it alone.
#
# Pins of the tile (one group per line below):
#   A0..A3            row address                WEN DLY0 DLY1  write strobe, switch-to-word-line delay code
#   RD                read strobe: raises the word line with the source switch closed
#   PCH PCHB          precharge clock (nMOS loads, active high) and baseline pMOS precharge (active low)
#   WE0 WE1           write enable of the even / odd column of every pair (the column-select of a write)
#   T0 T1             alpha trim code            CS CSB      read column select (CS low: even column)
#   SAE               sense enable               D<k> DB<k>  write data of pair k (k = 0..COLS/2-1)
#   Q<k> QB<k>        sense outputs of pair k
#   DX DBX WEX QX QBX baseline column write data, write enable, sense outputs
#   SEL<c> SELB<c>    analog-mux select of column c (c = COLS is the baseline column); PAD_BL PAD_BLB pads
#   VDD VSS           periphery supply and ground;  VDDA  low-swing array;  VPCL  low-swing precharge loads
#   VDDAX VPCX        baseline array and baseline precharge (separate sources for the energy bench)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

# leaf_text: the subcircuit text of a leaf cell's schematic (its own file), or a clear error.
proc leaf_text {root cell} {
    set f [file join $root cells $cell $cell.spice]
    if {![file exists $f]} { die "leaf cell '$cell' has no schematic ($f)" }
    return [read_file $f]
}

# range_pins: "P0 P1 ... P(n-1)".
proc range_pins {p n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $p$i }; return [join $l] }

# tile_pins: the tile's pin list in order.
proc tile_pins {cols} {
    set k [expr {$cols/2}]
    set p "A0 A1 A2 A3 WEN RD DLY0 DLY1 PCH PCHB WE0 WE1 T0 T1 CS CSB SAE"
    append p " [range_pins D $k] [range_pins DB $k] [range_pins Q $k] [range_pins QB $k]"
    append p " DX DBX WEX QX QBX [range_pins SEL [expr {$cols+1}]] [range_pins SELB [expr {$cols+1}]]"
    append p " PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX"
    return $p
}

# tile_body: the instances of the tile.
proc tile_body {cols rows} {
    set b ""
    append b "* timing and row decoder\n"
    append b "XTIMER WEN RD DLY0 DLY1 OPEN WLEN VDD VSS ssw_delay\n"
    append b "XDEC A0 A1 A2 A3 WLEN OPEN [range_pins WL $rows] [range_pins SW $rows] VDD VSS row_decoder\n"
    append b "* low-swing array: row r, column c; switch line per row\n"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            append b "XC${r}_$c BL$c BLB$c WL$r SW$r VDDA VSS bitcell_ls\n"
        }
    }
    append b "* column periphery of the low-swing array\n"
    for {set c 0} {$c < $cols} {incr c} {
        set k [expr {$c/2}]; set we WE[expr {$c%2}]
        append b "XPC$c PCH PCHB BL$c BLB$c VPCL VSS precharge_nload\n"
        append b "XWD$c BL$c BLB$c D$k DB$k $we T0 T1 PCH VDD VSS wdrv_alpha\n"
        append b "XAM$c BL$c BLB$c PAD_BL PAD_BLB SEL$c SELB$c VDD VSS amux_pad\n"
    }
    for {set k 0} {$k < $cols/2} {incr k} {
        set e [expr {2*$k}]; set o [expr {2*$k+1}]
        append b "XMX$k BL$e BLB$e BL$o BLB$o DL$k DLB$k CS CSB VDD VSS colmux2\n"
        append b "XSA$k DL$k DLB$k SAE PCHB Q$k QB$k VDD VSS sense_latch\n"
    }
    append b "* full-swing baseline column: same bitcell with its switch tied closed, same mux and sense latch; the mux's\n"
    append b "* even channel on BLX/BLBX under the tile's CS/CSB (connected in half-0 operations, like an even low-swing\n"
    append b "* column), its odd channel on a dummy pair held at the baseline precharge supply VPCX\n"
    for {set r 0} {$r < $rows} {incr r} { append b "XCX$r BLX BLBX WL$r VDDAX VDDAX VSS bitcell_ls\n" }
    append b "XPCX PCHB BLX BLBX VPCX precharge_pfull\n"
    append b "XWDX BLX BLBX DX DBX WEX VSS wdrv_full\n"
    append b "XMXX BLX BLBX VPCX VPCX DLX DLBX CS CSB VDD VSS colmux2\n"
    append b "XSAX DLX DLBX SAE PCHB QX QBX VDD VSS sense_latch\n"
    append b "XAMX BLX BLBX PAD_BL PAD_BLB SEL$cols SELB$cols VDD VSS amux_pad\n"
    return $b
}

array set opt [list -cols 16 -out [file join $root build tile tile.spice]]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
if {$opt(-cols) ni {4 8 16}} { die "columns must be 4, 8 or 16 (the 4-to-16 decoder fixes 16 rows; got '$opt(-cols)')" }
set rows 16
set leaves {bitcell_ls precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay}
set t "* tile: generated by tile/gen_tile_spice.tcl ($rows x $opt(-cols) low-swing array + baseline column); do not edit\n"
foreach l $leaves { append t "\n* ---- leaf $l (cells/$l/$l.spice)\n[leaf_text $root $l]\n" }
# the row decoder's own leaves (slice, inverter) live in its folder
foreach f [lsort [glob -nocomplain [file join $root cells row_decoder rowdec_*.spice]]] {
    append t "\n* ---- leaf [file rootname [file tail $f]]\n[read_file $f]\n"
}
append t "\n.subckt tile [tile_pins $opt(-cols)]\n[tile_body $opt(-cols) $rows].ends tile\n"
write_file $opt(-out) $t
puts "tile schematic: $opt(-out) ([regexp -all -line {^X} [tile_body $opt(-cols) $rows]] instances)"
