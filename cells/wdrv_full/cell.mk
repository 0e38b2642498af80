# wdrv_full: column periphery leaf cell (Make fragment included by the top Makefile)
CELLS += wdrv_full
DRC_TOPS += wdrv_full_ctx
LVS_PAIRS += wdrv_full:cells/wdrv_full/wdrv_full.spice
BENCHES += cells/wdrv_full/bench/write_full.spice
