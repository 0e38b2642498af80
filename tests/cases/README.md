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
- faults/: planted-fault recipes applied by scripts/faults.tcl to copies under build/faults/.

Files taken from elsewhere are in tests/fixtures/: BRIEF.md, copied by command from ../shared/BRIEF.md
(`cp ../shared/BRIEF.md tests/fixtures/`); the consistency test reads the brief's table from it and checks it
still equals ../shared/BRIEF.md where that exists.
