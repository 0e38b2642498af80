# memwrite-swing-tile datasheet

Generated 2026-12-16 07:07 UTC by `make test (short CI form, clean clone of main, 2 cores)` (scripts/datasheet.tcl) from the results under build/. Every figure below comes from a bench or sign-off run.

## Specification table (brief figure beside ours; worst case over the sign-off coverage)

Source: build/spec_check_short.txt.

```
row              brief row                brief figure                               our limit        worst      worst at                           margin    verdict
--------------------------------------------------------------------------------------------------------------------------------------------------------------------------
supply           Supply                   1.8 V, 1.6 V minimum                       <= 0 errors      -          -                                  -         FAIL (no measurement)
precharge        Precharge level          VDD-VTH within 50 mV of hand analysis      <= 50.0 mV       39.6       ss 1.6V -40C sch                   10.4      PASS
write            Write success            every trim code at ss, ff, sf and fs       >= 1 ok          1          ff 1.8V -40C ext code 0            0         PASS
write_alpha_lo   Write success            (alpha window) alpha 0.15 to 0.30 V        >= 150 mV        160        ss 1.6V -40C ext code 0            9.68      PASS
write_nodestroy  Write success            (alpha = 0 keeps data) (implied: writes no >= 1 ok          1          ff 1.8V -40C ext code 0            0         PASS
write_mc         Write success            (Monte Carlo, lowest code) 40 fixed-seed r >= 1 ok          1          fs_mm 1.6V 27C ext                 0         PASS
cycle_write      Write and read cycle     (write cycle) at most 10 ns at ss, 1.6 V   <= 10.0 ns       -          -                                  -         FAIL (no measurement)
cycle_read       Write and read cycle     (read cycle) at most 10 ns at ss, 1.6 V    <= 10.0 ns       -          -                                  -         FAIL (no measurement)
sa_offset        Write and read cycle     (sense margin) (implied by the read cycle) >= 0 mV          30.1       ss_mm 1.6V 27C sch                 30.1      PASS
hold_snm         Hold SNM                 at least 150 mV                            >= 150 mV        614        ss 1.6V 85C ext                    464       PASS
read_snm         Read SNM, switch closed  at least 70 mV                             >= 70.0 mV       129        ff 1.8V 85C ext                    58.9      PASS
retention        Floating-node retention  no flip over twice the pulse width         >= 2 x pulse     50.0       ff 1.8V 85C ext                    48.0      PASS
energy           Energy per write-read cy at most half of the baseline column        <= 0.5 x baseline -          -                                  -         FAIL (no measurement)
energy_total     Energy per write-read cy (whole column with periphery share) at mos <= 0.7 x baseline -          -                                  -         FAIL (no measurement)
calibration      (measurement plan)       (alpha from pad readings) (not in the brie <= 10.0 mV       -          -                                  -         FAIL (no measurement)
cell_area        Cell area                at most 9 um2                              <= 9 um2         8.93       ext                                0.072     PASS
spec check (short): 10 passed, 6 failed
```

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
| ff | 1.8 | -40 | ext | 213.9 | 259.0 | 320.8 | 355.1 |
| ff | 1.8 | -40 | sch | 260.5 | 321.2 | 399.5 | 441.0 |
| ss | 1.6 | -40 | ext | 159.7 | 190.7 | 232.6 | 256.6 |
| ss | 1.6 | -40 | sch | 202.7 | 246.7 | 302.5 | 332.9 |
| tt | 1.8 | 27 | ext | 218.0 | 261.1 | 319.8 | 352.8 |
| tt | 1.8 | 27 | sch | 266.1 | 325.6 | 401.7 | 442.5 |

## Precharge level (read 3.0 ns after PCH rises)

| corner | VDD | T (C) | view | code - (mV) | code 0 (mV) | code 1 (mV) | code 2 (mV) | code 3 (mV) |
|---|---|---|---|---|---|---|---|---|
| ff | 1.8 | -40 | ext | 1070.4 | 1069.9 | 1070.0 | 1070.1 | 1070.2 |
| ff | 1.8 | -40 | sch | 1074.5 | 1086.3 | 1086.3 | 1086.3 | 1086.3 |
| ff | 1.8 | 27 | ext | 1800.0 | - | - | - | - |
| ff | 1.8 | 27 | sch | 1800.0 | - | - | - | - |
| ff | 1.8 | 85 | ext | - | 1085.7 | 1085.7 | 1085.7 | 1085.7 |
| ff | 1.8 | 85 | sch | - | 1100.5 | 1100.5 | 1100.5 | 1100.5 |
| ss | 1.6 | -40 | ext | 798.0 | 788.4 | 788.6 | 788.7 | 788.9 |
| ss | 1.6 | -40 | sch | 808.4 | 819.7 | 819.7 | 819.7 | 819.7 |
| ss | 1.6 | 27 | ext | 1600.0 | - | - | - | - |
| ss | 1.6 | 27 | sch | 1600.0 | - | - | - | - |
| ss | 1.6 | 85 | ext | - | 824.9 | 824.9 | 824.9 | 825.0 |
| ss | 1.6 | 85 | sch | - | 840.6 | 840.7 | 840.7 | 840.6 |
| tt | 1.8 | 27 | ext | 1061.5 | 1059.5 | 1059.7 | 1059.8 | 1059.9 |
| tt | 1.8 | 27 | sch | 1067.0 | 1080.7 | 1080.7 | 1080.7 | 1080.7 |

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
| ff | 1.8 | 27 | ext | 484.3 | 1018.8 |
| ff | 1.8 | 27 | sch | 266.9 | 750.0 |
| ss | 1.6 | 27 | ext | 753.6 | 1477.1 |
| ss | 1.6 | 27 | sch | 412.2 | 1057.3 |
| tt | 1.8 | 27 | ext | 537.3 | 1125.2 |
| tt | 1.8 | 27 | sch | 297.1 | 825.4 |

## Monte Carlo

Write margin at the lowest code:

| corner | view | runs | mean (mV) | sigma (mV) | min | max |
|---|---|---|---|---|---|---|
| fs_mm | ext | 40 | 119 | 38.8 | 16.8 | 193 |
| fs_mm | sch | 40 | 160 | 42.6 | 12.1 | 231 |
| ss_mm | ext | 40 | 94.6 | 11.6 | 73.7 | 118 |
| ss_mm | sch | 40 | 107 | 10.3 | 92.2 | 131 |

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
