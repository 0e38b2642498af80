# The views check's table (scripts/viewcheck.tcl, docs/viewcheck.md; issue 15, deliverable 1): for every bench, one
# device of one extracted netlist it includes, planted with its W scaled, and the figure that must move.
# Sourced by scripts/viewcheck.tcl, which defines viewcheck_row.
#
# viewcheck_row BENCH {
#   cell    the cell (one of the bench's *@cells) whose extracted netlist gets the planted copy
#   device  {model M g GATE sd {A B} [nth K]}: the device line of that netlist, by its model (without the kit's
#           sky130_fd_pr__ prefix), gate net and the two diffusion nets in either order, net names as Magic writes
#           them without its .tN terminal suffix and trailing '#'; it must match exactly one line, or give nth K
#           (the K-th matching line, in file order: one finger of a multi-finger device)
#   scale   factor on that device's w=
#   point   {corner vdd temp code}: one point of the bench's sign-off coverage
#   figure  the figure of the bench that must move by more than VIEWCHECK_TOL
#   params  (optional) -params of the runs (e.g. fewer Monte Carlo runs; the bench's *@shortparams come first)
#   schrun  (optional, default 1) 0: the sch side is proven by the deck alone (byte-identical), no sch run
#   why     why that device moves that figure
# }
# viewcheck_row BENCH { via OTHER point {...} why ... }: a tile bench proven on its decks only: its ext deck includes
#   the very netlist file OTHER's ext deck includes and, with OTHER's planted copy, the very planted file that OTHER's
#   run proves is simulated (see docs/viewcheck.md for the argument).

# relative tolerance: the planted ext figure must differ from the normal one by more than this fraction of the larger
# (numerical noise between two runs of the tile with one device changed elsewhere was below 0.3 %)
set VIEWCHECK_TOL 0.01

# Benches known to fail the check, listed until the fix lands: a listed bench that fails is reported KNOWN-FAIL and not
# counted; a listed bench that passes fails the check (remove it from this list). Empty since issue 15's whole-cell SNM
# benches (the two SNM benches had built half cells from schematic devices, so their ext figure ignored the extraction).
set VIEWCHECK_KNOWN_FAIL {}

# The must-fail case of the check itself (scripts/viewcheck.tcl -mustfail owncopy): a planted copy of this bench whose
# instance of the row's cell is replaced by a bench-local copy of the cell's schematic (the cell's extracted netlist is
# still included, as the SNM benches do) must fail on its ext figure.
set VIEWCHECK_MUSTFAIL cells/colmux2/bench/colmux_pass.spice

viewcheck_row cells/amux_pad/bench/amux_pad_meas.spice {
    cell amux_pad device {model pfet_01v8 g SELB sd {BL PAD_BL} nth 1} scale 2 point {tt 1.8 27 -} figure amux_ron
    why "one of the four pMOS fingers of the selected BL -> PAD_BL gate, which carries most of the current at the bitline level"
}
viewcheck_row cells/bitcell_ls/bench/hold_snm.spice {
    cell bitcell_ls device {model nfet_01v8 g QB sd {Q S}} scale 2 point {tt 1.8 27 -} figure hold_snm
    why "the Q-side pull-down: one inverter's trip point moves, so one lobe of the butterfly shrinks"
}
viewcheck_row cells/bitcell_ls/bench/read_snm.spice {
    cell bitcell_ls device {model nfet_01v8 g WL sd {Q BL}} scale 2 point {tt 1.8 27 -} figure read_snm
    why "the Q-side access device: the read disturb of the low node grows (the pu_missized fault, on the layout side)"
}
viewcheck_row cells/bitcell_ls/bench/mc_write.spice {
    cell wdrv_alpha device {model nfet_01v8 g VDD sd {a_38_520 a_38_520}} scale 2 point {ss_mm 1.6 27 -} figure write_margin_mc_worst
    params {nmc=4}
    why "the always-on charge sink XPD0 sets the code-0 alpha, hence the write margin; 4 of the 40 fixed-seed runs"
}
viewcheck_row cells/bitcell_ls/bench/retention.spice {
    cell bitcell_ls device {model nfet_01v8 g Q sd {QB S}} scale 2 point {ff 1.8 85 -} figure retention_min_diff
    why "the QB-side pull-down, off in the cell that holds Q=0: its leakage from QB fills the floating S and the low node with it"
}
viewcheck_row cells/bitcell_ls/bench/write_alpha.spice {
    cell bitcell_ls device {model pfet_01v8 g QB sd {VDD Q}} scale 2 point {tt 1.8 27 0} figure write_margin
    why "the pull-up of the written node Q: the write fights it"
}
viewcheck_row cells/colmux2/bench/colmux_pass.spice {
    cell colmux2 device {model pfet_01v8 g CS sd {BL0 DL} nth 1} scale 2 point {tt 1.8 27 -} figure colmux_ron
    why "one of the five pMOS fingers of the BL0 -> DL gate, which carries most of the current at the bitline level"
}
viewcheck_row cells/precharge_nload/bench/precharge_level.spice {
    cell precharge_nload device {model nfet_01v8 g PCH sd {VDD BL}} scale 2 point {tt 1.8 27 -} figure precharge_err
    why "the BL load: a stronger load creeps higher in the 3 ns phase; the prediction comes from bench devices of the schematic W"
}
viewcheck_row cells/precharge_pfull/bench/precharge_full.spice {
    cell precharge_pfull device {model pfet_01v8 g PCHB sd {VDD BL}} scale 2 point {tt 1.8 27 -} figure precharge_t50mv
    why "the BL precharge pMOS sets how fast BL rises from 0 V"
}
viewcheck_row cells/row_decoder/bench/rowdec_wl.spice {
    cell row_decoder device {model pfet_01v8 g rowdec_slice_8/a_591_360 sd {rowdec_slice_8/WL rowdec_slice_8/VDD} nth 1} scale 2
    point {tt 1.8 27 -} figure wl_delay
    why "one of the two pMOS fingers of row 0's word-line driver (slice 8 of the layout drives WL0), which raises WL0"
}
viewcheck_row cells/sense_latch/bench/handback.spice {
    cell sense_latch device {model pfet_01v8_lvt g SAE sd {a_173_746 DL}} scale 2 point {tt 1.8 27 -} figure sa_handback
    why "the DL-side isolation pMOS of the latch: it hands the latch node back to DL when SAE falls"
}
viewcheck_row cells/sense_latch/bench/offset_mc.spice {
    cell sense_latch device {model nfet_01v8_lvt g a_173_746 sd {a_245_484 a_315_746}} scale 2 point {ss_mm 1.6 27 -} figure sa_offset_worst
    params {nmc=4}
    why "one nMOS of the latch's cross-coupled pair: a systematic offset far above the mismatch; 4 of the 40 fixed-seed runs"
}
viewcheck_row cells/sense_latch/bench/sa_delay.spice {
    cell sense_latch device {model pfet_01v8_lvt g a_245_484 sd {Q a_315_1420}} scale 0.5 point {tt 1.8 27 -} figure sa_delay
    why "the output pMOS that raises Q (the edge sa_delay times); the tail and cross-coupled devices move it by under 0.5 % at x2"
}
viewcheck_row cells/ssw_delay/bench/ssw_timing.spice {
    cell ssw_delay device {model nfet_01v8 g OPEN sd {a_4379_90 VSS}} scale 2 point {tt 1.8 27 0} figure ssw_delay
    why "the slow (L 1.2 um) nMOS of the delay stage that pulls X down after OPEN rises"
}
viewcheck_row cells/wdrv_alpha/bench/write_alpha.spice {
    cell wdrv_alpha device {model nfet_01v8 g VDD sd {a_38_520 a_38_520}} scale 2 point {tt 1.8 27 0} figure alpha
    why "the always-on charge sink XPD0: the only sink at code 0, so alpha follows its channel capacitance"
}
viewcheck_row cells/wdrv_full/bench/write_full.spice {
    cell wdrv_full device {model nfet_01v8 g WE sd {a_147_160 VSS}} scale 2 point {tt 1.8 27 -} figure write_t10
    why "the WE pull-down in series with the data device discharges BL"
}
viewcheck_row bench/energy.spice {
    cell tile device {model nfet_01v8 g VDDAX sd {XCX0/S VSS}} scale 0.5 point {tt 1.8 27 3} figure energy_ratio
    schrun 0
    why "the source switch of the baseline column's row-0 cell (gate on VDDAX): the bounded read's BLX swing and its recharge, i.e. energy_base, follow it (one low-swing column's device moves energy_ls by 1/16 of its own share only)"
}
viewcheck_row bench/energy_twin.spice {
    cell wdrv_alpha device {model nfet_01v8 g VDD sd {a_38_520 a_38_520}} scale 2 point {tt 1.8 27 3} figure energy_ratio_twin
    why "the always-on charge sink XPD0 of the twin's low-swing column (C-only view): alpha and its recharge energy"
}
viewcheck_row bench/pattern.spice {
    via bench/energy.spice point {tt 1.8 27 0}
    why "the same flat C-only tile netlist file as the energy bench (a run is 1.5-6 min)"
}
viewcheck_row bench/cycle.spice {
    via bench/energy.spice point {ss 1.6 85 3}
    why "the same flat C-only tile netlist file as the energy bench (a run is ~6 min)"
}
viewcheck_row bench/calibration.spice {
    via bench/energy.spice point {tt 1.8 27 0}
    why "the same flat C-only tile netlist file as the energy bench (a run is 3-4 min)"
}
