#!/usr/bin/env tclsh
# The CI short form: proves the checkers on planted inputs, signs off every layout, runs every bench's
# short form, holds the results against the spec, plants the faults; ends with "N passed, N failed".
# Lists of layout tops come from the Makefile (DRC_TOPS, LVS_PAIRS, PEX_TOPS in the environment).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root
set PASS 0; set FAIL 0; set PENDING {}
set T0 [clock seconds]

# check: record one test; expect is 0 (must succeed) or 1 (must fail); prints the verdict and detail.
proc check {name expect cmd {grepfor ""}} {
    set t [clock milliseconds]
    set failed [catch {exec {*}$cmd 2>@1} out]
    set ok [expr {$failed == $expect}]
    if {$ok && $grepfor ne "" && ![regexp -- $grepfor $out]} { set ok 0; set out "expected message /$grepfor/ not seen\n$out" }
    set dt [format %.1f [expr {([clock milliseconds]-$t)/1000.0}]]
    if {$ok} { incr ::PASS; puts "PASS  $name (${dt} s)" } else {
        incr ::FAIL; puts "FAIL  $name (${dt} s)"
        foreach l [lrange [split $out \n] end-15 end] { puts "      $l" }
    }
    return $out
}

# env_list: a whitespace list from the environment, or empty.
proc env_list {k} { expr {[info exists ::env($k)] ? $::env($k) : ""} }

puts "== spec checker on tests/cases"
check "spec check accepts tests/cases/spec_pass" 0 [list tclsh scripts/spec_check.tcl -profile short -results tests/cases/spec_pass]
foreach d [lsort [glob -type d tests/cases/spec_fail_*]] {
    check "spec check rejects $d" 1 [list tclsh scripts/spec_check.tcl -profile short -results $d] {FAIL}
}

puts "== bad input gets a clear error"
set good tests/cases/bad_inputs/good.spice
check "sweep runs a good bench" 0 [list tclsh scripts/sweep.tcl -bench $good -out build/test/good.txt] {1 figures}
check "unknown corner is refused" 1 [list tclsh scripts/sweep.tcl -bench $good -corners xx -out build/test/x.txt] {unknown corner 'xx'}
check "trim code out of range is refused" 1 [list tclsh scripts/sweep.tcl -bench $good -codes 4 -out build/test/x.txt] {trim code '4' out of range}
check "missing PDK_ROOT is refused" 1 [list env PDK_ROOT= tclsh scripts/sweep.tcl -bench $good -out build/test/x.txt] {PDK_ROOT is not set}
check "bench rejected by ngspice is an error" 1 [list tclsh scripts/sweep.tcl -bench tests/cases/bad_inputs/rejected.spice -out build/test/x.txt] {rejected by ngspice}
check "cell without a schematic is refused" 1 [list tclsh scripts/sweep.tcl -bench tests/cases/bad_inputs/no_schematic.spice -out build/test/x.txt] {has no schematic}
check "LVS without a schematic is refused" 1 [list tclsh scripts/signoff.tcl lvs any_cell] {needs a schematic}
check "unknown spec profile is refused" 1 [list tclsh scripts/spec_check.tcl -profile fast] {unknown profile}

file delete -force build/results
set leaves {bitcell_ls precharge_nload precharge_pfull wdrv_alpha wdrv_full colmux2 sense_latch amux_pad row_decoder ssw_delay}
set absent [lmap l $leaves { if {![file exists cells/$l/$l.spice]} { set l } else continue }]
if {[llength $absent]} {
    lappend PENDING "tile schematic (leaves without a schematic yet: $absent)"
} else {
    check "tile schematic generated from the leaves" 0 [list tclsh tile/gen_tile_spice.tcl] {instances}
    if {[file exists tile/tile.tcl]} {
        check "tile layout placed (16 x 16)" 0 [list tclsh tile/tile.tcl -size 16] {TILE N=16}
        check "tile layout placed (32 x 32, next tile)" 0 [list tclsh tile/tile.tcl -size 32] {TILE N=32}
        check "DRC tile_32" 0 [list tclsh scripts/signoff.tcl drc tile_32] {PASS}
    }
}
puts "== layout sign-off"
foreach t [env_list DRC_TOPS] { check "DRC $t" 0 [list tclsh scripts/signoff.tcl drc $t] {PASS} }
foreach p [env_list LVS_PAIRS] {
    set top [lindex [split $p :] 0]; set schs [split [lindex [split $p :] 1] ,]
    check "LVS $top" 0 [concat [list tclsh scripts/signoff.tcl lvs $top] $schs] {PASS}
}
foreach t [env_list KLAYOUT_TOPS] { check "KLayout DRC $t" 0 [list tclsh scripts/signoff.tcl klayout $t] {PASS} }
foreach t [env_list AREA_TOPS] { check "area $t" 0 [list tclsh scripts/signoff.tcl area $t] {AREA} }
foreach t [env_list PEX_TOPS] { check "PEX $t" 0 [list tclsh scripts/signoff.tcl pex $t] {PEX} }

puts "== benches, short form (every run of every bench in one pool of [ncores] ngspice jobs)"
set benches [lsort [concat [glob -nocomplain cells/*/bench/*.spice] [glob -nocomplain bench/*.spice]]]
set t [clock seconds]
catch {exec tclsh scripts/run_benches.tcl -profile short -benches $benches 2>@1} out
set lines [split $out \n]
foreach b $benches {
    # one verdict per bench, from its BENCH line (a bench without one did not run: a failure)
    set i [lsearch -glob $lines "BENCH $b: *"]
    set l [lindex $lines $i]
    if {[string match "*: OK *" $l]} { incr PASS; puts "PASS  bench $b [lindex [split $l :] end]"; continue }
    incr FAIL; puts "FAIL  bench $b"
    foreach e [expr {$i >= 0 ? [lrange $lines $i $i+4] : [lrange $lines end-10 end]}] { puts "      $e" }
}
puts "benches: [expr {[clock seconds]-$t}] s wall ([lindex $lines end])"

puts "== spec check, short form (tt 1.8 V 27 C, ss 1.6 V and ff 1.8 V at each row's extreme temperature)"
catch {exec tclsh scripts/spec_check.tcl -profile short -out build/spec_check_short.txt 2>@1} out
puts $out
source spec/spec.tcl
foreach l [split $out \n] {
    if {![regexp {^(\S+)\s} $l -> id]} continue
    set row [lsearch -inline -index 1 $::SPEC $id]
    if {$row eq ""} continue
    set row [lindex $::SPEC [lsearch -exact [lmap r $::SPEC {dict get $r id}] $id]]
    if {[string match "*PASS*" $l]} { incr PASS; continue }
    set absent [lmap w [dict get $row bench] { if {[string first / $w] >= 0 && ![file exists $w]} { set w } else continue }]
    if {[llength $absent]} { lappend PENDING "$id ($absent not built yet)"; continue }
    incr FAIL; puts "FAIL  spec row $id"
}
foreach p $PENDING { puts "PENDING spec row $p" }

if {[file exists scripts/faults.tcl] && [llength [glob -nocomplain tests/cases/faults/*.tcl]]} {
    puts "== planted faults"
    set out [check "planted faults are all caught, must-pass controls pass" 0 [list tclsh scripts/faults.tcl] {all caught}]
    # the fault table: which check caught each fault (or passed as a must-pass control), and its message
    foreach l [split $out \n] {
        if {[regexp {^fault |\s(caught|MISSED|ERROR|OTHER-FAIL|passed|FALSE-FAIL)\s} $l]} { puts "      $l" }
    }
}
puts "test time [expr {[clock seconds]-$T0}] s; [llength $PENDING] spec rows pending (their bench does not exist yet)"
puts "$PASS passed, $FAIL failed"
exit [expr {$FAIL ? 1 : 0}]
