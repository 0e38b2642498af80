# precharge_pfull: column periphery leaf cell (Make fragment included by the top Makefile)
CELLS += precharge_pfull
DRC_TOPS += precharge_pfull_ctx
LVS_PAIRS += precharge_pfull:cells/precharge_pfull/precharge_pfull.spice
BENCHES += cells/precharge_pfull/bench/precharge_full.spice
