CELLS += amux_pad
DRC_TOPS += amux_pad_ctx
LVS_PAIRS += amux_pad:cells/amux_pad/amux_pad.spice
BENCHES += cells/amux_pad/bench/amux_pad_meas.spice
