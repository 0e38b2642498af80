# Must-pass control for met1.2 (metal1 spacing 0.14 um), the pair of met1_space_step_under.tcl. Context
# bitcell_ls_2x2: the right column's met1 stub that joins the WL contact to the WL line reaches 0.115 um out of the
# array (x 5.645 .. 5.875, y 1.94 .. 2.845; leaf x 2.765 .. 2.995). A met1 square 0.30 x 0.30 um (0.09 um2, above the
# met1.6 minimum area 0.083 um2) is painted in the context cell itself at x 6.015 .. 6.315, y 2.00 .. 2.30: exactly
# 0.14 um right of the stub, 0.255 um from the ends of the WL/VDD/SW/VSS rails (x 5.76). DRC must pass; one 0.005 um
# grid step closer fails (met1_space_step_under).
set fault(title) "met1 square exactly 0.14 um (met1.2) beside the WL stub at the edge of bitcell_ls_2x2 (must pass)"
set fault(mag) {bitcell_ls_2x2 {box 6.015um 2.00um 6.315um 2.30um
paint metal1}}
set fault(checks) {
    {pass: drc bitcell_ls_2x2}
}
