# Planted fault: poly.2 (poly spacing 0.21 um) broken by one 0.005 um grid step. The same strip as the must-pass
# control poly_space_at_rule.tcl (0.15 x 0.33 um, painted in bitcell_ls_2x2 beside the right column's WL poly contact
# pad at x 5.625 .. 5.895, y 1.92 .. 2.25), moved 0.005 um left: x 6.100 .. 6.250, 0.205 um from the pad. DRC must
# fail, and for poly.2 only ("poly spacing < 0.21um (poly.2)"; seen: 4 error tiles, no other rule).
# poly_space_cut.tcl is the far case (0.03 um) inside the cell.
set fault(title) "poly strip 0.205 um (one grid step under poly.2) beside the WL contact pad of bitcell_ls_2x2"
set fault(mag) {bitcell_ls_2x2 {box 6.100um 1.92um 6.250um 2.25um
paint poly}}
set fault(checks) {
    {drc bitcell_ls_2x2 -expect {\(poly\.2\)}}
}
