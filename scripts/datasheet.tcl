#!/usr/bin/env tclsh
# Writes docs/datasheet.md from what the benches and sign-off wrote under build/ (no figure is typed in).
#   tclsh scripts/datasheet.tcl [-out docs/datasheet.md]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
source [file join $root spec spec.tcl]
cd $root

# results_of: every results line (as a list) of one figure across build/results (or the files matching src).
proc results_of {fig {src *}} {
    set out {}
    foreach f [glob -nocomplain build/results/$src.txt] {
        foreach l [split [read_file $f] \n] { if {[lindex $l 0] eq $fig} { lappend out $l } }
    }
    return $out
}

# trim_table: a markdown table of one figure per code (columns) per corner/supply/temp/view (rows), from every
# results file or only from the bench src (e.g. precharge_nload__precharge_level).
proc trim_table {fig scale unit {src *}} {
    set rows {}; set codes {}
    foreach l [results_of $fig $src] {
        lassign $l f c v t view code val
        set key "$c $v $t $view"
        dict set rows $key $code [format %.1f [expr {$val*$scale}]]
        if {$code ni $codes} { lappend codes $code }
    }
    if {![dict size $rows]} { return "_no measurement of $fig in build/results_\n" }
    set codes [lsort $codes]
    set s "| corner | VDD | T (C) | view | [join [lmap c $codes {set _ "code $c ($unit)"}] { | }] |\n"
    append s "|[string repeat ---| [expr {4+[llength $codes]}]]\n"
    foreach key [lsort [dict keys $rows]] {
        lassign $key c v t view
        append s "| $c | $v | $t | $view | [join [lmap cd $codes {expr {[dict exists $rows $key $cd] ? [dict get $rows $key $cd] : "-"}}] { | }] |\n"
    }
    return $s
}

# mc_stats: count, mean, sigma, min, max of one Monte Carlo figure per corner and view.
proc mc_stats {fig scale unit} {
    set groups {}
    foreach l [results_of $fig] { dict lappend groups "[lindex $l 1] [lindex $l 4]" [expr {[lindex $l 6]*$scale}] }
    if {![dict size $groups]} { return "_no measurement of ${fig}_\n" }
    set s "| corner | view | runs | mean ($unit) | sigma ($unit) | min | max |\n|---|---|---|---|---|---|---|\n"
    foreach k [lsort [dict keys $groups]] {
        set xs [dict get $groups $k]; set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
        set sd 0; foreach x $xs { set sd [expr {$sd+($x-$m)**2}] }; set sd [expr {$n>1 ? sqrt($sd/($n-1)) : 0}]
        append s [format "| %s | %s | %d | %.3g | %.3g | %.3g | %.3g |\n" {*}$k $n $m $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $s
}

# signoff_status: DRC and LVS verdicts of every cell signed off under build/signoff.
proc signoff_status {} {
    set s "| cell | DRC (drc(full)) | LVS (netgen) | area (um) |\n|---|---|---|---|\n"
    foreach d [lsort [glob -nocomplain -type d build/signoff/*]] {
        set top [file tail $d]
        set drc -; set lvs -; set area -
        if {[file exists $d/$top.drc.txt] && [regexp {DRC_ERRORS (\d+)} [read_file $d/$top.drc.txt] -> n]} { set drc "$n errors" }
        if {[file exists $d/$top.lvs.txt]} {
            set t [read_file $d/$top.lvs.txt]
            set lvs [expr {[string first "Circuits match uniquely." $t] >= 0 && [string first "Property errors" $t] < 0 ? "match" : "MISMATCH"}]
        }
        if {[file exists $d/$top.area.txt] && [regexp {AREA (\S+) (\S+)} [read_file $d/$top.area.txt] -> w h]} { set area [format "%.2f x %.2f = %.1f um2" $w $h [expr {$w*$h}]] }
        append s "| $top | $drc | $lvs | $area |\n"
    }
    return $s
}

# plots: the list of plots gnuplot made under build/plots.
proc plots {} {
    set s ""
    foreach p [lsort [glob -nocomplain build/plots/*.png]] { append s "- [file tail $p]:\n\n  !\[[file rootname [file tail $p]]\](../$p)\n\n" }
    return [expr {$s eq "" ? "_no plots (run make sim, gnuplot needed)_\n" : $s}]
}

# count_dev: transistors in subcircuit c, from per = {name {own_devices {subcircuit instances}}}.
proc count_dev {per c} {
    if {![dict exists $per $c]} { return 0 }
    lassign [dict get $per $c] n subs
    foreach x $subs { incr n [count_dev $per $x] }
    return $n
}

# tile_summary: tile size and pins (build/tile/tile.info, written by tile/tile.tcl) and the transistor count of
# the generated schematic and of the extracted tile.
proc tile_summary {} {
    set s ""
    if {[file exists build/tile/tile.info]} {
        set t [read_file build/tile/tile.info]
        if {[regexp -line {^bbox_um (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} {
            append s [format "- Tile size (16 x 16 array, periphery, baseline column, analog mux): %.2f x %.2f um = %.0f um2\n" \
                [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
        }
        if {[regexp -line {^pins (.*)$} $t -> pins]} { append s "- Pins ([llength $pins]), in schematic order: `$pins`\n" }
    } else { append s "_no tile layout (run make)_\n" }
    set f build/signoff/tile/tile.pexc.spice
    if {[file exists $f]} {
        set n [regexp -all -line {^X\S*\s.*sky130_fd_pr__[np]fet} [read_file $f]]
        append s "- Transistors in the extracted tile netlist ($f): $n\n"
    }
    if {[file exists build/tile/tile.spice]} {
        # the generated schematic is hierarchical: count each leaf's devices times its instances
        set t [string map [list "\n+" " "] [read_file build/tile/tile.spice]]
        set per {}; set cur ""
        foreach l [split $t \n] {
            if {[regexp {^\.subckt (\S+)} $l -> cur]} { dict set per $cur {0 {}}; continue }
            if {[string match ".ends*" $l]} { set cur ""; continue }
            if {$cur eq "" || ![regexp {^[Xx]} $l]} continue
            lassign [dict get $per $cur] n subs
            if {[lsearch -glob $l sky130_fd_pr__*] >= 0} { incr n } else { lappend subs [lindex $l end] }
            dict set per $cur [list $n $subs]
        }
        if {[dict exists $per tile]} { append s "- Transistors in the generated tile schematic (build/tile/tile.spice): [count_dev $per tile]\n" }
    }
    return $s
}

# energy_table: energy per write-read cycle of the low-swing and baseline columns and their ratios per corner,
# with the paper's one-fifth beside them (comparison only).
proc energy_table {} {
    set rows {}
    foreach fig {energy_ls energy_base energy_ratio energy_ratio_total} {
        foreach l [results_of $fig] { dict set rows [lrange $l 1 4] $fig [lindex $l 6] }
    }
    if {![dict size $rows]} { return "_no measurement (bench/energy.spice)_\n" }
    set s "| corner | VDD | T (C) | view | low-swing column (fJ) | baseline column (fJ) | ratio (column supply) | ratio (with periphery share) | paper |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach k [lsort [dict keys $rows]] {
        set r [dict get $rows $k]
        set f {}
        foreach {fig sc fm} {energy_ls 1e15 %.1f energy_base 1e15 %.1f energy_ratio 1 %.3f energy_ratio_total 1 %.3f} {
            lappend f [expr {[dict exists $r $fig] ? [format $fm [expr {[dict get $r $fig]*$sc}]] : "-"}]
        }
        append s "| [join $k { | }] | [join $f { | }] | 0.2 (one-fifth) |\n"
    }
    return $s
}

array set opt [list -out docs/datasheet.md -spec build/spec_check.txt]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k'" }; set opt($k) $v }
set spec "_run make spec-check first_"
if {[file exists $opt(-spec)]} { set spec "Source: $opt(-spec).\n\n```\n[string trimright [read_file $opt(-spec)]]\n```" }
if {[file exists scripts/plots.tcl]} { catch {exec tclsh scripts/plots.tcl 2>@1} }
set d "# memwrite-swing-tile datasheet\n\n"
set cmd [expr {[info exists ::env(DATASHEET_CMD)] ? $::env(DATASHEET_CMD) : "make datasheet (after make)"}]
append d "Generated [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] by `$cmd` (scripts/datasheet.tcl) from the results under build/. Every figure below comes from a bench or sign-off run.\n\n"
append d "## Specification table (brief figure beside ours; worst case over the sign-off coverage)\n\n$spec\n\n"
append d "## Tile\n\n[tile_summary]\n"
append d "## Sign-off status and leaf areas\n\n[signoff_status]\n"
append d "## Alpha per trim code\n\n[trim_table alpha 1000 mV wdrv_alpha__write_alpha]\n"
append d "## Precharge level (read 3.0 ns after PCH rises)\n\nLow-swing column (nMOS loads, precharge_nload), the level and its distance from the hand-analysis VDD-VTH(body):\n\n[trim_table precharge_level 1000 mV precharge_nload__precharge_level]\n[trim_table precharge_err 1000 mV precharge_nload__precharge_level]\nBaseline column (pMOS, precharge_pfull):\n\n[trim_table precharge_level 1000 mV precharge_pfull__precharge_full]\n"
append d "## Sense latch delay\n\n[trim_table sa_delay 1e12 ps]\n"
append d "## Switch-to-word-line delay per code\n\n[trim_table ssw_delay 1e12 ps]\n"
append d "## Pattern test (March C- with checkerboard on the corner words; errors per code)\n\n[trim_table pattern_errors 1 errors]\n"
append d "## Alpha calibration through the analog pad (docs/measurement_plan.md)\n\nAlpha on the bitline:\n\n[trim_table alpha_bl 1000 mV calibration]\nAlpha inferred from the pad readings by the plan's formula:\n\n[trim_table alpha_inferred 1000 mV calibration]\nError |inferred - bitline| (limit 10 mV):\n\n[trim_table alpha_cal_err 1000 mV calibration]\n"
append d "## Cycle time (shortest passing cycle, bisection of the precharge phase)\n\nWrite cycle:\n\n[trim_table write_cycle 1e9 ns]\nRead cycle:\n\n[trim_table read_cycle 1e9 ns]\n"
append d "## Energy per write-read cycle, low-swing vs baseline column\n\n[energy_table]\n"
append d "## Monte Carlo\n\nWrite margin at the lowest code:\n\n[mc_stats write_margin_mc 1000 mV]\nSense-latch offset:\n\n[mc_stats sa_offset 1000 mV]\n"
append d "## Plots\n\n[plots]"
write_file $opt(-out) $d
puts "datasheet: $opt(-out)"
