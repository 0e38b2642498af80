# row_decoder: 4-to-16 row decoder (per-row WL and SW) and its leaves (Make fragment included by the top Makefile)
CELLS += rowdec_slice rowdec_inv row_decoder
DRC_TOPS += rowdec_slice rowdec_inv row_decoder
LVS_PAIRS += rowdec_slice:cells/row_decoder/row_decoder.spice
LVS_PAIRS += rowdec_inv:cells/row_decoder/row_decoder.spice
LVS_PAIRS += row_decoder:cells/row_decoder/row_decoder.spice
BENCHES += cells/row_decoder/bench/rowdec_wl.spice
