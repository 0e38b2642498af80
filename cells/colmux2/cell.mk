CELLS += colmux2
DRC_TOPS += colmux2_ctx
LVS_PAIRS += colmux2:cells/colmux2/colmux2.spice
BENCHES += cells/colmux2/bench/colmux_pass.spice
