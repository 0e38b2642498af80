# amux_pad: bitline-to-pad analog mux slice

One slice per column (pitch 2.88 um, height 7.44 um, 21.4 um2); 17 slices (16 low-swing columns + the
baseline column) abut in a row and share two horizontal met1 buses PAD_BL (y=2.35) and PAD_BLB (y=2.78).
Pad choice: **two analog pads**, PAD_BL bus to the pad_core of one `sky130_fd_io__top_analog_pad`, PAD_BLB
bus to a second one; BL and BLB of the chosen column are read at the same time.
Select: per-column SEL/SELB inputs (met2 verticals x=0.96 / 1.92, full height) driven from the tile edge.
Devices: nMOS W=0.8 L=0.15 (one finger) + pMOS 5 x W=0.8 L=0.15 per transmission gate. At the bitline
level (~VDD-VTH, 0.9-1.3 V) the nMOS is almost off (body-biased threshold); the pMOS carries the current.
met2 BL x=0.48 / BLB x=2.40 pass straight through (PINMAP of bitcell_ls); x=1.44 is free for SW.

## Figures (bench/amux_pad_meas.spice, vbl = VDD-0.6 V, sch / ext)
- amux_ron (BL->PAD_BL, 10 mV at vbl): worst ss 1.6 V 27 C 7.07 k (sch) / 7.44 k (ext); tt 1.8 V 2.18 k / 2.55 k.
- amux_leak (16 off channels onto a bus held at vbl): worst ff 85 C 0.42 uA, with ALL 16 off bitlines at
  VDD (pMOS subthreshold, Vsg=0); with off bitlines at 0 V only 0.44 nA. In the real tile only the
  baseline column's pair can sit at VDD, i.e. ~1/16 of that (~26 nA at ff 85 C); low-swing columns
  precharged to ~vbl leak ~0.
- amux_settle (|pad - bl| < 5 mV, pad starting at 0 V, bitline held by its nMOS load): worst ss 1.6 V 27 C
  4.8 us (sch) / 4.9 us (ext); ff 1.8 V 85 C 0.38 / 0.42 us.
- amux_pad_err (pad minus held bitline at 40 us): below 2 mV at every corner.
- amux_bl_droop (held bitline with mux+pad vs an identical held bitline without them, at 40 us):
  0.33-0.41 V. This is the charge-sharing / loading problem below, not a mux error.

## Charge sharing and what the pad can measure
- Pad side capacitance: 10 pF instrument + ~0.17 pF pad_core + the bus (17 slices of junction and met1,
  ~0.1 pF). A bitline is ~30 fF. Connecting a **floating** bitline at V_bl to a pad at V_pad gives
  V = (30 fF V_bl + 10.3 pF V_pad)/10.33 pF: the bitline's own information is divided by ~340
  (a 0.15 V alpha becomes ~0.4 mV) and the bitline is dragged to the pad voltage. A floating bitline
  (word line pulse, write without holding) can NOT be read through the pad; the act of selecting it
  destroys its state (and, if the column's cells are on the bitline with WL high, the pad can even
  write the cell).
- Hence the plan must read only **actively held** bitlines: precharge on, or write driver on, for the
  whole time the pad settles (us scale: 0.4-5 us, bench amux_settle), SEL switched only while held.
- Even a held bitline is loaded: in DC the 10 MOhm probe draws ~0.1 uA, which the nMOS precharge load
  supplies in subthreshold. The held level is then VDD - V_GS(load at ~0.1 uA + leakage), 0.33-0.41 V
  below an unloaded load left for 40 us (which creeps toward VDD without limit - an nMOS load has no
  DC level). The pad reading is therefore a constant-current threshold, not the dynamic precharge
  level at the end of a 3 ns precharge phase (precharge_nload bench). Consequences for the plan:
  1. read BL and BLB on the two pads at the same time with matched instrument loads; the difference
     BL-BLB cancels the common load-dependent shift to first order (only load mismatch remains);
  2. for alpha: hold BL by the write driver (low impedance, its pull-down current >> 0.1 uA) and BLB
     by the precharge load; alpha_pad = V(PAD_BLB) - V(PAD_BL), and calibrate it against the
     simulated DC version of the same condition (same probe load) rather than against the 3 ns level;
  3. keep the probe current known (10 MOhm, or better an electrometer >= 1 GOhm), avoid 85 C for the
     calibration (leakage of the baseline column's off slice adds ~26 nA at ff 85 C), and park the
     baseline column at its low level or deselect it from precharge while low-swing columns are read.
- Ron matters little in DC (0.1 uA x 7.4 k = 0.7 mV); it sets the settling together with the load's
  subthreshold output resistance (n Vt / 0.1 uA ~ 400 k) and the 10 pF.

## Sign-off
DRC amux_pad_ctx (3 abutting slices) and amux_pad: 0 errors drc(full). LVS amux_pad: unique match, no
property errors. Layout: amux_pad_draw.tcl (uses ../colmux2/rp_layout.tcl painting helpers).
