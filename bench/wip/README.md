# Work in progress: the calibration bench (not run by `make test` or `make sim`)

calibration.spice simulates the measurement plan (docs/measurement_plan.md) on the tile: the written bitline
sampled onto the analog pad bus, the pad (kit's sky130_fd_io analog pad) with 10 pF || 10 MOhm, and the plan's
formula from pad readings to alpha, compared with alpha on the bitline itself. It stays here until its extracted
run passes and fits the CI budget; the sweep and test drivers only pick up bench/*.spice.

Status (2026-12-16, fourth session):
- Now five short transients (20 ns reference, 30 ns per pattern) with the tile benches' tolerances and Gear: one
  extracted run takes ~3 min (the single resumed 140 ns run with reltol 1e-3 / abstol 1e-12 did not finish in
  60 min). PAD_BLB is forced at BLB's own level (forced at the written level it dragged BLB down in each W window
  and the extracted BL-BLB coupling pulled the W reading ~10 mV low).
- Errors, code 0, 27 C (this bench, the tile of the fourth session; table in docs/measurement_plan.md 4.0):
  extracted tt/ss/ff 1.8 V 4.4/5.2/6.6 mV, tt/ss 1.6 V 14.2/13.9 mV (ff 1.6 V did not finish in 18 min);
  schematic 1.8 V 8.6/7.1/4.6 mV, 1.6 V 10.3/16.0/7.1 mV (limit 10 mV).
  At 1.6 V the P window (3.3-5.3 ns, at ~0.8 V where the analog mux is weakest at 1.6 V) does not settle: the
  counted charge per volt (the line's effective capacitance) is 2/3 of that of the other patterns (ext 53 fF
  against 77-82 fF), so P sees another gain than R1/R2, which the formula assumes equal. Next: a longer P window
  (WE later in the cycle) or references at the P and W levels.
- The bench ties PCHB high (the baseline column parked); PCHB also gates the pMOS half of the low-swing
  columns' bitline equalizer and now the sense latches' data-line equalizers, all off in this bench. The plan's
  readings do not depend on them (the bitline is sampled within one cycle after its own precharge through the
  nMOS loads).

The tile-level benches that pass (pattern, cycle, energy) are in bench/ (bench/README.md).
