# Planted fault: a poly strip 0.065 um from the XPD2 gate-contact stub of wdrv_alpha (rule poly.2: 0.21 um).
set fault(title) "poly spacing cut beside the XPD2 gate stub of wdrv_alpha"
set fault(mag) {wdrv_alpha {box 2.0um 5.0um 2.15um 5.3um
paint poly}}
set fault(checks) {
    {drc wdrv_alpha_ctx}
}
