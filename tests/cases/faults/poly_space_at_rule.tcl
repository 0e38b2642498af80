# Must-pass control for poly.2 (poly spacing 0.21 um), the pair of poly_space_step_under.tcl. Context bitcell_ls_2x2
# (tap column + 2 x 2 bitcell_ls, x -1.20 .. 5.76 um). The right column's WL poly contact pad sticks 0.135 um out of
# the array (pad x 5.625 .. 5.895, y 1.92 .. 2.25; leaf x 2.745 .. 3.015), the edge PINMAP.md asks periphery to keep
# 0.21 um of poly space beyond. A poly strip 0.15 x 0.33 um is painted in the context cell itself (beside the
# instances, over none of them) at x 6.105 .. 6.255, y 1.92 .. 2.25: exactly 0.21 um right of the pad, nothing else
# within reach. DRC (Magic drc(full)) must pass; one 0.005 um grid step closer fails (poly_space_step_under).
set fault(title) "poly strip exactly 0.21 um (poly.2) beside the WL contact pad at the edge of bitcell_ls_2x2 (must pass)"
set fault(mag) {bitcell_ls_2x2 {box 6.105um 1.92um 6.255um 2.25um
paint poly}}
set fault(checks) {
    {pass: drc bitcell_ls_2x2}
}
