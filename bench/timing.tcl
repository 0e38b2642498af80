# The tile controller's timing: one place for bench/gen_benches.tcl (pattern, cycle, energy) and
# bench/gen_energy_twin.tcl (the energy twin runs the energy bench's sequence with the same timing, shunt and static pins).
set TIMING_PARAMS {tstart=0.2n dcode=3 wehold=1 twe=0.6n twen=3.6n tpcw=1.0n tdev=1.3n trd=0.6n tsae=1.0n tedge=50p}
set TIMING_CYCLES {tcyc_w=8.4n tcyc_r=5.6n tcyc_v=5.6n}
set TIMING_CSHUNT 1e-15
# the active parts of the cycles and the trim-pin levels derived from the parameters above (bench text, no trailing newline)
set TIMING_DERIVED [string trimright {.param tact_w={0.2n+twe+twen+tpcw} tact_r={0.1n+tdev+tsae+0.2n}
* ---- trim: alpha code T1 T0 = code (driver), switch-to-word-line delay code DC1 DC0 = dcode
.param t1v={code>1.5 ? vdd : 0}
.param t0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
.param dc1v={dcode>1.5 ? vdd : 0}
.param dc0v={(dcode-(dcode>1.5 ? 2 : 0))>0.5 ? vdd : 0}
} \n]
# the tile's static pins (analog-mux select off, trim and delay codes, pads on 1 GOhm), driven alike by both
set TILE_STATIC_PINS [string trimright {VSELB vselb 0 {vdd}
VT0 t0 0 {t0v}
VT1 t1 0 {t1v}
VDC0 dc0 0 {dc0v}
VDC1 dc1 0 {dc1v}
RPADA pad_bl 0 1e9
RPADB pad_blb 0 1e9
} \n]
