* handback: where the sense latch leaves the data lines after a bounded read, against their bitlines.
*@cells  bitcell_ls precharge_nload wdrv_alpha colmux2 sense_latch
*@figures sa_handback sa_handback_dl sa_handback_dlb handback_read_dv
* Why: the latch is isolated while SAE is high and regenerates its nodes A/B to the rails; when SAE falls its
* transmission gates hand A/B back to the data lines. The nMOS bitline loads and the data-line equalizer can
* only pull a line up, and near VDD-VTH the 2:1 mux hardly conducts at ss -40 C, so charge the latch leaves on
* a data line above its bitline stays there into the next write and shares into the lowered bitline. On the
* extracted tile at ss 1.6 V -40 C the data lines ended the precharge 40-50 mV over their bitlines and the
* code-0 rewrite of the word just read failed (docs/sense_latch_handback.md). This bench is the column-level
* check of that mechanism; the tile pattern test (bench/pattern.spice) is the check of the write itself.
* Column: one low-swing column (16 bitcell_ls, precharge_nload, wdrv_alpha held off), its 2:1 mux (pair 0 on
* the data lines; pair 1 a second precharged column of wire only) and the pair's sense latch. Inter-leaf wire
* (not in the leaf netlists): 16 fF per bitline, 24 fF per bitline of pair 1, 12 fF per data line, from the
* tile's extracted column loads (BL0 40.3 fF with the data line off, DL0 35.5 fF with the bitlines held) less
* the leaves' own.
* Cycle: precharge 0-3.0 ns (PCH high, PCHB low); read of the stored 0 (XCL0, Q on the BL side): word line
* (ideal, switch closed) 0.45 ns from 3.95 ns, SAE 4.40-5.40 ns (the tile's bounded read: RD 0.6 ns, the word
* line ~0.85 ns after RD at ss 1.6 V, SAE 1.3 ns after RD); precharge again 5.60-8.60 ns.
*   sa_handback     = max(DL - BL, DLB - BLB) at 8.59 ns, the end of the precharge that follows the read (V);
*                     at or below 0 the data lines enter the next write no higher than their bitlines
*   sa_handback_dl, sa_handback_dlb = the two differences;  handback_read_dv = |DL - DLB| at SAE (V)
.param wcbl=16f wcnb=24f wcdl=12f tpw=0.45n
VVDD vdd 0 {vdd}
VPCH pch 0 PWL(0 {vdd} 3n {vdd} 3.05n 0 5.6n 0 5.65n {vdd} 8.6n {vdd} 8.65n 0)
VPCHB pchb 0 PWL(0 0 3n 0 3.05n {vdd} 5.6n {vdd} 5.65n 0 8.6n 0 8.65n {vdd})
VWL wl 0 PWL(0 0 3.95n 0 4.1n {vdd} {3.95n+tpw} {vdd} {4.1n+tpw} 0)
VSAE sae 0 PWL(0 0 4.4n 0 4.45n {vdd} 5.4n {vdd} 5.45n 0)
VCS cs 0 0
VCSB csb 0 {vdd}
XCL0 bl blb wl vdd vdd 0 bitcell_ls
XCL1 bl blb 0 vdd vdd 0 bitcell_ls
XCL2 bl blb 0 vdd vdd 0 bitcell_ls
XCL3 bl blb 0 vdd vdd 0 bitcell_ls
XCL4 bl blb 0 vdd vdd 0 bitcell_ls
XCL5 bl blb 0 vdd vdd 0 bitcell_ls
XCL6 bl blb 0 vdd vdd 0 bitcell_ls
XCL7 bl blb 0 vdd vdd 0 bitcell_ls
XCL8 bl blb 0 vdd vdd 0 bitcell_ls
XCL9 bl blb 0 vdd vdd 0 bitcell_ls
XCL10 bl blb 0 vdd vdd 0 bitcell_ls
XCL11 bl blb 0 vdd vdd 0 bitcell_ls
XCL12 bl blb 0 vdd vdd 0 bitcell_ls
XCL13 bl blb 0 vdd vdd 0 bitcell_ls
XCL14 bl blb 0 vdd vdd 0 bitcell_ls
XCL15 bl blb 0 vdd vdd 0 bitcell_ls
CWB bl 0 {wcbl}
CWBB blb 0 {wcbl}
XPC pch pchb bl blb vdd 0 precharge_nload
XWD bl blb 0 0 0 0 0 pch vdd 0 wdrv_alpha
XPCN pch pchb nbl nblb vdd 0 precharge_nload
CWN nbl 0 {wcnb}
CWNB nblb 0 {wcnb}
XMX bl blb nbl nblb dl dlb cs csb vdd 0 colmux2
CWD dl 0 {wcdl}
CWDB dlb 0 {wcdl}
XSA dl dlb sae pchb q qb vdd 0 sense_latch
CQ q 0 10f
CQB qb 0 10f
.ic v(xcl0.q)=0 v(xcl0.qb)={vdd}
.control
set noaskquit
save v(bl) v(blb) v(dl) v(dlb)
tran 10p 8.6n uic
meas tran dl1 find v(dl) at=8.59n
meas tran dlb1 find v(dlb) at=8.59n
meas tran bl1 find v(bl) at=8.59n
meas tran blb1 find v(blb) at=8.59n
meas tran dls find v(dl) at=4.425n
meas tran dlbs find v(dlb) at=4.425n
let ha = dl1 - bl1
let hb = dlb1 - blb1
let hmax = ha*(ha ge hb) + hb*(hb gt ha)
let rdv = abs(dls - dlbs)
echo "RESULT sa_handback $&hmax"
echo "RESULT sa_handback_dl $&ha"
echo "RESULT sa_handback_dlb $&hb"
echo "RESULT handback_read_dv $&rdv"
.endc
