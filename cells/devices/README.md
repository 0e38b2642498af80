# cells/devices -- SKY130 device data for hand analysis

Benches that extract what the hand analysis needs from `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` (combined models), and a Tcl driver that runs them in parallel
and writes `build/devices/device_table.md`.

Run from the repo root (needs `$PDK_ROOT` holding `sky130A`, and ngspice in PATH):

    tclsh cells/devices/device_data.tcl

Optional: `DEVICE_JOBS=n` (parallel ngspice processes, default all cores), `PDK` (default sky130A).
Everything it writes goes to `build/devices/` (never commit it): one generated wrapper deck
per bench and corner (`<bench>_<corner>.sp`, holding the `.lib` path and the sweep lists),
its ngspice log, its result lines (`<bench>_<corner>.txt`: figure device corner temp vdd value,
SI units) and the markdown table. Exit status is non-zero if PDK_ROOT is missing or any run
fails or any measurement fails.

| File | Measures |
|---|---|
| dev_subckts.sp | shared fixtures (one device each, current read through H sources, diffusion geometry) |
| dev_iv.sp | constant-current VTH (nfet Vsb 0 / 0.5 / 1.2 V), Ion, Ioff, subthreshold slope |
| dev_cap.sp | Cgg (on), off-state drain capacitance and its junction part, per um of W |
| precharge.sp | nMOS-load precharge: W=1.0 load, gate = drain = VDD, source into 50 fF from 0 V |
| mismatch.sp | VTH mismatch: 40 runs per `*_mm` corner, `setseed`, `mc_source` before each run |
| device_data.tcl | driver: generates the wrapper decks, runs the pool, writes the table |

The grid is corners tt ss ff sf fs x VDD 1.6 / 1.8 x -40 / 27 / 85 C for the DC and precharge
benches, 27 C for capacitance, and tt_mm ss_mm fs_mm at 27 C for mismatch.
