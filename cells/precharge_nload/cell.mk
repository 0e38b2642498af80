# precharge_nload: column periphery leaf cell (Make fragment included by the top Makefile)
CELLS += precharge_nload
DRC_TOPS += precharge_nload_ctx
LVS_PAIRS += precharge_nload:cells/precharge_nload/precharge_nload.spice
BENCHES += cells/precharge_nload/bench/precharge_level.spice
