#!/usr/bin/env tclsh
# Writes the datasheet from what the benches and sign-off wrote under build/ (no figure is typed in).
#   tclsh scripts/datasheet.tcl [-profile signoff|short] [-out docs/datasheet.md]     (paths relative to the root)
# The datasheet and its plots are written to build/datasheet/ (datasheet.md, datasheet/*.png) and copied to -out
# (and the PNGs to docs/datasheet/, links relative to docs/) only when the result set of the profile is complete:
#   - the spec check of the profile finds a measurement at every required point (its pass/fail verdict does not
#     matter: a datasheet with FAIL rows is still a datasheet);
#   - the sign-off outputs it reports exist for the Makefile's tops (DRC_TOPS, LVS_PAIRS, AREA_TOPS + CELLS) and
#     the tile (build/tile/tile.info, tile.spice, its extracted netlist);
#   - every table has rows and every plot it links was made in this run.
# Otherwise it exits 1 naming what is missing (the whole list in build/datasheet/missing.txt), leaves -out and its
# PNG folder as they were, and keeps the incomplete draft in build/datasheet/ only.
# DATASHEET_CMD in the environment replaces the command text of the header line.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root

# The plots the datasheet links, in order, with their captions (made by scripts/plots.tcl).
set PLOTS {
    alpha_per_code "Write alpha per trim code, every point of build/results/wdrv_alpha__write_alpha.txt (dashed: the brief's 0.15-0.30 V window)."
    write_waves    "Written (solid) and held (dashed) bitline per trim code, tt 1.8 V 27 C, extracted view (build/sweep/wdrv_alpha__write_alpha)."
    bitline_swing  "Low-swing written bitline (codes 0 and 3) beside the full-swing baseline, tt 1.8 V 27 C (build/sweep/wdrv_alpha__write_alpha, wdrv_full__write_full)."
    butterfly_hold "Hold butterflies at tt 1.8 V 27 C, ss 1.6 V 85 C and ff 1.8 V 85 C where run, both views (build/sweep/bitcell_ls__hold_snm)."
    butterfly_read "Read butterflies (switch closed, bitlines at the nMOS precharge level) at the same points (build/sweep/bitcell_ls__read_snm)."
    calibration    "Alpha on the bitline and inferred from the analog pad per code, and the calibration error (build/results/calibration.txt)."
    energy_bars    "Energy per write-read cycle, low-swing vs baseline column (build/results/energy.txt)."
    mc_write_margin "Monte Carlo write margin at the lowest code (build/results/bitcell_ls__mc_write.txt)."
}

# miss: record one missing item of a category (results, sign-off, tables, plots).
proc miss {cat item} { dict lappend ::MISSING $cat $item }

# num_sort: compare two words as numbers when both are, else as strings (for lsort -command).
proc num_sort {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a < $b ? -1 : $a > $b ? 1 : 0}] }
    return [string compare $a $b]
}

# corner_rank: the sort position of a corner (tt ss ff sf fs, then the mismatch corners, then the rest).
proc corner_rank {c} {
    set i [lsearch -exact [concat $::CORNERS $::MM_CORNERS] $c]
    return [expr {$i < 0 ? 99 : $i}]
}

# point_sort: compare two {corner vdd temp ...} points: corner order, then supply, then temperature, then the rest.
proc point_sort {a b} {
    set d [expr {[corner_rank [lindex $a 0]] - [corner_rank [lindex $b 0]]}]
    if {$d} { return $d }
    set d [num_sort [lindex $a 1] [lindex $b 1]]
    if {$d} { return $d }
    set d [num_sort [lindex $a 2] [lindex $b 2]]
    if {$d} { return $d }
    # then the view (sch before ext) and whatever follows
    return [string compare -nocase [lrange $b 3 end] [lrange $a 3 end]]
}

# points_text: {corner vdd temp} points as text: "tt ss x 1.6/1.8 V x -40/27/85 C (12 points)" when they are a
# full product of more than three, else each point ("tt 1.8 V 27 C, ss 1.6 V -40 C").
proc points_text {pts} {
    set pts [lsort -unique $pts]
    if {![llength $pts]} { return "no points" }
    if {[lindex $pts 0 0] eq "-"} { return "layout (no corner, supply or temperature)" }
    set cs [lsort -unique [lmap p $pts {lindex $p 0}]]
    set cs [lsort -command {apply {{a b} {expr {[corner_rank $a] - [corner_rank $b]}}}} $cs]
    set vs [lsort -command num_sort -unique [lmap p $pts {lindex $p 1}]]
    set ts [lsort -command num_sort -unique [lmap p $pts {lindex $p 2}]]
    if {[llength $pts] > 3 && [llength $pts] == [llength $cs]*[llength $vs]*[llength $ts]} {
        return "[join $cs { }] x [join $vs /] V x [join $ts /] C ([llength $pts] points)"
    }
    return [join [lmap p [lsort -command point_sort $pts] {lassign $p c v t; set _ "$c $v V $t C"}] ", "]
}

# views_text: "sch and ext", "ext only" or "sch only".
proc views_text {views} {
    set views [lsort -decreasing -unique $views]
    if {[llength $views] > 1} { return "[join $views { and }]" }
    return "[lindex $views 0] only"
}

# codes_text: "; codes 0 1 2 3" / "; code 0", or nothing when the figure has no trim code.
proc codes_text {codes} {
    set codes [lsort -unique [lsearch -all -inline -not -exact $codes -]]
    if {![llength $codes]} { return "" }
    return "; code[expr {[llength $codes] > 1 ? "s" : ""}] [join $codes { }]"
}

# results_of: every results line (a list, its file appended as an eighth field) of one figure across
# build/results (or the files matching src).
proc results_of {fig {src *}} {
    set out {}
    foreach f [lsort [glob -nocomplain build/results/$src.txt]] {
        foreach l [split [read_file $f] \n] {
            if {[llength $l] == 7 && [lindex $l 0] eq $fig} { lappend out [concat $l [list $f]] }
        }
    }
    return $out
}

# taken_over: the profile and the points, views, codes, count and files a set of results lines covers.
proc taken_over {ls {what results}} {
    set files [lsort -unique [lmap l $ls {lindex $l 7}]]
    set s "Profile $::P: [points_text [lmap l $ls {lrange $l 1 3}]]; [views_text [lmap l $ls {lindex $l 4}]]"
    append s "[codes_text [lmap l $ls {lindex $l 5}]]; [llength $ls] [expr {[llength $ls] == 1 ? [string trimright $what s] : $what}] from [join $files {, }]."
    return $s
}

# trim_table: a markdown table of one figure per code (columns) per corner/supply/temp/view (rows), from every
# results file or only from the bench src (e.g. precharge_nload__precharge_level), with the points it covers.
proc trim_table {fig scale unit {src *}} {
    set rows {}; set codes {}
    set ls [results_of $fig $src]
    foreach l $ls {
        lassign $l f c v t view code val
        set key [list $c $v $t $view]
        dict set rows $key $code [format %.1f [expr {$val*$scale}]]
        if {$code ni $codes} { lappend codes $code }
    }
    if {![dict size $rows]} {
        miss tables "$fig in build/results/$src.txt (a table of the datasheet)"
        return "_no measurement of $fig in build/results/$src.txt_\n"
    }
    set codes [lsort $codes]
    set s "[taken_over $ls]\n\n"
    append s "| corner | VDD | T (C) | view | [join [lmap c $codes {set _ "code $c ($unit)"}] { | }] |\n"
    append s "|[string repeat ---| [expr {4+[llength $codes]}]]\n"
    foreach key [lsort -command point_sort [dict keys $rows]] {
        lassign $key c v t view
        append s "| $c | $v | $t | $view | [join [lmap cd $codes {expr {[dict exists $rows $key $cd] ? [dict get $rows $key $cd] : "-"}}] { | }] |\n"
    }
    return $s
}

# mc_stats: count, mean, sigma, min, max of one Monte Carlo figure per corner and view.
proc mc_stats {fig scale unit} {
    set groups {}
    set ls [results_of $fig]
    foreach l $ls { dict lappend groups "[lindex $l 1] [lindex $l 4]" [expr {[lindex $l 6]*$scale}] }
    if {![dict size $groups]} {
        miss tables "$fig in build/results/*.txt (a Monte Carlo table of the datasheet)"
        return "_no measurement of ${fig}_\n"
    }
    set s "[taken_over $ls runs]\n\n"
    append s "| corner | view | runs | mean ($unit) | sigma ($unit) | min | max |\n|---|---|---|---|---|---|---|\n"
    foreach k [lsort [dict keys $groups]] {
        set xs [dict get $groups $k]; set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
        set sd 0; foreach x $xs { set sd [expr {$sd+($x-$m)**2}] }; set sd [expr {$n>1 ? sqrt($sd/($n-1)) : 0}]
        append s [format "| %s | %s | %d | %.3g | %.3g | %.3g | %.3g |\n" {*}$k $n $m $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $s
}

# make_vars: the values of Makefile variables, read by make itself (so the lists are the Makefile's and the
# cells' cell.mk, never retyped here), as a dict.
proc make_vars {names} {
    set rule "datasheet-print-vars: ; @printf '%s\\n' [join [lmap n $names {set _ "'$n=\$($n)'"}] { }]"
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s --no-print-directory -C $::root \
                    --eval $rule datasheet-print-vars 2>@1} out]} {
        die "cannot read the Makefile's [join $names {, }] with make: $out"
    }
    set vars {}
    foreach n $names { dict set vars $n "" }
    foreach l [split $out \n] { if {[regexp {^(\w+)=(.*)$} $l -> n v] && $n in $names} { dict set vars $n [string trim $v] } }
    return $vars
}

# signoff_tops: the layout tops whose DRC, LVS and size the datasheet reports, from the Makefile's variables:
# {drc {tops} lvs {tops} area {tops}}.
proc signoff_tops {} {
    set v [make_vars {DRC_TOPS LVS_PAIRS AREA_TOPS CELLS}]
    set lvs [lmap p [dict get $v LVS_PAIRS] {lindex [split $p :] 0}]
    dict create drc [dict get $v DRC_TOPS] lvs $lvs area [lsort -unique [concat [dict get $v AREA_TOPS] [dict get $v CELLS]]]
}

# check_signoff: record every sign-off output the datasheet reports that is missing or unreadable.
proc check_signoff {tops} {
    foreach t [dict get $tops drc] {
        set f build/signoff/$t/$t.drc.txt
        if {![file exists $f]} { miss sign-off "$f (DRC of $t: make drc)" } elseif {![regexp {DRC_ERRORS \d+} [read_file $f]]} { miss sign-off "$f has no DRC_ERRORS count" }
    }
    foreach t [dict get $tops lvs] {
        set f build/signoff/$t/$t.lvs.txt
        if {![file exists $f]} { miss sign-off "$f (LVS of $t: make lvs)" }
    }
    foreach t [dict get $tops area] {
        set f build/signoff/$t/$t.area.txt
        if {![file exists $f]} { miss sign-off "$f (size of $t: make area, or tclsh scripts/signoff.tcl size $t)" } elseif {![regexp {AREA \S+ \S+} [read_file $f]]} { miss sign-off "$f has no AREA line" }
    }
    set f build/tile/tile.info
    if {![file exists $f]} { miss sign-off "$f (tile layout: make tile-layout)" } elseif {![regexp -line {^bbox_um \S+ \S+ \S+ \S+} [read_file $f]] || ![regexp -line {^pins } [read_file $f]]} { miss sign-off "$f has no bbox_um or pins line" }
    if {![file exists build/tile/tile.spice]} { miss sign-off "build/tile/tile.spice (tile schematic: make tile-spice)" }
    set f build/signoff/tile/tile.[pex_job tile 1].spice
    if {![file exists $f]} { miss sign-off "$f (tile extraction: make pex)" }
}

# signoff_status: DRC and LVS verdicts and sizes of the Makefile's tops (and of any other top signed off under
# build/signoff, e.g. make test's tile_32), with the lists they come from.
proc signoff_status {tops} {
    set all [lsort -unique [concat {*}[dict values $tops]]]
    set extra {}
    foreach d [glob -nocomplain -type d build/signoff/*] {
        set t [file tail $d]
        if {$t ni $all && [llength [glob -nocomplain $d/$t.drc.txt $d/$t.lvs.txt $d/$t.area.txt]]} { lappend extra $t }
    }
    set s "Profile $::P (the sign-off is the same in both profiles): DRC of the Makefile's DRC_TOPS ([llength [dict get $tops drc]]),"
    append s " LVS of the tops of LVS_PAIRS ([llength [dict get $tops lvs]]), size of AREA_TOPS and CELLS ([llength [dict get $tops area]]),"
    append s " from build/signoff/TOP/TOP.drc.txt, .lvs.txt and .area.txt"
    append s [expr {[llength $extra] ? "; also signed off, outside those lists: [join [lsort $extra] {, }]" : ""}].\n\n
    append s "| cell | DRC (drc(full)) | LVS (netgen) | size (um) |\n|---|---|---|---|\n"
    foreach top [lsort [concat $all $extra]] {
        set d build/signoff/$top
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
    set s "Profile $::P (the same layout in both profiles): build/tile/tile.info, build/tile/tile.spice, build/signoff/tile/.\n\n"
    if {[file exists build/tile/tile.info]} {
        set t [read_file build/tile/tile.info]
        if {[regexp -line {^bbox_um (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} {
            append s [format "- Tile size (16 x 16 array, periphery, baseline column, analog mux): %.2f x %.2f um = %.0f um2\n" \
                [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
        }
        if {[regexp -line {^pins (.*)$} $t -> pins]} { append s "- Pins ([llength $pins]), in schematic order: `$pins`\n" }
    } else { append s "_no tile layout (run make)_\n" }
    set f build/signoff/tile/tile.[pex_job tile 1].spice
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
    set rows {}; set all {}
    foreach fig {energy_ls energy_base energy_ratio energy_ratio_total} {
        foreach l [results_of $fig] { dict set rows [lrange $l 1 4] $fig [lindex $l 6]; lappend all $l }
    }
    if {![dict size $rows]} {
        miss tables "energy_ls / energy_base in build/results/*.txt (bench/energy.spice)"
        return "_no measurement (bench/energy.spice)_\n"
    }
    # one line per point (the four figures of a point come from the same run)
    set per {}
    foreach l $all { dict set per [lrange $l 1 5] $l }
    set s "[taken_over [dict values $per] points]\n\n"
    append s "| corner | VDD | T (C) | view | low-swing column (fJ) | baseline column (fJ) | ratio (column supply) | ratio (with periphery share) | paper |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach k [lsort -command point_sort [dict keys $rows]] {
        set r [dict get $rows $k]
        set f {}
        foreach {fig sc fm} {energy_ls 1e15 %.1f energy_base 1e15 %.1f energy_ratio 1 %.3f energy_ratio_total 1 %.3f} {
            lappend f [expr {[dict exists $r $fig] ? [format $fm [expr {[dict get $r $fig]*$sc}]] : "-"}]
        }
        append s "| [join $k { | }] | [join $f { | }] | 0.2 (one-fifth) |\n"
    }
    return $s
}

# unmet_table: the list of figures not yet met, as spec/unmet.tcl holds it (no release is tagged while it has a row).
proc unmet_table {} {
    set ::UNMET {}
    source spec/unmet.tcl
    if {![llength $::UNMET]} { return "None: every figure is met.\n" }
    set s "[llength $::UNMET] entries; a row whose every failing point is listed here is UNMET in the table above. No release is tagged while this list holds a row.\n\n"
    append s "| row | point (corner/VDD/T/view/code, * = any) | measured | reason |\n|---|---|---|---|\n"
    foreach e $::UNMET { append s "| [dict get $e row] | [join [dict get $e point] /] | [dict get $e value] | [dict get $e reason] |\n" }
    return $s
}

# spec_table: the spec check's verdict per row as a markdown table, the brief's figure beside our limit, and the
# points, views, codes and results files each row's worst case was taken over.
proc spec_table {rowsfile summary} {
    set s "Profile $::P: `tclsh scripts/spec_check.tcl -profile $::P` (build/spec_check_$::P.txt): $summary."
    append s " Each row's worst case is taken over every result of its figure within its coverage (last column).\n\n"
    append s "| row | brief row | brief figure | our limit | worst | worst at | margin | worst sch | worst ext | verdict | taken over (profile $::P) |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach l [split [string trim [read_file $rowsfile]] \n] {
        set r $l
        set u [dict get $r unit]
        set over "no results"
        if {[dict get $r results]} {
            set over "[points_text [dict get $r points]]; [views_text [dict get $r views]][codes_text [dict get $r codes]];"
            append over " [dict get $r results] result[expr {[dict get $r results] == 1 ? "" : "s"}] from [join [lmap f [dict get $r files] {set _ build/results/$f}] {, }]"
        }
        # a figure with its unit, or the spec check's '-' for none
        set wu [lmap k {worst margin} { expr {[dict get $r $k] in {- ?} ? [dict get $r $k] : "[dict get $r $k] $u"} }]
        set st [dict get $r status][expr {[dict get $r note] ne "" ? " ([dict get $r note])" : ""}]
        append s "| [dict get $r id] | [dict get $r brief] | [dict get $r figure_b] | [dict get $r limit] | [lindex $wu 0] | [dict get $r where] | [lindex $wu 1] | [dict get $r worst_sch] | [dict get $r worst_ext] | $st | $over |\n"
    }
    return $s
}

# plots_section: the plots linked relative to the datasheet (DIR/NAME.png), each only if this run made it.
proc plots_section {sub} {
    set s ""
    foreach {name caption} $::PLOTS {
        if {![file exists build/datasheet/$sub/$name.png]} {
            miss plots "$name.png ([expr {[auto_execok gnuplot] eq "" ? "gnuplot not found: make setup" : "scripts/plots.tcl made no plot: its data is missing"}])"
            append s "- $name: _not made_\n\n"
            continue
        }
        append s "- $name: $caption\n\n  !\[$name\]($sub/$name.png)\n\n"
    }
    return $s
}

array set opt [list -out docs/datasheet.md -profile signoff]
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option '$k' (datasheet.tcl \[-profile signoff|short\] \[-out docs/datasheet.md\])" }
    set opt($k) $v
}
set P $opt(-profile)
if {$P ni {signoff short}} { die "unknown profile '$P' (signoff or short)" }
set MISSING [dict create results {} sign-off {} tables {} plots {}]
set stage build/datasheet
set name [file tail $opt(-out)]
set sub [file rootname $name]
file mkdir $stage/$sub
foreach f [glob -nocomplain $stage/$sub/*.png] { file delete $f }

# (a) the spec check of the profile: every required point measured (its own verdict does not stop the datasheet)
# no build/results at all (a fresh clone): hold an empty folder, so every required point is named as missing
set resdir build/results
if {![file isdirectory $resdir]} { set resdir $stage/no_results; file mkdir $resdir }
set sc [list tclsh scripts/spec_check.tcl -profile $P -results $resdir -out build/spec_check_$P.txt \
            -missing build/spec_missing_$P.txt -rows build/spec_rows_$P.txt]
file delete build/spec_missing_$P.txt build/spec_rows_$P.txt build/spec_check_$P.txt
if {[catch {exec {*}$sc 2>@1} out opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 1} { die "the spec check did not run ([join $sc]):\n$out" }
}
foreach f [list build/spec_check_$P.txt build/spec_missing_$P.txt build/spec_rows_$P.txt] {
    if {![file exists $f]} { die "the spec check wrote no $f ([join $sc])" }
}
foreach l [split [string trim [read_file build/spec_missing_$P.txt]] \n] { if {$l ne ""} { miss results "spec row [lindex $l 0] at [lindex $l 1]" } }
if {![regexp -line {^spec check \(\S+\): (.*)$} [read_file build/spec_check_$P.txt] -> summary]} { die "build/spec_check_$P.txt has no summary line" }

# (b) the sign-off outputs of the Makefile's tops and the tile
set tops [signoff_tops]
check_signoff $tops

# (c) the plots, made afresh into the staging folder
if {[catch {exec tclsh scripts/plots.tcl -dir $stage/$sub 2>@1} pout]} { puts stderr "datasheet: plots.tcl: $pout" }

set cmd [expr {[info exists ::env(DATASHEET_CMD)] ? $::env(DATASHEET_CMD) : "tclsh scripts/datasheet.tcl $argv"}]
set body "## Specification table (brief figure beside ours)\n\n[spec_table build/spec_rows_$P.txt $summary]\n"
append body "## Figures not yet met (spec/unmet.tcl)\n\n[unmet_table]\n"
append body "## Tile\n\n[tile_summary]\n"
append body "## Sign-off status and leaf sizes\n\n[signoff_status $tops]\n"
append body "## Alpha per trim code\n\n[trim_table alpha 1000 mV wdrv_alpha__write_alpha]\n"
append body "## Precharge level (read 3.0 ns after PCH rises)\n\nLow-swing column (nMOS loads, precharge_nload), the level:\n\n[trim_table precharge_level 1000 mV precharge_nload__precharge_level]\nIts distance from the hand-analysis VDD-VTH(body):\n\n[trim_table precharge_err 1000 mV precharge_nload__precharge_level]\nBaseline column (pMOS, precharge_pfull):\n\n[trim_table precharge_level 1000 mV precharge_pfull__precharge_full]\n"
append body "## Sense latch delay\n\n[trim_table sa_delay 1e12 ps]\n"
append body "## Switch-to-word-line delay per code\n\n[trim_table ssw_delay 1e12 ps]\n"
append body "## Pattern test (March C- with checkerboard on the corner words; errors per code)\n\n[trim_table pattern_errors 1 errors]\n"
append body "## Alpha calibration through the analog pad (docs/measurement_plan.md)\n\nAlpha on the bitline:\n\n[trim_table alpha_bl 1000 mV calibration]\nAlpha inferred from the pad readings by the plan's formula:\n\n[trim_table alpha_inferred 1000 mV calibration]\nError |inferred - bitline| (limit 10 mV):\n\n[trim_table alpha_cal_err 1000 mV calibration]\n"
append body "## Cycle time (shortest passing cycle, bisection of the precharge phase)\n\nWrite cycle:\n\n[trim_table write_cycle 1e9 ns]\nRead cycle:\n\n[trim_table read_cycle 1e9 ns]\n"
append body "## Energy per write-read cycle, low-swing vs baseline column\n\n[energy_table]\n"
append body "## Monte Carlo\n\nWrite margin at the lowest code:\n\n[mc_stats write_margin_mc 1000 mV]\nSense-latch offset:\n\n[mc_stats sa_offset 1000 mV]\n"
append body "## Plots\n\n[plots_section $sub]"

set n 0; set all {}
dict for {cat items} $MISSING { incr n [llength $items]; foreach i $items { lappend all "$cat: $i" } }
set d "# memwrite-swing-tile datasheet\n\n"
if {$n} { append d "**Incomplete draft, not published: $n item[expr {$n == 1 ? "" : "s"}] missing (build/datasheet/missing.txt).**\n\n" }
append d "Generated [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] by `$cmd` (scripts/datasheet.tcl, profile $P) from the results under build/. Every figure below comes from a bench or sign-off run.\n\n"
append d $body
write_file $stage/$name $d
write_file $stage/missing.txt [expr {$n ? "[join $all \n]\n" : ""}]

if {$n} {
    # name the first ten or so, taken in turn from each category that lacks something, and the counts
    set cats [lmap c [dict keys $MISSING] { if {[llength [dict get $MISSING $c]]} { set c } else continue }]
    set shown {}; set i 0
    while {[llength [concat {*}[dict values $shown]]] < 10 && $i < $n} {
        foreach c $cats { set it [lindex [dict get $MISSING $c] $i]; if {$it ne ""} { dict lappend shown $c $it } }
        incr i
    }
    set msg "error: datasheet (profile $P) not written: the result set is incomplete, $n item[expr {$n == 1 ? "" : "s"}] missing; $opt(-out) and [file join [file dirname $opt(-out)] $sub]/ left as they were.\n"
    foreach c $cats {
        append msg "  $c: [llength [dict get $MISSING $c]] missing[expr {$c eq "results" ? " (required points without a measurement, build/spec_missing_$P.txt)" : ""}]\n"
        foreach it [expr {[dict exists $shown $c] ? [dict get $shown $c] : {}}] { append msg "    $it\n" }
        set more [expr {[llength [dict get $MISSING $c]] - ([dict exists $shown $c] ? [llength [dict get $shown $c]] : 0)}]
        if {$more > 0} { append msg "    ... and $more more\n" }
    }
    append msg "The whole list is in $stage/missing.txt; the incomplete draft is in $stage/$name."
    puts stderr $msg
    exit 1
}

# complete: publish the datasheet and its plots, and drop the plots this run did not make
set pub [file join [file dirname $opt(-out)] $sub]
file mkdir $pub
set made [dict keys $PLOTS]
foreach f [glob -nocomplain $pub/*.png] { if {[file rootname [file tail $f]] ni $made} { file delete $f; puts "datasheet: removed stale $f" } }
if {[file normalize $pub] ne [file normalize $stage/$sub]} { foreach p $made { file copy -force $stage/$sub/$p.png $pub/$p.png } }
file mkdir [file dirname $opt(-out)]
if {[file normalize $stage/$name] ne [file normalize $opt(-out)]} { file copy -force $stage/$name $opt(-out) }
puts "datasheet: $opt(-out) and $pub/*.png (profile $P; draft in $stage/$name)"
