* sense_latch: StrongARM latch sense amplifier (pitch 5.76 um), nMOS input pair.
* SAE=0: ON/OP precharged to VDD, Q=QB=0. SAE=1: tail on, latch resolves;
* DL > DLB gives Q=1, QB=0. Outputs valid while SAE stays high.
.subckt sense_latch DL DLB SAE Q QB VDD VSS
* tail, two fingers
XT0 T SAE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XT1 T SAE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* input pair
XI1 X DL  T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
XI2 Y DLB T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
* cross-coupled nMOS
XN3 ON OP X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN4 OP ON Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
* cross-coupled pMOS
XP5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
* precharge
XP7 ON SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
XP8 OP SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
* output inverters
XNQ  Q  ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XPQ  Q  ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XNQB QB OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XPQB QB OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends sense_latch
