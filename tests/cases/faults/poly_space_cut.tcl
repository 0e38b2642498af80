# Planted fault: a poly strip in the cross-coupling band of bitcell_ls, 0.03 um from the QB gate-contact pad and
# from the Q gate poly (rule poly.2: 0.21 um).
set fault(title) "poly spacing cut between the QB and Q gate contacts of bitcell_ls"
set fault(mag) {bitcell_ls {box 1.43um 1.95um 1.58um 2.12um
paint poly}}
set fault(checks) {
    {drc bitcell_ls_2x2}
}
