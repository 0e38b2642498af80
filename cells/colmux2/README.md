# colmux2: 2:1 column mux (one column pair, 5.76 x 7.44 um = 42.9 um2)

CS=0 selects (BL0,BLB0), CS=1 selects (BL1,BLB1) onto (DL,DLB); CS and CSB are horizontal met1 rails.
Transmission gates: nMOS W=0.8 (1 finger) + pMOS 5 x W=0.8 (L=0.15).

Why transmission gates: the bitlines sit at VDD-VTH (0.9-1.3 V); an nMOS with its gate at VDD is then at
its body-biased threshold: bench colmux_pass measures a lone nMOS (W=0.8) at 4.5 MOhm (ff 1.6 V) to
110 MOhm (ss 1.8 V) - it cannot pass a read. The pMOS has Vsg = V_bl (~1 V) but a reverse body bias
(well at VDD); one W=0.8 finger gave 35 k at ss 1.6 V, hence five fingers.

Figures (colmux_pass, vbl=VDD-0.6, 30 fF bitlines, 20 fF on DL/DLB; sch / ext):
- colmux_ron: ss 1.6 V 7.07 k / 7.47 k; tt 1.8 V 2.18 k / 2.59 k; ff 1.8 V 1.74 k / 2.14 k.
- colmux_read_loss (BL differential minus DL differential after a 2 ns, ~110 mV development): ss 1.6 V
  22.6 / 21.6 mV (~20 %), tt 1.8 V 4.0 / 4.7 mV.
- colmux_write_t5mv (DL stepped by alpha=0.15 V, BL within 5 mV): ss 1.6 V 3.30 / 3.72 ns; tt 1.8 V
  0.42 / 0.51 ns. The nMOS helps here (its source is the lowered DL).
- colmux_desel_disturb (move of the deselected pair): 0 (sch), 1.2 mV (ext).

Floorplan: met2 BL0 0.48, BLB0 2.40, BL1 3.36, BLB1 5.28 enter at the top (bitcell_ls PINMAP);
x=1.44 and 4.32 free of met2 for SW; DL leaves at the bottom in met2 x=1.92, DLB x=3.84 (sense_latch
takes them at the same x). VSS rail + tap at the bottom (y 0-0.48), VDD rail + tap at the top.
Sign-off: DRC colmux2_ctx (2 abutted) and colmux2 0 errors drc(full); LVS unique match, no property errors.
rp_layout.tcl holds the painting helpers used by colmux2, sense_latch and amux_pad.
