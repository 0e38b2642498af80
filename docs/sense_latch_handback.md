# The sense latch's hand-back after a bounded read (issue 14, seventh session)

## The failure
With the bounded read of issue 14 (RD 0.6 ns, SAE 1.3 ns after RD), the pattern test on the extracted tile at
ss 1.6 V -40 C, code 0, failed the rewrite of the word just read: 6 errors in the 16 short-form cycles (re-run this
session: 6 errors, 144 s), all in read 5, i.e. in the write `w (0,0) inverse` that follows `r (0,0)`. It was listed
in spec/unmet.tcl (row supply).

## What the probe showed (flat C-only extracted tile, ss 1.6 V -40 C, code 0, column 0; build/dev probes)
The wrdata probe of column 0 around the read at 33.8 ns and the write at 39.4 ns:

| time | event | BL | BLB | DL | DLB |
|---|---|---|---|---|---|
| 39.16 ns | SAE high, read decided | 0.533 | 0.735 | 0.533 | 0.730 |
| 39.40 ns | SAE has fallen | 0.451 | 0.767 | 0.279 | 1.181 |
| 42.40 ns | end of the 3.0 ns precharge | 0.789 | 0.789 | 0.828 | 0.831 |

- When SAE falls the head switch stays on for one inverter delay while the transmission gates' pMOS is already
  on, so the latch drives its high node B into DLB (to 1.18 V), not only shares it.
- During the whole precharge the pair rose from ~0.75 V to 0.83 V, 40 mV over its bitlines, which the nMOS loads
  cannot exceed: the floating head node H, left near 1.06 V, bleeds through the low-VT latch pMOS (gates at the
  ~0.8 V data-line level) into A/B and so into the data lines; the single W=1 lvt equalizer left DLB above DL.
- The mux hardly conducts near VDD-VTH at ss -40 C (both halves near threshold), so the excess stays on the
  data lines into the write; it shares into the lowered bitline, and at word-line fall the cell sat at
  q - qb = -31 mV (Q 0.645, QB 0.637 V): the write was lost.

## Candidates, tried on the flat extracted tile (the same deck, one edit each, 16 cycles)
Devices added to or resized in each of the nine latches of build/signoff/tile/tile.pexc.spice:

| variant | pattern errors | data lines over bitlines at precharge end (DL / DLB) | q - qb at word-line fall |
|---|---|---|---|
| as landed | 4-6 | +43 / +48 mV | -31 mV |
| equalizer W 3 | 1 | +27 / +26 mV | +4 mV |
| equalizer W 2 | 2 | - | - |
| H reset (nMOS H -> VSS, gate SAEB) | 1 | - | - |
| transmission-gate pMOS on a delayed SAE (SAED = not SAEB) | 2 | +32 / +38 mV | -9 mV |
| H reset + equalizer W 2 | 0 | +16 / +14 mV | +26 mV |
| H reset + delayed SAE | 0 | +10 / +30 mV | +27 mV |
| H reset + equalizer W 3 | 0 | +7 / +5 mV | +37 mV |
| H reset + delayed SAE + equalizer W 2 | 0 | +2 / +2 mV | +48 mV |

(The base deck gave 6 errors as a sweep run and 4 with the probe's extra saved vectors: the write is that close to
its edge. "-": pass/fail only, no waveform.)

Chosen: H reset + equalizer W 3 (three W 1 fingers). The delayed-SAE pMOS gates would add two devices and split
the SAE gate track of row P1; the two changes chosen fit a new bottom row (R, 1.40 um) and the existing row E.

## The change (cells/sense_latch)
- XHD: nMOS W 0.42 L 0.15, drain H, gate SAEB, source VSS, in a new bottom row R. While SAE is low H sits at 0 V,
  so the latch pMOS (and the output pMOS) are off while the latch hangs on the data lines; at SAE rise SAEB turns
  XHD off as it turns the head on. sa_delay moves by +1.5 % (ss 1.6 V -40 C sch 0.323 -> 0.329 ns).
- XEQD0-2: the data-line equalizer as three lvt pMOS fingers (W 1, L 0.35 each) on a poly bar under the PCHB
  rail; DL and DLB contacts join on met1.
- Cell 5.76 x 13.80 um (was 12.40); tile 109.36 x 101.40 um (was 100.00). Leaf DRC 0, LVS unique match; tile DRC 0
  (Magic drc(full), KLayout feol+beol), LVS unique match.

## Results on the new tile
Pattern test at ss 1.6 V -40 C (the point of the failure), extracted and schematic:

| form | code | ext errors (before -> after) | sch errors |
|---|---|---|---|
| 16 cycles (CI short form) | 0 | 6 -> 0 | 0 |
| 16 cycles | 1, 2, 3 | - -> 0 | 0 |
| 40 cycles (sign-off) | 0 | 31 -> 9 (3 in a re-run with more vectors saved) | 0 |
| 40 cycles | 1, 2, 3 | - -> 0 | - |

The same 40 cycles at code 0 on the extracted tile at the other cold points: tt 1.6 V, tt 1.8 V, ss 1.8 V -40 C: 0
errors each (a re-run of ss 1.6 V -40 C: 9 errors again, the same deck).

What is left at code 0 is the write itself (spec/unmet.tcl, row supply): over the 40 cycles the flipping writes of
column 0 end the word line with only +18 to +45 mV across the cell when they write Q = 1 (BLB lowered) and -65 to
-74 mV when they write Q = 0. A bounded read leaves the read bitline higher than a full read did, so after the 3 ns
precharge the next write starts from a bitline nearer its settled level, where the smallest writing alpha is largest
(issue 16's finding). Two checks: with RD 1.0 ns (the read bitline left lower) the same 40 cycles give 0 errors;
holding WE (the driver's keepers and sink) until the precharge instead of 0.1 ns after WEN made it worse (43
errors). Left for issue 16 (re-centering the trim so that code 0 writes from the settled level).
