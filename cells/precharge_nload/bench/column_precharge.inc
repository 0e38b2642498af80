* column_precharge.inc: one column's precharge phase, the one definition of the bitline precharge level that
* precharge_level.spice reports and that the bitcell SNM benches (cells/bitcell_ls/bench/snm_core.inc) hold
* their bitlines at. It needs the precharge_nload netlist (the bench's *@cells) and a VDD source on node vdd.
* Cycle: the bitlines start from a write state (BL 0.45 V, BLB 0.65 V: both below VDD-VTH at every corner;
* .ic, so a deck runs it with `tran ... uic`), PCH rises at tpch (50 ps edge) and stays high for tpre = 3 ns; the
* level is read at tread = tpch + tpre, 3.0 ns after PCH rises (an nMOS load never settles: the time is part of
* the level).
* Column load ccol, per bitline: 77.4 fF, the heaviest real column. bench/column_caps.tcl measured BL0 of the
* extracted tile at 40.3 fF with its data line off (the other mux channel selected) and 77.4 fF with it on (the
* selected column: the mux joins the data line to the bitline; taken as charged only through it);
* docs/energy_fair_baseline.md. A heavier column charges less in the same 3.0 ns, and in a read a LOWER bitline
* level is the harder case for this cell: the access device pulls the '1' node down towards the bitline against
* the weak pull-up (read SNM at sf 1.6 V -40 C, extracted: 75.0 mV at 30 fF, 59.2 mV at 40.3 fF, 14.3 mV at
* 77.4 fF; docs/snm_whole_cell.md). So the conservative column for the read SNM is the heaviest. It was 30 fF
* before issue 15 (below any real column): precharge_level's level is now 31-48 mV lower at 3.0 ns and
* precharge_err changes by -8.9 to +44.1 mV (at most 46.3 mV, ss 1.8 V 85 C ext).
.param ccol=77.4f tpch=0.2n tpre=3.0n
.csparam tread={tpch+tpre}
VPCH pch 0 PULSE(0 {vdd} {tpch} 50p 50p {tpre} 20n)
VPCHB pchb 0 PULSE({vdd} 0 {tpch} 50p 50p {tpre} 20n)
XPC pch pchb bl blb vdd 0 precharge_nload
CBL bl 0 {ccol}
CBLB blb 0 {ccol}
.ic v(bl)=0.45 v(blb)=0.65
