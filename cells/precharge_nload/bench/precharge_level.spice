* precharge_level: nMOS-load precharge level of one column, read at a stated time.
*@cells  precharge_nload
*@figures precharge_level precharge_vth_pred precharge_err precharge_eq_diff precharge_vth_bsim_pred
* Clocked, not static: the load gate is PCH (high only during the precharge phase). A static load
* (gate at VDD) would fight the write driver while it lowers a bitline by alpha, and it would pull
* the lowered bitline back up during the word-line pulse, so the written difference would decay.
* The column (precharge_nload on its load ccol, the PCH/PCHB clocks, the start state, the read time tread) is
* column_precharge.inc, shared with the bitcell SNM benches, which hold their bitlines at this level.
* Cycle: bitlines start from a write state (BL at 0.45 V, BLB at 0.65 V, both below VDD-VTH at every corner:
* the level is ~0.76 V at ss 1.6 V -40 C on the 77.4 fF column; the earlier BLB start at 0.9 V lay above it there, a state no write
* leaves, and with the CMOS equalizer its excess charge lifted BL 80 mV over the level);
* PCH rises at 0.2 ns (50 ps edge) and stays high for a 3 ns precharge phase.
* LEVEL IS READ AT t = tread = 3.2 ns (the end of the 3 ns precharge phase), because an nMOS load never settles.
* Prediction (hand model): VDD - VTH, with VTH the constant-current threshold (Id = 100 nA * W/L, the
* usual foundry definition, fixed beforehand, not fitted) of a bench-owned copy XREF of the load device
* (same W/L), diode-connected and fed 100 nA*W/L, whose source follows v(BL) through an ideal buffer,
* so VTH includes the body effect at the level: VTH = v(gref) - v(BL).  For comparison the BSIM
* vth (@m[vth], a strong-inversion threshold) of XREF2 is printed as precharge_vth_bsim_pred; the
* load sits about 150 mV into subthreshold at the read time, so that figure runs ~150 mV low.
.param wld=1.2
VDD vdd 0 {vdd}
.include column_precharge.inc
EREF blcopy 0 bl 0 1
IREF vdd gref {100n*wld/0.15}
XREF gref gref blcopy 0 sky130_fd_pr__nfet_01v8 W={wld} L=0.15
XREF2 vdd vdd blcopy 0 sky130_fd_pr__nfet_01v8 W={wld} L=0.15
.control
set noaskquit
save v(bl) v(blb) v(gref) @m.xref2.msky130_fd_pr__nfet_01v8[vth]
let tstop = tread + 50p
tran 5p $&tstop uic
meas tran lvl find v(bl) at=$&tread
meas tran lvlb find v(blb) at=$&tread
meas tran vthb find @m.xref2.msky130_fd_pr__nfet_01v8[vth] at=$&tread
meas tran vg find v(gref) at=$&tread
let vth = vg - lvl
let pred = vdd - vth
let predb = vdd - vthb
let err = abs(lvl - pred)
let eqd = abs(lvl - lvlb)
echo "RESULT precharge_level $&lvl"
echo "RESULT precharge_vth_pred $&pred"
echo "RESULT precharge_err $&err"
echo "RESULT precharge_vth_bsim_pred $&predb"
echo "RESULT precharge_eq_diff $&eqd"
.endc
