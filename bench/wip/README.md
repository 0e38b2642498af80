# Work in progress: the calibration bench (not run by `make test` or `make sim`)

calibration.spice simulates the measurement plan (docs/measurement_plan.md) on the tile: the written bitline
sampled onto the analog pad bus, the pad (kit's sky130_fd_io analog pad) with 10 pF || 10 MOhm, and the plan's
formula from pad readings to alpha, compared with alpha on the bitline itself. It stays here until its extracted
run passes and fits the CI budget; the sweep and test drivers only pick up bench/*.spice.

Status (2026-12-16, third session):
- Schematic view: passes at tt/ss 1.6 V and tt/ff 1.8 V (second session; worst 9.4 mV, ff 1.8 V code 3; limit
  10 mV). One 140 ns transient, 70-80 s per schematic run; ~2.5 GB of memory per tile run.
- Extracted view: see the third session's note in docs/session_2026-12-16.md for the run time and result.
- The bench ties PCHB high (the baseline column parked); since the third session PCHB also gates the pMOS half of
  the low-swing columns' bitline equalizer, which is then off in this bench. The plan's readings do not depend on
  it (the bitline is sampled within one cycle after its own precharge through the nMOS loads).

The tile-level benches that pass (pattern, cycle, energy) are in bench/ (bench/README.md).
