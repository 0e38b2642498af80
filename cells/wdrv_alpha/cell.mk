# wdrv_alpha: column periphery leaf cell (Make fragment included by the top Makefile)
CELLS += wdrv_alpha
DRC_TOPS += wdrv_alpha_ctx
LVS_PAIRS += wdrv_alpha:cells/wdrv_alpha/wdrv_alpha.spice
BENCHES += cells/wdrv_alpha/bench/write_alpha.spice
