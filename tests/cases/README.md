# Test inputs the project writes itself

- The spec checker's cases are generated, not stored: `scripts/gates.tcl` writes, for every row of
  spec/spec.tcl, results sets at the limit, one step inside and one step past it, with a point missing (and each
  of corner, supply, temperature, view and code moved off), in another bench's file, non-numeric, with an
  unknown view or code, with one point given twice, and with the unmet list (build/gates/<row>/<case>/). A new
  row gets its gates without writing anything. `make test` also plants checker bugs in copies of
  scripts/spec_check.tcl (build/mutants/) that the gates must find, and planted disagreements between spec/ and
  the brief or the flow that scripts/consistency.tcl must find.
- bad_inputs/: benches the sweep driver must refuse (ngspice rejects it; a cell without a schematic) and one it
  must run.
- faults/: planted-fault recipes applied by scripts/faults.tcl to copies under build/faults/<id>/ (never to the
  sources; `tclsh scripts/faults.tcl NAME` runs one). The recipe format is in the header of scripts/faults.tcl.
  Kinds of check in `fault(checks)`:
  - `{drc TOP}`, `{lvs TOP SCH...}`, `{bench BENCH ROW ...}`: must FAIL on the planted fault; the table says
    `caught`, or `MISSED` (counted).
  - `... -expect RE` at the end of a must-fail check: it counts only if every reason it fails for matches RE (DRC:
    each rule line, e.g. `poly spacing < 0.21um (poly.2)`; LVS: each item of lvs_verdict's list, e.g. `Property
    errors were found` vs `Netlists do not match`). A failure for another rule is `OTHER-FAIL` (counted).
  - `{setup: CHECK}`: a step that must run without failing (e.g. `setup: pex TOP` before an extracted bench).
  - `{pass: CHECK}`: a must-pass control, e.g. an edit exactly at a rule's limit; `passed`, or `FALSE-FAIL`
    (counted, like a missed fault). An edit that leaves its cell unchanged stops the recipe, so a control cannot
    pass on an unedited copy by accident.
  Rule-edge pairs (issue 13): poly_space_at_rule (poly strip exactly 0.21 um from a poly pad: pass) and
  poly_space_step_under (0.205 um: fails poly.2 only); met1_space_at_rule (0.14 um: pass) and met1_space_step_under
  (0.135 um: fails met1.2 only); all four in bitcell_ls_2x2 beside its right column's WL contact. pu_width_step:
  the bitcell pull-up one grid step wider (W 0.42 -> 0.425) fails LVS for property errors only; netgen's kit setup
  tolerates 1 % on W, so a one-step change shows only on W < 0.4975 um devices (see the recipe).
- viewcheck.tcl: the table of scripts/viewcheck.tcl (docs/viewcheck.md): per bench, the device of an extracted netlist
  it includes whose planted W change must move its ext figure, the point and the figure; VIEWCHECK_KNOWN_FAIL (benches
  that fail today, not counted, must leave the list once they pass) and the must-fail bench.

Files taken from elsewhere are in tests/fixtures/: BRIEF.md, copied by command from ../shared/BRIEF.md
(`cp ../shared/BRIEF.md tests/fixtures/`); the consistency test reads the brief's table from it and checks it
still equals ../shared/BRIEF.md where that exists.
