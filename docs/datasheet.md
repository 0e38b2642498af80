# memwrite-swing-tile datasheet

Generated 2026-12-16 19:42 UTC by `taskset -c 6,7 bash .ci/run (make test, 2 cores, commit ff65613), then tclsh scripts/signoff.tcl size <leaf> for each leaf, then tclsh scripts/datasheet.tcl -spec build/spec_check_short.txt` (scripts/datasheet.tcl) from the results under build/. Every figure below comes from a bench or sign-off run.

## Specification table (brief figure beside ours; worst case over the sign-off coverage)

Source: build/spec_check_short.txt.

```
row              brief row                brief figure                                                 our limit          worst      worst at                           margin    worst sch worst ext verdict
------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------
supply           Supply                   1.8 V, 1.6 V minimum                                         <= 0 errors        0          ff 1.8V 85C ext code 0             0         0         0         PASS
precharge        Precharge level          VDD-VTH within 50 mV of hand analysis                        <= 50.0 mV         24.8       ss 1.6V -40C sch                   25.2      24.8      16.2      PASS
write            Write success            every trim code at ss, ff, sf and fs                         >= 1 ok            1          ff 1.8V -40C ext code 0            0         1         1         PASS
write_alpha_lo   Write success            (alpha window) alpha 0.15 to 0.30 V                          >= 150 mV          189        ss 1.6V -40C ext code 0            38.7      244       189       PASS
write_nodestroy  Write success            (alpha = 0 keeps data) (implied: writes not destructive)     >= 1 ok            1          ff 1.8V -40C ext code 0            0         1         1         PASS
write_mc         Write success            (Monte Carlo, lowest code) 40 fixed-seed runs keep the windo >= 1 ok            1          fs_mm 1.6V 27C ext                 0         1         1         PASS
cycle_write      Write and read cycle     (write cycle) at most 10 ns at ss, 1.6 V                     <= 10.0 ns         6.04       ss 1.6V 85C ext code 3             3.96      6.04      6.04      PASS
cycle_read       Write and read cycle     (read cycle) at most 10 ns at ss, 1.6 V                      <= 10.0 ns         3.14       ss 1.6V 85C ext code 3             6.86      3.14      3.14      PASS
sa_offset        Write and read cycle     (sense margin) (implied by the read cycle)                   >= 0 mV            26.2       ss_mm 1.6V 27C sch                 26.2      26.2      35.2      PASS
hold_snm         Hold SNM                 at least 150 mV                                              >= 150 mV          614        ss 1.6V 85C ext                    464       614       614       PASS
read_snm         Read SNM, switch closed  at least 70 mV                                               >= 70.0 mV         129        ff 1.8V 85C ext                    58.9      129       129       PASS
retention        Floating-node retention  no flip over twice the pulse width                           >= 2 x pulse       50.0       ff 1.8V 85C ext                    48.0      50.0      50.0      PASS
energy           Energy per write-read cy at most half of the baseline column                          <= 0.5 x baseline  0.197      ff 1.8V 27C ext code 3             0.303     0.195     0.197     PASS
energy_total     Energy per write-read cy (whole column with periphery share) at most half of the base <= 0.7 x baseline  0.366      ss 1.6V 27C sch code 3             0.334     0.366     0.333     PASS
calibration      (measurement plan)       (alpha from pad readings) (not in the brief table)           <= 10.0 mV         1.82       ff 1.8V 27C ext code 0             8.18      -         1.82      PASS
cell_area        Cell area                at most 9 um2                                                <= 9 um2           8.93       ext                                0.072     -         8.93      PASS
spec check (short): 16 passed, 0 failed
```

## Tile

- Tile size (16 x 16 array, periphery, baseline column, analog mux): 109.36 x 100.00 um = 10936 um2
- Pins (96), in schematic order: `A0 A1 A2 A3 WEN RD DLY0 DLY1 PCH PCHB WE0 WE1 T0 T1 CS CSB SAE D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 DX DBX WEX QX QBX SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX`
- Transistors in the extracted tile netlist (build/signoff/tile/tile.pexc.spice): 3252
- Transistors in the generated tile schematic (build/tile/tile.spice): 3252

## Sign-off status and leaf areas

| cell | DRC (drc(full)) | LVS (netgen) | area (um) |
|---|---|---|---|
| amux_pad | - | match | 2.88 x 7.44 = 21.4 um2 |
| amux_pad_ctx | 0 errors | - | - |
| bitcell_ls | - | match | 2.88 x 3.10 = 8.9 um2 |
| bitcell_ls_2x2 | 0 errors | match | - |
| colmux2 | - | match | 5.76 x 7.44 = 42.9 um2 |
| colmux2_ctx | 0 errors | - | - |
| precharge_nload | - | match | 2.88 x 7.92 = 22.8 um2 |
| precharge_nload_ctx | 0 errors | - | - |
| precharge_pfull | - | match | 2.88 x 7.92 = 22.8 um2 |
| precharge_pfull_ctx | 0 errors | - | - |
| row_decoder | 0 errors | match | 29.80 x 50.21 = 1496.3 um2 |
| rowdec_inv | 0 errors | match | - |
| rowdec_slice | 0 errors | match | - |
| sense_latch | - | match | 5.76 x 12.40 = 71.4 um2 |
| sense_latch_ctx | 0 errors | - | - |
| ssw_delay | 0 errors | match | 43.52 x 3.32 = 144.5 um2 |
| tile | 0 errors | match | - |
| tile_32 | 0 errors | - | - |
| wdrv_alpha | - | match | 2.88 x 13.40 = 38.6 um2 |
| wdrv_alpha_ctx | 0 errors | - | - |
| wdrv_full | - | match | 2.88 x 5.45 = 15.7 um2 |
| wdrv_full_ctx | 0 errors | - | - |

## Alpha per trim code

| corner | VDD | T (C) | view | code 0 (mV) | code 1 (mV) | code 2 (mV) | code 3 (mV) |
|---|---|---|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 261.4 | 290.8 | 325.6 | 350.6 |
| ff | 1.8 | -40 | sch | 312.4 | 349.0 | 391.3 | 421.0 |
| ss | 1.6 | -40 | ext | 188.7 | 209.3 | 232.9 | 250.6 |
| ss | 1.6 | -40 | sch | 243.8 | 271.5 | 302.5 | 325.1 |
| tt | 1.8 | 27 | ext | 261.0 | 289.4 | 322.4 | 346.7 |
| tt | 1.8 | 27 | sch | 313.7 | 349.8 | 390.8 | 420.1 |

## Precharge level (read 3.0 ns after PCH rises)

Low-swing column (nMOS loads, precharge_nload), the level and its distance from the hand-analysis VDD-VTH(body):

| corner | VDD | T (C) | view | code - (mV) |
|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 1063.6 |
| ff | 1.8 | -40 | sch | 1069.9 |
| ss | 1.6 | -40 | ext | 787.0 |
| ss | 1.6 | -40 | sch | 794.8 |
| tt | 1.8 | 27 | ext | 1053.2 |
| tt | 1.8 | 27 | sch | 1061.3 |

| corner | VDD | T (C) | view | code - (mV) |
|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 13.4 |
| ff | 1.8 | -40 | sch | 20.1 |
| ss | 1.6 | -40 | ext | 16.2 |
| ss | 1.6 | -40 | sch | 24.8 |
| tt | 1.8 | 27 | ext | 8.0 |
| tt | 1.8 | 27 | sch | 16.7 |

Baseline column (pMOS, precharge_pfull):

| corner | VDD | T (C) | view | code - (mV) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 1800.0 |
| ff | 1.8 | 27 | sch | 1800.0 |
| ss | 1.6 | 27 | ext | 1600.0 |
| ss | 1.6 | 27 | sch | 1600.0 |
| tt | 1.8 | 27 | ext | 1800.0 |
| tt | 1.8 | 27 | sch | 1800.0 |

## Sense latch delay

| corner | VDD | T (C) | view | code - (ps) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 231.6 |
| ff | 1.8 | 27 | sch | 168.7 |
| ss | 1.6 | 27 | ext | 411.4 |
| ss | 1.6 | 27 | sch | 310.3 |
| tt | 1.8 | 27 | ext | 263.3 |
| tt | 1.8 | 27 | sch | 195.4 |

## Switch-to-word-line delay per code

| corner | VDD | T (C) | view | code 0 (ps) | code 3 (ps) |
|---|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 484.5 | 1018.9 |
| ff | 1.8 | 27 | sch | 267.2 | 750.2 |
| ss | 1.6 | 27 | ext | 753.7 | 1477.2 |
| ss | 1.6 | 27 | sch | 412.3 | 1057.4 |
| tt | 1.8 | 27 | ext | 537.5 | 1125.3 |
| tt | 1.8 | 27 | sch | 297.4 | 825.5 |

## Pattern test (March C- with checkerboard on the corner words; errors per code)

| corner | VDD | T (C) | view | code 0 (errors) |
|---|---|---|---|---|
| ff | 1.8 | 85 | ext | 0.0 |
| ff | 1.8 | 85 | sch | 0.0 |
| ss | 1.6 | 85 | ext | 0.0 |
| ss | 1.6 | 85 | sch | 0.0 |
| tt | 1.8 | 27 | ext | 0.0 |
| tt | 1.8 | 27 | sch | 0.0 |

## Alpha calibration through the analog pad (docs/measurement_plan.md)

Alpha on the bitline:

| corner | VDD | T (C) | view | code 0 (mV) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 224.5 |
| ss | 1.6 | 27 | ext | 173.3 |
| tt | 1.8 | 27 | ext | 216.9 |

Alpha inferred from the pad readings by the plan's formula:

| corner | VDD | T (C) | view | code 0 (mV) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 222.7 |
| ss | 1.6 | 27 | ext | 172.8 |
| tt | 1.8 | 27 | ext | 215.9 |

Error |inferred - bitline| (limit 10 mV):

| corner | VDD | T (C) | view | code 0 (mV) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 1.8 |
| ss | 1.6 | 27 | ext | 0.4 |
| tt | 1.8 | 27 | ext | 1.0 |

## Cycle time (shortest passing cycle, bisection of the precharge phase)

Write cycle:

| corner | VDD | T (C) | view | code 3 (ns) |
|---|---|---|---|---|
| ss | 1.6 | 85 | ext | 6.0 |
| ss | 1.6 | 85 | sch | 6.0 |

Read cycle:

| corner | VDD | T (C) | view | code 3 (ns) |
|---|---|---|---|---|
| ss | 1.6 | 85 | ext | 3.1 |
| ss | 1.6 | 85 | sch | 3.1 |

## Energy per write-read cycle, low-swing vs baseline column

| corner | VDD | T (C) | view | low-swing column (fJ) | baseline column (fJ) | ratio (column supply) | ratio (with periphery share) | paper |
|---|---|---|---|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 138.2 | 701.4 | 0.197 | 0.308 | 0.2 (one-fifth) |
| ff | 1.8 | 27 | sch | 79.1 | 405.4 | 0.195 | 0.318 | 0.2 (one-fifth) |
| ss | 1.6 | 27 | ext | 90.1 | 489.7 | 0.184 | 0.333 | 0.2 (one-fifth) |
| ss | 1.6 | 27 | sch | 39.5 | 243.6 | 0.162 | 0.366 | 0.2 (one-fifth) |
| tt | 1.8 | 27 | ext | 133.1 | 680.1 | 0.196 | 0.317 | 0.2 (one-fifth) |
| tt | 1.8 | 27 | sch | 68.3 | 368.2 | 0.186 | 0.332 | 0.2 (one-fifth) |

## Monte Carlo

Write margin at the lowest code:

| corner | view | runs | mean (mV) | sigma (mV) | min | max |
|---|---|---|---|---|---|---|
| fs_mm | ext | 40 | 381 | 56.4 | 266 | 520 |
| fs_mm | sch | 40 | 677 | 88.9 | 474 | 821 |
| ss_mm | ext | 40 | 225 | 19.6 | 182 | 269 |
| ss_mm | sch | 40 | 317 | 30.5 | 253 | 377 |

Sense-latch offset:

| corner | view | runs | mean (mV) | sigma (mV) | min | max |
|---|---|---|---|---|---|---|
| fs_mm | ext | 40 | 6.95 | 5.2 | 0.195 | 20.1 |
| fs_mm | sch | 40 | 7.98 | 5.89 | 0.195 | 24.4 |
| ss_mm | ext | 40 | 8.78 | 5.57 | 0.586 | 24.8 |
| ss_mm | sch | 40 | 8.52 | 6.92 | 0.586 | 33.8 |

## Plots

- alpha_per_code.png:

  ![alpha_per_code](../build/plots/alpha_per_code.png)

- bitline_swing.png:

  ![bitline_swing](../build/plots/bitline_swing.png)

- butterfly_hold.png:

  ![butterfly_hold](../build/plots/butterfly_hold.png)

- butterfly_read.png:

  ![butterfly_read](../build/plots/butterfly_read.png)

- calibration.png:

  ![calibration](../build/plots/calibration.png)

- energy_bars.png:

  ![energy_bars](../build/plots/energy_bars.png)

- mc_write_margin.png:

  ![mc_write_margin](../build/plots/mc_write_margin.png)

- write_waves.png:

  ![write_waves](../build/plots/write_waves.png)

