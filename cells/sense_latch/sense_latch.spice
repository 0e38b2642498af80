* sense_latch: isolated cross-coupled-inverter sense latch (pitch 5.76 um); input common mode 0.65-1.2 V.
* SAE=0: transmission gates join the latch nodes A/B to DL/DLB (the nodes track the data lines);
*   latch head (H) and tail (S) switches off; Q=QB=0 (reset nMOS on SAEB, output pMOS sources on the
*   floating head node H).
* SAE=1: gates open (A/B isolated), head and tail on, the low-VT latch regenerates the captured
*   difference from any common mode; DL > DLB gives A=1, B=0, Q=1, QB=0. Outputs valid while SAE stays high.
* Low-VT devices in the latch rows: at ss -40 C, 1.6 V the standard devices have VTn+|VTp| > VDD, so a
* standard latch starting at 0.65-0.72 V barely conducts (0.8 ns+); the lvt pair resolves in ~0.3 ns.
* Data-line equalizer (fourth session): the isolated latch hands its high node (VDD) back to the data line
* when SAE falls; the nMOS bitline loads can only pull a line up, and at ss -40 C the mux no longer conducts
* at DL ~0.9-1.0 V, so the data line stayed ~0.2 V above its bitline into the next write and shared that
* charge into the lowered bitline (extracted tile, ss 1.6 V -40 C: the rewrite after a read failed). XEQD
* (lvt pMOS, gate PCHB) joins DL and DLB during the precharge, so the pair enters the write equal (a
* common-mode step only).
* Head-node reset and a wider equalizer (sixth session, issue 14): after a bounded read (RD 0.6 ns) the data lines
* still ended the 3.0 ns precharge 40-50 mV above their bitlines at ss 1.6 V -40 C (extracted tile) and the code-0
* rewrite of the word just read failed. Probed on the extracted tile: the floating head node H (left near 1.06 V
* when SAE falls) bleeds through the lvt latch pMOS into A/B and so into the data lines during the whole
* precharge, and the single W=1 equalizer left DLB 40 mV above DL. XHD (gate SAEB) empties H while SAE is low,
* so the latch pMOS are off while the latch hangs on the data lines, and three equalizer fingers (W=3) pull
* the pair together; each change alone still left 1 error in 16 cycles, both together none (docs/sense_latch_handback.md).
.subckt sense_latch DL DLB SAE PCHB Q QB VDD VSS
* row E (lvt, three fingers of W=1): data-line equalizer, on while PCHB is low (precharge)
XEQD0 DL PCHB DLB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XEQD1 DLB PCHB DL VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XEQD2 DL PCHB DLB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
* row R (W=0.42): head-node reset, on while SAE is low
XHD H SAEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* row N1 (lvt, W=2): transmission-gate nMOS, latch nMOS, tail (two fingers)
XGNA A SAEB DL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XN1 A B S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35
XT1 S SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XT2 S SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XN2 B A S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35
XGNB B SAEB DLB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
* row N0 (W=0.6): output reset and pull-down nMOS, SAE inverter nMOS (four fingers)
XRQ Q SAEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XDQ Q B VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.35
XIN1 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XIN2 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XIN3 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XIN4 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
XDQB QB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.35
XRQB QB SAEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
* row P1 (lvt, W=1.5): transmission-gate pMOS, latch pMOS, output pMOS (source on the head node)
XGPA A SAE DL VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP1 A B H VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XOQ Q B H VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XOQB QB A H VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP2 B A H VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XGPB B SAE DLB VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
* row P0 (W=1.2): SAE inverter pMOS (two fingers) and head switch (four fingers)
XIP1 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XH1 H SAEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XH2 H SAEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XH3 H SAEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XH4 H SAEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XIP2 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
.ends sense_latch
