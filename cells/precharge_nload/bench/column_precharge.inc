* column_precharge.inc: one column's precharge phase, the one definition of the bitline precharge level that
* precharge_level.spice reports and that the bitcell SNM benches (cells/bitcell_ls/bench/snm_core.inc) hold
* their bitlines at. It needs the precharge_nload netlist (the bench's *@cells) and a VDD source on node vdd.
* Cycle: the bitlines start from a write state (BL 0.45 V, BLB 0.65 V: both below VDD-VTH at every corner;
* .ic, so a deck runs it with `tran ... uic`), PCH rises at tpch (50 ps edge) and stays high for tpre = 3 ns; the
* level is read at tread = tpch + tpre, 3.0 ns after PCH rises (an nMOS load never settles: the time is part of
* the level).
* Column load ccol, per bitline: 30 fF. bench/column_caps.tcl measured BL0 of the extracted tile at 40.3 fF with
* its data line off (the other mux channel selected) and 77.4 fF with it on (docs/energy_fair_baseline.md). A
* smaller load charges higher in the same 3.0 ns, and a higher bitline level pushes harder on the cell's low node
* through the access device in a read: 30 fF, below the lightest column load measured, gives a level at or above
* any column's, so the read SNM taken at it is conservative (and precharge_level keeps its figures).
.param ccol=30f tpch=0.2n tpre=3.0n
.csparam tread={tpch+tpre}
VPCH pch 0 PULSE(0 {vdd} {tpch} 50p 50p {tpre} 20n)
VPCHB pchb 0 PULSE({vdd} 0 {tpch} 50p 50p {tpre} 20n)
XPC pch pchb bl blb vdd 0 precharge_nload
CBL bl 0 {ccol}
CBLB blb 0 {ccol}
.ic v(bl)=0.45 v(blb)=0.65
