# Planted fault: met1.2 (metal1 spacing 0.14 um) broken by one 0.005 um grid step. The same 0.30 x 0.30 um met1
# square as the must-pass control met1_space_at_rule.tcl (painted in bitcell_ls_2x2 beside the right column's WL met1
# stub, x 5.645 .. 5.875), moved 0.005 um left: x 6.010 .. 6.310, y 2.00 .. 2.30, 0.135 um from the stub. DRC must
# fail, and for met1.2 only ("Metal1 spacing < 0.14um (met1.2)"; seen: 7 error tiles, no other rule).
set fault(title) "met1 square 0.135 um (one grid step under met1.2) beside the WL stub of bitcell_ls_2x2"
set fault(mag) {bitcell_ls_2x2 {box 6.010um 2.00um 6.310um 2.30um
paint metal1}}
set fault(checks) {
    {drc bitcell_ls_2x2 -expect {\(met1\.2\)}}
}
