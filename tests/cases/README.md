# Test inputs the project writes itself

- spec_pass/: a results set covering every spec row at the short-form points with passing values; the spec
  check must accept it.
- spec_fail_*/: the same set with one planted defect each; the spec check must reject each:
  over (a figure beyond its limit), missing_row (no energy measurement), missing_view (no extracted view of
  hold SNM), missing_code (trim code 3 absent at ss), nonnumeric (a "nan" figure), write (a failed write).
- bad_inputs/: benches the sweep driver must refuse (ngspice rejects it; a cell without a schematic) and one it
  must run.
- faults/: planted-fault recipes applied by scripts/faults.tcl to copies under build/faults/.
