#!/usr/bin/env tclsh
# Makes gnuplot PNGs in build/plots/ (or DIR) from the results files and waveform files the benches wrote under build/.
#   tclsh scripts/plots.tcl [-dir DIR]
# A plot that gnuplot fails to make leaves no PNG behind (the datasheet counts a PNG as made). The sizes keep
# each PNG small (the datasheet's copies are committed under docs/datasheet/).
# Plots (each only if its data exists):
#   alpha_per_code.png      alpha vs trim code, one line per corner/supply/temp/view (build/results/wdrv_alpha__write_alpha.txt)
#   calibration.png         alpha on the bitline vs alpha inferred from the pad readings, and the error per code
#                           (build/results/calibration.txt, bench/calibration.spice)
#   mc_write_margin.png     histogram of write_margin_mc (build/results/bitcell_ls__mc_write.txt)
#   butterfly_hold/read.png hold and read butterflies (build/sweep/bitcell_ls__*_snm/*/butterfly.txt)
#   write_waves.png         BL/BLB per trim code, extracted view (build/sweep/wdrv_alpha__write_alpha/*/write_wave.txt)
#   bitline_swing.png       low-swing written bitline vs the baseline's full swing (+ wdrv_full__write_full)
#   energy_bars.png         energy per write-read cycle, low-swing vs baseline column (build/results/energy.txt)
# Without gnuplot it prints a warning and exits 0 (the plots are a convenience, not a check).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]

# results_rows: the lines of a results file whose figure is in FIGS, as lists {fig corner vdd temp view code value}.
proc results_rows {file figs} {
    set out {}
    if {![file exists $file]} { return $out }
    foreach l [split [read_file $file] \n] {
        if {[llength $l] == 7 && [lindex $l 0] in $figs} { lappend out $l }
    }
    return $out
}

# run_gnuplot: run a gnuplot script text; report (not die) on failure.
proc run_gnuplot {script name} {
    set f [file join $::plotdir $name.gp]
    # names such as bitcell_ls print as they are (no subscripts): plain text after the terminal line
    regsub {\n} $script "\nset termoption noenhanced\n" script
    write_file $f $script
    set png [file join $::plotdir $name.png]
    file delete $png
    if {[catch {exec gnuplot $f 2>@1} msg]} { file delete $png; puts "plots: $name failed: $msg"; return 0 }
    if {![file exists $png] || [file size $png] == 0} { file delete $png; puts "plots: $name made no PNG"; return 0 }
    puts "plots: [file join $::plotdir $name.png]"
    return 1
}

# plot_alpha_per_code: alpha vs code, one series per corner/vdd/temp/view, with the 0.15 / 0.30 V window.
proc plot_alpha_per_code {file} {
    set rows [results_rows $file alpha]
    if {![llength $rows]} { puts "plots: no alpha rows in $file, skipped"; return }
    array set ser {}
    foreach r $rows {
        lassign $r fig c v t view code val
        lappend ser($c\ ${v}V\ ${t}C\ $view) [list $code $val]
    }
    set dat ""; set plots {}; set i 0
    foreach k [lsort [array names ser]] {
        foreach p [lsort -real -index 0 $ser($k)] { append dat "[lindex $p 0] [expr {[lindex $p 1]*1000}]\n" }
        append dat "\n\n"
        lappend plots "DAT index $i with linespoints title '$k'"
        incr i
    }
    set dfile [file join $::plotdir alpha_per_code.dat]
    write_file $dfile $dat
    set gp "set terminal pngcairo size 800,500\nset output '[file join $::plotdir alpha_per_code.png]'\n"
    append gp "DAT='$dfile'\nset title 'write alpha per trim code ([file tail $file])'\n"
    append gp "set xlabel 'trim code (T1 T0)'\nset ylabel 'alpha (mV)'\nset xtics 1\nset grid\n"
    append gp "set key outside right font ',8'\nset arrow from -0.2,150 to 3.2,150 nohead dt 2 lc rgb 'red'\n"
    append gp "set arrow from -0.2,300 to 3.2,300 nohead dt 2 lc rgb 'red'\nset xrange \[-0.2:3.2\]\n"
    append gp "plot [join $plots {, }]\n"
    run_gnuplot $gp alpha_per_code
}

# milli: an element of array arr (in the caller) times 1000, or NaN for gnuplot when it is missing.
proc milli {arr key} {
    upvar 1 $arr a
    if {[info exists a($key)]} { return [expr {$a($key)*1000}] }
    return NaN
}

# plot_calibration: alpha on the bitline and inferred from the pad per code (left) and the error (right).
proc plot_calibration {file} {
    set rows [results_rows $file {alpha_bl alpha_inferred alpha_cal_err alpha_pad_reading}]
    if {![llength $rows]} { puts "plots: no calibration rows in $file, skipped"; return }
    array set val {}
    foreach r $rows { lassign $r fig c v t view code x; set val($c\ ${v}V\ $view,$code,$fig) $x; set keys($c\ ${v}V\ $view) 1 }
    set dat ""; set p1 {}; set p2 {}; set i 0
    foreach k [lsort [array names keys]] {
        foreach code {0 1 2 3} {
            set a [milli val $k,$code,alpha_bl]
            set b [milli val $k,$code,alpha_inferred]
            set e [milli val $k,$code,alpha_cal_err]
            set r [milli val $k,$code,alpha_pad_reading]
            append dat "$code $a $b $e $r\n"
        }
        append dat "\n\n"
        lappend p1 "DAT index $i using 1:2 with linespoints lc $i pt 7 title '$k bitline', DAT index $i using 1:3 with points lc $i pt 6 ps 2 notitle, DAT index $i using 1:5 with lines lc $i dt 3 notitle"
        lappend p2 "DAT index $i using 1:4 with linespoints lc $i title '$k'"
        incr i
    }
    set dfile [file join $::plotdir calibration.dat]
    write_file $dfile $dat
    set gp "set terminal pngcairo size 1040,480\nset output '[file join $::plotdir calibration.png]'\nDAT='$dfile'\n"
    append gp "set multiplot layout 1,2\nset grid\nset xtics 1\nset xrange \[-0.2:3.2\]\nset key top left font ',8'\n"
    append gp "set title \"alpha: bitline (filled), inferred from pad (open),\\nraw pad difference (dotted)\"\n"
    append gp "set xlabel 'trim code'\nset ylabel 'alpha (mV)'\nplot [join $p1 {, }]\n"
    append gp "set title 'calibration error |inferred - bitline|'\nset ylabel 'error (mV)'\nset yrange \[0:12\]\n"
    append gp "set arrow from -0.2,10 to 3.2,10 nohead dt 2 lc rgb 'red'\nplot [join $p2 {, }]\nunset multiplot\n"
    run_gnuplot $gp calibration
}

# plot_mc_histogram: histogram of the Monte Carlo write margin (one bar set per corner/view).
proc plot_mc_histogram {file} {
    set rows [results_rows $file write_margin_mc]
    if {![llength $rows]} { puts "plots: no write_margin_mc rows in $file, skipped"; return }
    array set ser {}
    foreach r $rows { lassign $r fig c v t view code x; lappend ser($c\ ${v}V\ ${t}C\ $view) [expr {$x*1000}] }
    set dat ""; set plots {}; set i 0
    foreach k [lsort [array names ser]] {
        foreach x $ser($k) { append dat "$x\n" }
        append dat "\n\n"
        lappend plots "DAT index $i using (bin(\$1)):(1.0) smooth frequency with boxes fs transparent solid 0.4 title '$k'"
        incr i
    }
    set dfile [file join $::plotdir mc_write_margin.dat]
    write_file $dfile $dat
    set gp "set terminal pngcairo size 720,480\nset output '[file join $::plotdir mc_write_margin.png]'\nDAT='$dfile'\n"
    append gp "bw=10.0\nbin(x)=bw*floor(x/bw)+bw/2\nset boxwidth bw\nset grid\n"
    append gp "set title 'Monte Carlo write margin ([file tail $file])'\nset xlabel 'write_margin_mc (mV)'\nset ylabel 'runs'\n"
    append gp "plot [join $plots {, }]\n"
    run_gnuplot $gp mc_write_margin
}

# wave_runs: the run folders of a bench (build/sweep/NAME/RUN) that hold FILE, for the showcase points
# tt 1.8 V 27 C, ss 1.6 V 85 C and ff 1.8 V 85 C (either view, any code), as {label path}.
proc wave_runs {name file {codes -}} {
    set out {}
    foreach pt {tt_1.8_27 ss_1.6_85 ff_1.8_85} { foreach view {sch ext} { foreach code $codes {
        set f [file join $::build sweep $name ${pt}_${view}_c$code $file]
        if {[file exists $f]} { lappend out [list "[string map {_ { }} $pt] $view[expr {$code ne "-" ? " code $code" : ""}]" $f] }
    }}}
    return $out
}

# plot_butterflies: hold and read butterfly curves of the whole cell, ties at 0 V (snm_core.inc's first sweep; wrdata
# columns t Q t QBI t QI t QB: curve 1 Q against its input QBI, curve 2 QB against its input QI).
proc plot_butterflies {} {
    foreach kind {hold read} {
        set runs [wave_runs bitcell_ls__${kind}_snm butterfly.txt]
        if {![llength $runs]} { puts "plots: no $kind butterfly data, skipped"; continue }
        set plots {}; set i 0
        foreach r $runs {
            lassign $r label f
            lappend plots "'$f' using 2:4 with lines lc [incr i] title '$label', '$f' using 6:8 with lines lc $i notitle"
        }
        set gp "set terminal pngcairo size 560,560\nset output '[file join $::plotdir butterfly_$kind.png]'\n"
        append gp "set size square\nset grid\nset key bottom left font ',8'\nset title \"$kind butterfly, bitcell_ls\\n(whole cell, switch closed, bitlines at the column precharge level, 0 V ties)\"\n"
        append gp "set xlabel 'V(Q) (V)'\nset ylabel 'V(QB) (V)'\nplot [join $plots {, }]\n"
        run_gnuplot $gp butterfly_$kind
    }
}

# plot_write_waves: the written and the unwritten bitline per trim code (wdrv_alpha with the nMOS-load
# precharge and one cell), extracted view (both views would take a PNG past 60 kB; the alpha table and
# alpha_per_code.png hold both), and, on a second plot, the low-swing written line of both views at codes 0 and 3
# beside the baseline's full swing.
proc plot_write_waves {} {
    set runs [wave_runs wdrv_alpha__write_alpha write_wave.txt {0 1 2 3}]
    if {![llength $runs]} { puts "plots: no write waveforms, skipped"; return }
    set plots {}; set i 0
    foreach r $runs {
        lassign $r label f
        if {![string match "tt 1.8 27 ext *" $label]} continue
        lappend plots "'$f' using (\$1*1e9):2 with lines lc [incr i] title '[lrange $label 4 end] BL', '$f' using (\$1*1e9):4 with lines lc $i dt 2 notitle"
    }
    set gp "set terminal pngcairo size 800,480\nset output '[file join $::plotdir write_waves.png]'\nset grid\nset key bottom left font ',8'\n"
    append gp "set title \"write per trim code, tt 1.8 V 27 C, extracted view\\nBL written (solid), BLB held (dashed); WE 3.6 ns, WL 4.6-7.1 ns\"\n"
    append gp "set xlabel 't (ns)'\nset ylabel 'V (V)'\nset xrange \[3:7.3\]\nplot [join $plots {, }]\n"
    run_gnuplot $gp write_waves
    set base [wave_runs wdrv_full__write_full write_wave.txt]
    if {![llength $base]} return
    set plots {}; set i 0
    foreach r [concat $runs $base] {
        lassign $r label f
        if {![string match "tt 1.8 27 *" $label] || [regexp {code [12]} $label]} continue
        set who [expr {[string first wdrv_full $f] >= 0 ? "baseline" : "low-swing"}]
        lappend plots "'$f' using (\$1*1e9):2 with lines lw 2 lc [incr i] title '$who [lrange $label 3 end]'"
    }
    set gp "set terminal pngcairo size 800,480\nset output '[file join $::plotdir bitline_swing.png]'\nset grid\nset key top right font ',8'\n"
    append gp "set title \"written bitline, tt 1.8 V 27 C\\nlow-swing column (codes 0 and 3) vs the baseline (pMOS precharge, full swing)\"\n"
    append gp "set xlabel 't (ns)'\nset ylabel 'V(BL) (V)'\nset xrange \[0:7.3\]\nset yrange \[-0.05:1.9\]\nplot [join $plots {, }]\n"
    run_gnuplot $gp bitline_swing
}

# plot_energy_bars: energy per write-read cycle of the low-swing and the baseline column per corner/supply/view.
proc plot_energy_bars {file} {
    set rows [results_rows $file {energy_ls energy_base}]
    if {![llength $rows]} { puts "plots: no energy rows in $file, skipped"; return }
    array set e {}
    foreach r $rows { lassign $r fig c v t view code x; set e($c\ ${v}V\ $view,$fig) [expr {$x*1e15}]; set k($c\ ${v}V\ $view) 1 }
    set dat ""
    foreach key [lsort [array names k]] {
        set a [expr {[info exists e($key,energy_ls)] ? $e($key,energy_ls) : "NaN"}]
        set b [expr {[info exists e($key,energy_base)] ? $e($key,energy_base) : "NaN"}]
        append dat "\"$key\" $a $b\n"
    }
    set dfile [file join $::plotdir energy.dat]
    write_file $dfile $dat
    set gp "set terminal pngcairo size 800,480\nset output '[file join $::plotdir energy_bars.png]'\n"
    append gp "set style data histograms\nset style histogram cluster gap 1\nset style fill solid 0.6 border -1\nset boxwidth 0.9\n"
    append gp "set grid ytics\nset xtics rotate by -30 font ',8'\nset ylabel 'energy per write-read cycle, one column (fJ)'\n"
    append gp "set title 'low-swing column vs full-swing baseline, same bench ([file tail $file])'\n"
    append gp "plot '$dfile' using 2:xtic(1) title 'low-swing', '' using 3 title 'baseline'\n"
    run_gnuplot $gp energy_bars
}

array set opt [list -dir [file join $root build plots]]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option '$k' (plots.tcl \[-dir DIR\])" }; set opt($k) $v }
set build [file join $root build]
set plotdir [file normalize $opt(-dir)]
if {[auto_execok gnuplot] eq ""} {
    puts "plots: WARNING gnuplot not found (apt-get install -y gnuplot-nox, or make setup); no plots made"
    exit 0
}
file mkdir $plotdir
set res [results_dir $root]
plot_alpha_per_code [file join $res wdrv_alpha__write_alpha.txt]
plot_calibration [file join $res calibration.txt]
plot_mc_histogram [file join $res bitcell_ls__mc_write.txt]
plot_butterflies
plot_write_waves
plot_energy_bars [file join $res energy.txt]
