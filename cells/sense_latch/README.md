# sense_latch: isolated cross-coupled-inverter sense latch with a data-line equalizer and a head-node reset (5.76 x 13.80 um = 79.5 um2)

Pins: `DL DLB SAE PCHB Q QB VDD VSS` (PCHB added in the fourth session, met1 rail y 13.20-13.50); DL/DLB met2 x=1.92/3.84 at the top edge, Q/QB met2
x=0.48/5.28 at the bottom edge, VSS (1.40-1.88), SAE (2.10-2.33), VDD (11.15-11.63) met1 rails, n-well at the
top edge (from y=6.40); x=1.44/4.32 stay free of met2 for SW. Row R (y 0-1.40, the head-node reset, seventh
session) sits under the VSS rail; every row above it moved up 1.40 um. The tile takes the height from the
cell's FIXED_BBOX and places it with no other change.

## Why the StrongARM was replaced
The data lines arrive at 0.72-0.80 V (nMOS precharge minus PCH feedthrough) and the read range is 0.65-1.2 V.
An nMOS input pair at 0.65-0.72 V gate is sub-threshold at ss (VTn ~0.8 V at -40 C, L 0.3-0.5).
A pMOS input pair fails the other end: at 1.2 V CM and VDD 1.6 V its |VGS| is 0.4 V, and the standard pfet has
|VT| ~1.0-1.1 V at ss -40 C (measured: 0.27 uA/um at |VGS|=1.0 V, L=0.3). So the latch takes the data lines
onto its own nodes and regenerates from any common mode:

- SAE=0: transmission gates (nMOS gate SAEB + pMOS gate SAE, so 0.65 V and 1.2 V both pass) join latch nodes
  A/B to DL/DLB; head pMOS (H) and tail nMOS (S) off; Q=QB=0 (reset nMOS on SAEB; output pMOS sources sit on
  the floating H, so no crowbar current while the nodes sit at mid-rail).
- SAE=1: gates open, tail on at once, head on one inverter delay later; A/B regenerate; Q=NOR-like(B):
  pMOS (gate B, source H) + pull-down (gate B) + reset (gate SAEB). DL>DLB gives Q=1.

Standard devices cannot regenerate from 0.65-0.72 V at ss -40 C, 1.6 V: VTn+|VTp| (~0.8+1.05 V) > VDD, a
standard latch starting at 0.65 V had 0.1-0.3 uA/um of trip current and took > 1 ns (measured, first try).
The latch, gates, tail and output pMOS are therefore low-VT (`nfet_01v8_lvt`, `pfet_01v8_lvt`, ~30x the
trip current at the same point). lvt and standard gates are kept >= 0.58 um apart (lvtn.3a/3b, 0.36/0.415).

Sizes (W/L um): row N1 lvt W=2: gates L=0.15, latch nMOS L=0.35, tail 2x L=0.15; row P1 lvt W=1.5: gates
L=0.35 (lvt pfet minimum), latch pMOS L=0.35, output pMOS L=0.35; row N0 W=0.6: reset L=0.15, pull-down
L=0.35, SAE inverter 4x L=0.15; row P0 W=1.2: inverter 2x, head 4x (L=0.15); row E (lvt) 3x W=1: data-line
equalizer L=0.35; row R W=0.42: head-node reset L=0.15. 38 devices.
The head width was the main lever on the extracted delay (2 fingers: 0.568 ns, 4 fingers: 0.488 ns at
ss 1.6 V 27 C), then latch L 0.45 -> 0.35 and the 4-finger inverter (0.411 ns).

## Hand analysis
- Offset: the latch decides on (A-B) plus the VT mismatch of both cross-coupled pairs (nMOS and pMOS both
  conduct at the start) plus the gates' charge-injection mismatch. Scaling the kit figures by area:
  nfet_lvt W=2 L=0.35 ~ 26 mV*sqrt(0.15/0.70) ~ 12 mV, pfet_lvt W=1.5 L=0.35 ~ 23 mV*sqrt(0.063/0.525)
  ~ 8 mV per device; a pair difference is sqrt(2) x, gm-weighted about half each -> sigma_in ~ 10-12 mV,
  worst of 40 runs (~2.2 sigma) ~ 25 mV. MC: sigma 12.1 mV (sch) / 9.5 mV (ext), worst 29.9 / 18.9 mV (ss_mm).
- Kickback: while SAE is low the latch nodes (~8-10 fF each) hang on DL/DLB; at SAE rise the opening gates
  inject symmetric charge (common mode) and the gates' nMOS stays on for one inverter delay while the tail
  already pulls: the data lines see the latch regenerate in the data direction (bench with 7 kOhm mux + 20 fF:
  DL-DLB grows 60 -> 74 mV, common mode dips to 0.73 V). At SAE fall the gates reconnect nodes that sit at the
  rails: ~1.6 V * C_node/(C_node+C_DL) plus the head still on for one inverter delay drives the data lines
  apart in the direction of the data read (measured 0.6-0.7 V on 20 fF DL / 30 fF bitline through the mux).
  This write-back is in the read direction (it reinforces the read cell) and is removed by the bitline
  equalizer (precharge_nload XEQ on PCH) at the next precharge; SAE must fall only when PCH (equalizer) will
  follow before the next read. It is larger than the StrongARM's (gate-only) kickback: see open problems.
- Resolve time: tau = C_node/(gm_n+gm_p); at 0.72 V, ss 1.6 V the lvt pair carries ~7 uA/um at the trip
  point, C_node ~10 fF (ext) -> tau ~40-60 ps, ln(1.6 V/60 mV) ~ 3.3 tau plus the inverter / head delay
  (~70 ps) and the output stage (10 fF) -> ~0.35-0.45 ns; measured 0.41-0.43 ns (ext).

## Figures (benches; vcm = VDD-0.88 V: 0.72 V at 1.6 V, 0.92 V at 1.8 V)
Seventh session (head-node reset, three-finger equalizer), run_benches -profile signoff; the fourth session's
figures of the previous latch in parentheses.
sa_delay (SAE 50 % to Q 50 %, dv=60 mV, 10 fF loads), sch / ext: ss 1.6 V 27 C 0.314 / 0.437 ns (0.310 / 0.411),
the worst of the 10 points at 27 C; tt 1.8 V 0.197 / 0.279 ns; ff 1.8 V 0.170 / 0.245 ns. At SAE rise the head
now charges H from 0 V (it floated near 1 V before): +1.5 % sch, +6 % ext.
sa_delay_small (dv=10 mV) ss 1.6 V 0.399 / 0.561 ns (0.395 / 0.529).
sa_delay_hicm (vcm=1.2 V) ss 1.6 V 0.240 / 0.331 ns (0.239 / 0.317).
offset_mc (40 runs, setseed 7, 9-step bisection, 0.4 mV resolution), vcm 0.72 V at 1.6 V:
ss_mm worst 45.1 (sch) / 20.5 (ext) mV, sigma 13.1 / 9.0 mV; fs_mm worst 36.1 / 24.4 mV. The previous latch on
this machine, same bench: ss_mm sch worst 33.8 mV, sigma 10.9 mV (the README's older 29.9 came from an earlier
run). Three more devices shift the fixed-seed draws of every later device, so the two 40-run sets are different
samples; the sigma moved +20 % in sch and -5 % in ext.
sa_margin (60 mV - worst): 14.9 mV (sch), 39.5 mV (ext) -> spec row sa_offset PASS.
handback (row sa_handback, every corner/supply/temperature, both views): the data lines end the precharge after a
bounded read 1.6 mV (ff 1.8 V 85 C sch) to 60 mV (fs 1.6 V -40 C) under their bitlines; the previous latch gave
+2.0 mV at ss 1.6 V -40 C (sch, the bench on the old schematic).

Sign-off: DRC sense_latch_ctx (2 abutted) and sense_latch 0 errors drc(full); LVS unique match, no property
errors; PEX build/signoff/sense_latch/sense_latch.pexrc.spice. Tile (size 16) DRC 0 and LVS pass unchanged.

## Open problems
- SAE-fall write-back onto DL/DLB (above): the head node reset and the three-finger equalizer (below) keep the
  data lines at or under their bitlines after the precharge (bench handback.spice); the write-back itself stays
  (the high node B shares into DLB, and the head stays on one inverter delay after the transmission gates'
  pMOS turns on: a delayed SAE on those gates would remove that part, docs/sense_latch_handback.md).
- lvt devices are new to the project (the kit's standard lvt models and Magic types nfetlvt/pfetlvt).

## Data-line equalizer (fourth session, 2026-12-16)
After a read the latch's high node (at VDD) rejoins its data line when SAE falls and lifts it to ~1.0 V. The
nMOS bitline loads only pull up, and at ss 1.6 V -40 C neither half of the mux conducts at DL ~0.9 V (the
pMOS is body-biased off, the nMOS has ~0.8 V of drive), so the line stayed there (measured on the extracted
tile: DLB 0.94 V against a 0.79 V bitline, 9 ns after the read). The next write of that column lowered BLB
to 0.60 V, then the mux leaked the data line's charge into it and BLB came back to 0.70 V before the word
line rose: the rewrite after a read failed (pattern, code 0: 14 errors). A lvt pMOS (W 1, L 0.35, gate PCHB)
between DL and DLB equalizes the pair in every precharge; it is off (gate at VDD) in reads and writes.
Checked first with the device added to the extracted tile netlist, then drawn: row E above the VDD rail
(cell 10.40 -> 12.40 um high), DRC 0, LVS match.

## Head-node reset and a wider equalizer (seventh session, 2026-12-17, issue 14)
With the bounded read (RD 0.6 ns) the data lines still ended the precharge 40-50 mV above their bitlines on the
extracted tile at ss 1.6 V -40 C, and the code-0 rewrite of the word just read failed (6 errors in 16 cycles).
The probe (docs/sense_latch_handback.md) showed two sources: the floating head node H, left near 1.06 V when SAE
falls, bleeding through the lvt latch pMOS into A/B and the data lines for the whole precharge, and the W=1
equalizer leaving DLB above DL. XHD (nMOS W 0.42, gate SAEB, row R) holds H at 0 V while SAE is low; the
equalizer became three W=1 fingers. Each alone still left 1 error; together 0 errors at every code, both views
(16 cycles), and the full 40-cycle march at code 0 passes there. handback.spice holds the mechanism at the
column level at every corner (row sa_handback: the data lines end the precharge at or below their bitlines).
