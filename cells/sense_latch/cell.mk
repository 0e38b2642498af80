CELLS += sense_latch
DRC_TOPS += sense_latch_ctx
LVS_PAIRS += sense_latch:cells/sense_latch/sense_latch.spice
BENCHES += cells/sense_latch/bench/sa_delay.spice
BENCHES += cells/sense_latch/bench/offset_mc.spice
BENCHES += cells/sense_latch/bench/handback.spice
