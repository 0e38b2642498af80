# ssw_delay: global source-switch timer with 2-bit trimmed delay (Make fragment included by the top Makefile)
CELLS += ssw_delay
DRC_TOPS += ssw_delay
LVS_PAIRS += ssw_delay:cells/ssw_delay/ssw_delay.spice
BENCHES += cells/ssw_delay/bench/ssw_timing.spice
