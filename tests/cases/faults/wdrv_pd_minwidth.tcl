# Planted fault: the write driver's charge-sink pull-downs XPD0..XPD2 cut to the minimum width (0.42 um).
# Alpha must fall below 0.15 V and the write row's alpha window must fail.
set fault(title) "wdrv_alpha pull-downs XPD0..2 cut to W=0.42"
set fault(sch) {wdrv_alpha {{(XPD[0-2] +CN +\S+ +CN +VSS +sky130_fd_pr__nfet_01v8 +)W=[0-9.]+} {\1W=0.42}}}
set fault(checks) {
    {bench cells/wdrv_alpha/bench/write_alpha.spice write_alpha_lo sch}
}
