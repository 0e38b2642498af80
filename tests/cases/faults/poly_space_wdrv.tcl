# Planted fault: a poly strip 0.065 um right of the XPD2 gate of wdrv_alpha (gate x 1.805-2.155; rule poly.2: 0.21 um).
set fault(title) "poly spacing cut beside the XPD2 gate stub of wdrv_alpha"
set fault(mag) {wdrv_alpha {box 2.22um 5.0um 2.37um 5.3um
paint poly}}
set fault(checks) {
    {drc wdrv_alpha_ctx}
}
