* hold_snm: static noise margin of bitcell_ls, hold: WL low, switch closed, bitlines at the precharge level (spec >= 150 mV).
*@cells  bitcell_ls precharge_nload
*@split  bitcell_ls
*@figures hold_snm hold_snm_tied hold_snm_fixerr hold_snm_twin hold_snm_vbl
* Whole cell, one shared source-switch node S, of the run's view (schematic, or the R+C extraction for ext): the
* sweep driver derives bitcell_ls_split from that netlist (*@split). Method: snm_core.inc. Bitlines: held at the
* level precharge_nload reaches on the column load 3.0 ns after PCH rises, same corner/supply/temperature and
* view (cells/precharge_nload/bench/column_precharge.inc, shared with precharge_level.spice; with WL low they reach
* the cell only by leakage).
* hold_snm: the butterfly with each lobe's ties at its own noise margin (the whole cell's static noise margin, min of
* the two lobes); hold_snm_tied: the plain butterfly (ties at 0 V); hold_snm_fixerr: the last tie sweep's change;
* hold_snm_twin: the noise-source bisection on the same split cell (scripts/snm_cell.tcl compare holds it within
* 10 mV of hold_snm in CI); hold_snm_vbl: the bitline level used.
.param wlon=0
.control
set noaskquit
set snmfig = hold_snm
set snmtied = hold_snm_tied
set snmfixerr = hold_snm_fixerr
set snmtwin = hold_snm_twin
set snmvbl = hold_snm_vbl
.endc
.include snm_core.inc
