# Planted fault: the access devices XAXL/XAXR of bitcell_ls mis-sized W 1.0 -> 2.0 in the schematic (the layout is
# unchanged). LVS must report property errors, and the read SNM (the half cells take their sizes from the real
# schematic instance) must drop below 70 mV.
set fault(title) "bitcell_ls access devices W 1.0 -> 2.0 (schematic)"
set fault(sch) {bitcell_ls {{(XAX[LR] +\S+ +WL +\S+ +VSS +sky130_fd_pr__nfet_01v8 +)W=[0-9.]+} {\1W=2.0}}}
set fault(checks) {
    {lvs bitcell_ls build/faults/pu_missized/sch/bitcell_ls.spice}
    {setup: pex bitcell_ls}
    {bench cells/bitcell_ls/bench/read_snm.spice read_snm}
}
