# memwrite-swing-tile datasheet

Generated 2026-12-16 12:19 UTC by `taskset -c 6,7 bash .ci/run (make test, 2 cores, commit 79b0ad9), then tclsh scripts/datasheet.tcl -spec build/spec_check_short.txt` (scripts/datasheet.tcl) from the results under build/. Every figure below comes from a bench or sign-off run.

## Specification table (brief figure beside ours; worst case over the sign-off coverage)

Source: build/spec_check_short.txt.

```
row              brief row                brief figure                               our limit        worst      worst at                           margin    verdict
--------------------------------------------------------------------------------------------------------------------------------------------------------------------------
supply           Supply                   1.8 V, 1.6 V minimum                       <= 0 errors      0          ff 1.8V 85C ext code 0             0         PASS
precharge        Precharge level          VDD-VTH within 50 mV of hand analysis      <= 50.0 mV       24.8       ss 1.6V -40C sch                   25.2      PASS
write            Write success            every trim code at ss, ff, sf and fs       >= 1 ok          1          ff 1.8V -40C ext code 0            0         PASS
write_alpha_lo   Write success            (alpha window) alpha 0.15 to 0.30 V        >= 150 mV        166        ss 1.6V -40C ext code 0            15.7      PASS
write_nodestroy  Write success            (alpha = 0 keeps data) (implied: writes no >= 1 ok          1          ff 1.8V -40C ext code 0            0         PASS
write_mc         Write success            (Monte Carlo, lowest code) 40 fixed-seed r >= 1 ok          1          fs_mm 1.6V 27C ext                 0         PASS
cycle_write      Write and read cycle     (write cycle) at most 10 ns at ss, 1.6 V   <= 10.0 ns       6.04       ss 1.6V 85C ext code 3             3.96      PASS
cycle_read       Write and read cycle     (read cycle) at most 10 ns at ss, 1.6 V    <= 10.0 ns       3.14       ss 1.6V 85C ext code 3             6.86      PASS
sa_offset        Write and read cycle     (sense margin) (implied by the read cycle) >= 0 mV          30.1       ss_mm 1.6V 27C sch                 30.1      PASS
hold_snm         Hold SNM                 at least 150 mV                            >= 150 mV        614        ss 1.6V 85C ext                    464       PASS
read_snm         Read SNM, switch closed  at least 70 mV                             >= 70.0 mV       129        ff 1.8V 85C ext                    58.9      PASS
retention        Floating-node retention  no flip over twice the pulse width         >= 2 x pulse     50.0       ff 1.8V 85C ext                    48.0      PASS
energy           Energy per write-read cy at most half of the baseline column        <= 0.5 x baseline 0.211      ff 1.8V 27C ext code 3             0.289     PASS
energy_total     Energy per write-read cy (whole column with periphery share) at mos <= 0.7 x baseline 0.396      ss 1.6V 27C sch code 3             0.304     PASS
calibration      (measurement plan)       (alpha from pad readings) (not in the brie <= 10.0 mV       -          -                                  -         FAIL (no measurement)
cell_area        Cell area                at most 9 um2                              <= 9 um2         8.93       ext                                0.072     PASS
spec check (short): 15 passed, 1 failed
```

## Tile

- Tile size (16 x 16 array, periphery, baseline column, analog mux): 109.36 x 98.00 um = 10717 um2
- Pins (96), in schematic order: `A0 A1 A2 A3 WEN RD DLY0 DLY1 PCH PCHB WE0 WE1 T0 T1 CS CSB SAE D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 DX DBX WEX QX QBX SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX`
- Transistors in the extracted tile netlist (build/signoff/tile/tile.pexc.spice): 3243
- Transistors in the generated tile schematic (build/tile/tile.spice): 3243

## Sign-off status and leaf areas

| cell | DRC (drc(full)) | LVS (netgen) | area (um) |
|---|---|---|---|
| amux_pad | - | match | - |
| amux_pad_ctx | 0 errors | - | - |
| bitcell_ls | - | match | 2.88 x 3.10 |
| bitcell_ls_2x2 | 0 errors | match | - |
| colmux2 | - | match | - |
| colmux2_ctx | 0 errors | - | - |
| precharge_nload | - | match | - |
| precharge_nload_ctx | 0 errors | - | - |
| precharge_pfull | - | match | - |
| precharge_pfull_ctx | 0 errors | - | - |
| row_decoder | 0 errors | match | - |
| rowdec_inv | 0 errors | match | - |
| rowdec_slice | 0 errors | match | - |
| sense_latch | - | match | - |
| sense_latch_ctx | 0 errors | - | - |
| ssw_delay | 0 errors | match | - |
| tile | 0 errors | match | - |
| tile_32 | 0 errors | - | - |
| wdrv_alpha | - | match | - |
| wdrv_alpha_ctx | 0 errors | - | - |
| wdrv_full | - | match | - |
| wdrv_full_ctx | 0 errors | - | - |

## Alpha per trim code

| corner | VDD | T (C) | view | code 0 (mV) | code 1 (mV) | code 2 (mV) | code 3 (mV) |
|---|---|---|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 228.8 | 267.3 | 319.8 | 350.7 |
| ff | 1.8 | -40 | sch | 270.3 | 319.5 | 384.2 | 420.9 |
| ss | 1.6 | -40 | ext | 165.7 | 192.5 | 228.3 | 249.8 |
| ss | 1.6 | -40 | sch | 211.2 | 247.9 | 295.4 | 322.9 |
| tt | 1.8 | 27 | ext | 229.5 | 266.5 | 316.7 | 346.5 |
| tt | 1.8 | 27 | sch | 272.3 | 320.5 | 383.5 | 419.7 |

## Precharge level (read 3.0 ns after PCH rises)

| corner | VDD | T (C) | view | code - (mV) | code 0 (mV) | code 1 (mV) | code 2 (mV) | code 3 (mV) |
|---|---|---|---|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 1063.6 | 1052.1 | 1052.2 | 1052.2 | 1052.3 |
| ff | 1.8 | -40 | sch | 1069.9 | 1065.6 | 1065.6 | 1065.6 | 1065.6 |
| ff | 1.8 | 27 | ext | 1800.0 | - | - | - | - |
| ff | 1.8 | 27 | sch | 1800.0 | - | - | - | - |
| ff | 1.8 | 85 | ext | - | 1132.9 | 1132.9 | 1132.9 | 1132.9 |
| ff | 1.8 | 85 | sch | - | 1160.3 | 1160.3 | 1160.3 | 1160.3 |
| ss | 1.6 | -40 | ext | 787.0 | 779.0 | 779.2 | 779.3 | 779.6 |
| ss | 1.6 | -40 | sch | 794.8 | 837.8 | 837.8 | 837.8 | 837.8 |
| ss | 1.6 | 27 | ext | 1600.0 | - | - | - | - |
| ss | 1.6 | 27 | sch | 1600.0 | - | - | - | - |
| ss | 1.6 | 85 | ext | - | 838.8 | 838.8 | 838.8 | 838.8 |
| ss | 1.6 | 85 | sch | - | 857.3 | 857.3 | 857.3 | 857.3 |
| tt | 1.8 | 27 | ext | 1053.2 | 1039.1 | 1039.2 | 1039.2 | 1039.3 |
| tt | 1.8 | 27 | sch | 1061.3 | 1056.7 | 1056.7 | 1056.7 | 1056.7 |

## Sense latch delay

| corner | VDD | T (C) | view | code - (ps) |
|---|---|---|---|---|
| ff | 1.8 | 27 | ext | 231.6 |
| ff | 1.8 | 27 | sch | 168.7 |
| ss | 1.6 | 27 | ext | 411.3 |
| ss | 1.6 | 27 | sch | 310.3 |
| tt | 1.8 | 27 | ext | 263.2 |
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
| ff | 1.8 | 27 | ext | 141.8 | 671.9 | 0.211 | 0.356 | 0.2 (one-fifth) |
| ff | 1.8 | 27 | sch | 80.9 | 387.1 | 0.209 | 0.348 | 0.2 (one-fifth) |
| ss | 1.6 | 27 | ext | 92.7 | 481.7 | 0.192 | 0.382 | 0.2 (one-fifth) |
| ss | 1.6 | 27 | sch | 40.9 | 235.6 | 0.174 | 0.396 | 0.2 (one-fifth) |
| tt | 1.8 | 27 | ext | 135.9 | 653.6 | 0.208 | 0.366 | 0.2 (one-fifth) |
| tt | 1.8 | 27 | sch | 70.4 | 350.4 | 0.201 | 0.363 | 0.2 (one-fifth) |

## Monte Carlo

Write margin at the lowest code:

| corner | view | runs | mean (mV) | sigma (mV) | min | max |
|---|---|---|---|---|---|---|
| fs_mm | ext | 40 | 156 | 32.7 | 92.6 | 242 |
| fs_mm | sch | 40 | 263 | 79.3 | 151 | 494 |
| ss_mm | ext | 40 | 117 | 10.9 | 96 | 146 |
| ss_mm | sch | 40 | 139 | 17.1 | 114 | 191 |

Sense-latch offset:

| corner | view | runs | mean (mV) | sigma (mV) | min | max |
|---|---|---|---|---|---|---|
| fs_mm | ext | 40 | 8.01 | 4.54 | 1.37 | 17.8 |
| fs_mm | sch | 40 | 9.62 | 7.13 | 0.195 | 27.9 |
| ss_mm | ext | 40 | 8.15 | 5.08 | 0.195 | 18.9 |
| ss_mm | sch | 40 | 10.7 | 7.33 | 0.977 | 29.9 |

## Plots

- alpha_per_code.png: ../build/plots/alpha_per_code.png
- mc_write_margin.png: ../build/plots/mc_write_margin.png
