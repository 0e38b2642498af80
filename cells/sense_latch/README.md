# sense_latch: isolated cross-coupled-inverter sense latch with a data-line equalizer (5.76 x 12.40 um = 71.4 um2)

Pins: `DL DLB SAE PCHB Q QB VDD VSS` (PCHB added in the fourth session, met1 rail y 11.80-12.10); DL/DLB met2 x=1.92/3.84 at the top edge, Q/QB met2
x=0.48/5.28 at the bottom edge, VSS (0-0.48), SAE (0.70-0.93), VDD (9.75-10.23) met1 rails, n-well at the
top edge (now from y=5.00); x=1.44/4.32 stay free of met2 for SW. The tile places it with no change.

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
L=0.35, SAE inverter 4x L=0.15; row P0 W=1.2: inverter 2x, head 4x (L=0.15); row E (lvt) W=1: data-line equalizer L=0.35. 35 devices.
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
sa_delay (SAE 50 % to Q 50 %, dv=60 mV, 10 fF loads), sch / ext:
ss 1.6 V 27 C 0.310 / 0.411 ns (-40 C 0.323 / 0.430, worst of all 30 corner/supply/temp points);
tt 1.8 V 0.195 / 0.263 ns; ff 1.8 V 0.169 / 0.232 ns.
sa_delay_small (dv=10 mV) ss 1.6 V 0.395 / 0.529 ns (worst -40 C 0.417 / 0.556).
sa_delay_hicm (vcm=1.2 V) ss 1.6 V 0.239 / 0.317 ns (worst 85 C 0.245 / 0.325).
Extra check (ad hoc, not a bench): vcm=0.65 V, 60 mV, -40 C: ss 1.6 V 0.331 / 0.449 ns, sf 0.292 / 0.401,
fs 0.246 / 0.339; vcm 1.2 V fs/sf 1.6 V -40 C 0.183-0.212 / 0.247-0.284 ns.
offset_mc (40 runs, setseed 7, 9-step bisection, 0.4 mV resolution), vcm 0.72 V at 1.6 V:
ss_mm worst 29.9 (sch) / 18.9 (ext) mV, sigma 12.1 / 9.5 mV; fs_mm worst 27.9 / 17.8 mV.
sa_margin (60 mV - worst): 30.1 mV (sch), 41.1 mV (ext) -> spec row sa_offset PASS.

Sign-off: DRC sense_latch_ctx (2 abutted) and sense_latch 0 errors drc(full); LVS unique match, no property
errors; PEX build/signoff/sense_latch/sense_latch.pexrc.spice. Tile (size 16) DRC 0 and LVS pass unchanged.

## Open problems
- SAE-fall write-back onto DL/DLB (above): its effect on the next write is removed by the data-line equalizer
  (below); the write-back itself stays (a few fC per read that the precharge now absorbs).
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
