# Planted fault: the pull-up XPUL of bitcell_ls widened by one 0.005 um grid step in the layout, W 0.42 -> 0.425 um
# (the copy of the leaf itself is edited: paint over an instance from a parent would extract as an extra device).
# netgen's kit setup (sky130A_setup.tcl, MOS devices) compares W with "tolerance {w 0.01}": a property error only
# when |W1 - W2| / mean(W1, W2) > 1 %. One grid step is 0.005 / 0.4225 = 1.18 % here (netgen prints "delta=1.18%,
# cutoff=1%"); on any W >= 0.5 um it is <= 1 % and passes LVS (seen: bitcell_ls with XPDL 1.0 vs 1.005 matches), so
# only the W = 0.42 devices (XPUL/XPUR here, XRST of wdrv_alpha) can show a one-step width change.
# Geometry (leaf coordinates): XPUL's channel is x 0.765 .. 1.265 (L 0.5), y 2.445 .. 2.865 (W 0.42). Its bottom
# edge moves down 0.005 um: pdiff x 0.48 .. 1.525, y 2.44 .. 2.445 (source Q side, channel, drain VDD side; the drain
# piece stops 0.075 um short of XPUR's poly end cap at x 1.60, poly.4: run to 1.60 it fails poly.4); the gate end cap
# keeps 0.13 um (poly x 0.765 .. 1.265 down to y 2.31, still 0.21 um from the Q gate poly at y 2.10); the n-well keeps
# its 0.18 um enclosure (nwell x 0.30 .. 1.705 down to y 2.26). Extracted: XPUL as pfet w=0.425 l=0.5, all else same.
# Checks: LVS against the real schematic must fail for property errors only (no device-count or net mismatch);
# controls: the edited copy is DRC-clean in bitcell_ls_2x2 (only LVS can see the change), and it matches a schematic
# copy with XPUL W=0.425 (the edit changed that one W and nothing else).
set fault(title) "bitcell_ls pull-up XPUL W 0.42 -> 0.425 um, one grid step (layout)"
set fault(mag) {bitcell_ls {box 0.48um 2.44um 1.525um 2.445um
paint pdiff
box 0.765um 2.31um 1.265um 2.315um
paint poly
box 0.30um 2.26um 1.705um 2.265um
paint nwell}}
set fault(sch) {bitcell_ls {{(XPUL +Q +QB +VDD +VDD +sky130_fd_pr__pfet_01v8 +)W=0\.42\M} {\1W=0.425}}}
# (The controls run first: both LVS runs write build/faults/pu_width_step/signoff/bitcell_ls/, so the report left
# there is the failing one the table points at.)
set fault(checks) {
    {pass: drc bitcell_ls_2x2}
    {pass: lvs bitcell_ls build/faults/pu_width_step/sch/bitcell_ls.spice}
    {lvs bitcell_ls cells/bitcell_ls/bitcell_ls.spice -expect {^Property errors were found$}}
}
