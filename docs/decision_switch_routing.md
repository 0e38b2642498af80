# Decision: the source-switch gate is routed per ROW (supersedes "per column")

Lead designer, 2026-12-16, milestone 1 (see spec/hand_analysis.md, section "Switch routing").

Energy decides it. A per-column SW line carries 16 switch gates (W 0.42-0.64 um, about 1.5 fF/um) plus
about 50 um of met2: 15-20 fF. It toggles once per write in every written column: C*VDD^2 = 50-65 fJ per
column write. The full-swing baseline's whole bitline recharge is only C_BL*VDD^2 with C_BL = 12-17 fF
(16 access junctions + wire + periphery): 45-55 fJ. A per-column switch line therefore costs more than the
bitline swing it saves, and the energy row (<= 0.5 of baseline) cannot be met.
A per-row SW line (horizontal, beside the word line) is shared by all cells of the row: its 50-65 fJ is
spread over the 16 columns of the row (3-4 fJ per column).

Consequence: during a write, every cell of the selected row sees switch open + WL high. The 8 written
columns have one bitline alpha below the other; the other 8 columns (other half of the 2:1 mux) sit at the
precharge level on both bitlines (alpha = 0). So "alpha = 0 must not flip" is the half-select condition
and is a spec row (write_nodestroy). Other rows keep their switch closed: they see nothing.
The baseline column is not on the row SW line: the tap/strap column between the array and the baseline
column ends the SW line, and the baseline cells' SW is tied to VDD there (switch always closed).

Layout: SW runs horizontally in met1 across the cell (like WL, VDD, VSS); BL, BLB vertical in met2.
Row decoder slice: WL_r = SEL_r AND WLEN; SW_r = NOT(SEL_r AND OPEN) (active high = closed), where OPEN
and WLEN come from the one global timer ssw_delay (the trimmed delay between OPEN rising and WLEN rising).
