* wdrv_alpha: low-swing write driver of one column (pitch 2.88 um), alpha set by charge sharing.
* PCH high: XRST empties the charge node CN to VSS (bitlines precharge meanwhile).
* Write: D (or DB) selects BL (or BLB) through XSEL (XSELB); the WE pulse closes XWE and the chosen
* bitline shares its charge with CN: alpha ~ Vpre*Cs/(Cs+Cbl), Cs = the channel capacitance of the
* charge-sink pull-down devices XPD0..XPD2 (gate = plate, channel = CN; inverted because the gate is at
* VDD and CN stays below VDD-VTH) plus the junctions on CN.
*   XPD0 always on (gate VDD); XPD1 on when T0=1; XPD2 on when T1=1 (gate low = no channel = ~no cap).
* XPD0 L 0.15 -> 0.18 (2026-12-16): with WE held through the WL pulse the WE falling-edge kick (~20 mV) no
* longer adds to alpha, and the keeper junction (XKDB, W 2) adds ~2 fF on BL; 0.18 restores code 0 >= 0.15 V.
* Sink resized (2026-12-16, third session): the extracted tile's column (wire 16.5 fF plus 16 access
* junctions, precharge, keeper, mux and, when selected, the data line) loads the written line with ~32 fF,
* not the 18 fF estimate, and code 0 gave ~0.13 V at ss 1.6 V 85 C on the tile; W 1.75 -> 2.0 and
* L 0.26/0.19/0.45 -> 0.45/0.20/0.47 (code-0 sink area x2.0) bring it back over 0.15 V with cbl = 32 fF.
* The pull-downs are the devices whose size sets how much charge leaves the bitline: cut to
* W=0.42 they absorb a small fraction of the charge and alpha drops below 0.15 V at every code.
* Keeper of the unwritten bitline (WE must stay high to the end of the word-line pulse): nMOS stacks
* VDD -> XKWB (gate WE) -> KB -> XKD (gate D) -> BLB and VDD -> XKWA (gate WE) -> KA -> XKDB (gate DB) -> BL,
* i.e. on only on the side that is NOT lowered. The data-gated device sits on the bitline side, so the
* lowered line sees only the junction of an off device (no charge from the stack's middle node).
* A source follower (gates at VDD): it holds the line near VDD-VTH and sources current only when the
* cell's charge sharing (old low node and the floating common source S filling from the bitline when
* WL rises) pulls the line down.
* Sink re-split (fourth session, 2026-12-16): L 0.45/0.20/0.47 -> 0.60/0.17/0.35, the same total (code 3
* unchanged) with a larger always-on part: at ss 1.6 V -40 C on the extracted tile code 0 (0.166 V) lost the
* rewrite to the cell's charge (3 errors in 16 cycles with lvt keepers); with XPD0 at L 0.60 it passed.
* Keepers low-VT (fourth session, 2026-12-16): with standard devices the two-high follower stops near
* VDD - VTn(body) ~0.6 V at ss 1.6 V -40 C, under the 0.79 V line it should hold; the unwritten bitline then
* sagged 0.1 V while the cell's low node and common source filled from it (extracted tile, code 0: the write
* differential fell from 0.16 V to ~0.03 V at word-line fall). lvt keepers halved the pattern errors there.
.subckt wdrv_alpha BL BLB D DB WE T0 T1 PCH VDD VSS
XSEL  BL  D   X   VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XSELB BLB DB  X   VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XWE   X   WE  CN  VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XRST  CN  PCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD0  CN  VDD CN  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.60
XPD1  CN  T0  CN  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.17
XPD2  CN  T1  CN  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.35
XKWB  VDD WE  KB  VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.15
XKD   KB  D   BLB VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.15
XKWA  VDD WE  KA  VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.15
XKDB  KA  DB  BL  VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.15
.ends wdrv_alpha
