* read_snm: static noise margin of bitcell_ls, read: WL high, switch closed, bitlines at the precharge level (spec >= 70 mV).
*@cells  bitcell_ls precharge_nload
*@split  bitcell_ls
*@figures read_snm read_snm_tied read_snm_fixerr read_snm_twin read_snm_vbl
* Whole cell, one shared source-switch node S, of the run's view (schematic, or the R+C extraction for ext): the
* sweep driver derives bitcell_ls_split from that netlist (*@split). Method: snm_core.inc. Bitlines: held at the
* level precharge_nload reaches on the column load 3.0 ns after PCH rises, same corner/supply/temperature and
* view (cells/precharge_nload/bench/column_precharge.inc, shared with precharge_level.spice: the heaviest
* extracted column, 77.4 fF, whose lower level is the harder case for the read SNM, see there).
* read_snm: the butterfly with each lobe's ties at its own noise margin (the whole cell's static noise margin, min of
* the two lobes); read_snm_tied: the plain butterfly (ties at 0 V); read_snm_fixerr: the last tie sweep's change;
* read_snm_twin: the noise-source bisection on the same split cell (scripts/snm_cell.tcl compare holds it within
* 10 mV of read_snm in CI); read_snm_vbl: the bitline level used.
.param wlon=1
.control
set noaskquit
set snmfig = read_snm
set snmtied = read_snm_tied
set snmfixerr = read_snm_fixerr
set snmtwin = read_snm_twin
set snmvbl = read_snm_vbl
.endc
.include snm_core.inc
