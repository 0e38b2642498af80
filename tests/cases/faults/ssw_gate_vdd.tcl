# Planted fault: the gate of the source switch XSW of bitcell_ls tied to VDD in the layout. The SW poly line is cut
# from its contact at x=0 and the gate gets its own poly contact, li, met1 and a met2 strap to the VDD rail; the SW
# met1 line stays a separate port (a plain SW-VDD met short merges two ports, and Magic's extresist then aborts,
# so no extracted view could be simulated). The switch can never open, so the low-swing write must fail.
# Where it fails (swept 2026-12-16, code 0, extracted faulty cell, all 30 corner/supply/temperature points): only at
# fs 85 C (write_margin -1.24 V at 1.6 V, -1.38 V at 1.8 V; the healthy cell writes there with +0.56 / +0.88 V).
# At the other 28 points the cell with its switch held closed still flips under the code-0 swing (its pull-down
# stack PD + SW in series is weak against the access device; read SNM 88 mV), so the short form's own points
# (tt 27 C, ss 1.6 V -40 C, ff 1.8 V -40 C) cannot catch this fault: the check names the fs 85 C points.
set fault(title) "bitcell_ls switch gate tied to VDD (layout)"
set fault(mag) {bitcell_ls {box 0.20um 0.10um 0.60um 0.33um
erase poly
box 1.92um 0.09um 2.15um 0.34um
paint poly
box 1.95um 0.13um 2.12um 0.30um
paint pc
paint li
paint mcon
box 1.85um 0.255um 2.88um 0.485um
erase metal1
box 1.90um 0.13um 2.16um 0.39um
paint via1
box 1.88um 0.10um 2.18um 3.20um
paint metal2
box 1.90um 2.97um 2.16um 3.23um
paint via1}}
set fault(checks) {
    {lvs bitcell_ls cells/bitcell_ls/bitcell_ls.spice}
    {setup: pex bitcell_ls}
    {bench cells/bitcell_ls/bench/write_alpha.spice write ext {{fs 1.6 85} {fs 1.8 85}}}
}
