# Planted fault: bitline BL0 of the low-swing array opened in the tile layout. The met2 jumper that carries BL of
# column 0 across the gap between the array's bottom row and the precharge row is erased (tile.tcl draws it at
# x = XA0 + 0.48 um, y = -0.85 .. 0.05 um; XA0 = 35.9 um at N = 16). The sixteen cells of column 0 then hang on a
# floating bitline stub, cut from precharge, write driver, column mux and analog mux: LVS must see the split net.
# Second check: the pattern test (short form, code 0) on the extracted faulty tile at tt 1.8 V 27 C must count
# errors (the march writes and reads column 0 in rows 0 and 15), so the supply row fails.
set fault(title) "tile: bitline BL0 opened between array and precharge (layout)"
set fault(mag) {tile {box 36.18um -0.70um 36.58um -0.10um
erase metal2}}
set fault(checks) {
    {lvs tile build/tile/tile.spice}
    {setup: pex tile}
    {bench bench/pattern.spice supply ext {{tt 1.8 27}}}
}
