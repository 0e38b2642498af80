# Writes the passing results set tests/cases/spec_pass/results.txt from spec/spec.tcl (run from the repo root:
#   tclsh tests/cases/make_spec_pass.tcl > tests/cases/spec_pass/results.txt); the fail cases are edits of it.
source spec/spec.tcl
set out {}
foreach row $SPEC {
  set lim [dict get $row limit]
  set val [expr {[dict get $row op] eq "min" ? ($lim==0 ? 0.02 : $lim*1.3) : ($lim==0 ? 0 : $lim*0.7)}]
  set codes [dict get $row code]
  if {[dict get $row corners] eq "-"} { foreach v [dict get $row views] { lappend out "[dict get $row figure] - - - $v - $val" }; continue }
  set x [dict get $row xtemp]
  foreach {c vd t} [list tt 1.8 27 ss 1.6 $x ff 1.8 $x ss_mm 1.6 $x fs_mm 1.6 $x] {
    if {$c ni [dict get $row corners] || $vd ni [dict get $row vdds] || $t ni [dict get $row temps]} continue
    foreach v [dict get $row views] { foreach cd $codes { lappend out "[dict get $row figure] $c $vd $t $v $cd $val" } }
  }
  if {[dict get $row id] in {cycle_write cycle_read}} { foreach v [dict get $row views] { lappend out "[dict get $row figure] ss 1.6 85 $v - $val" } }
}
puts [join [lsort -unique $out] \n]
