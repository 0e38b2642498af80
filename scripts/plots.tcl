#!/usr/bin/env tclsh
# Makes gnuplot PNGs in build/plots/ from the results files and waveform files the benches wrote under build/.
#   tclsh scripts/plots.tcl
# Plots (each only if its data exists):
#   alpha_per_code.png      alpha vs trim code, one line per corner/supply/temp/view (build/results/wdrv_alpha__write_alpha.txt)
#   calibration.png         alpha on the bitline vs alpha inferred from the pad readings, and the error per code
#                           (build/results/calibration.txt, bench/calibration.spice)
#   mc_write_margin.png     histogram of write_margin_mc (build/results/bitcell_ls__mc_write.txt)
#   butterfly_<name>.png    any build/**/butterfly*.txt waveform (wrdata columns: x1 y1 x2 y2 ...)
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
    write_file $f $script
    if {[catch {exec gnuplot $f 2>@1} msg]} { puts "plots: $name failed: $msg"; return 0 }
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
    set gp "set terminal pngcairo size 1000,650\nset output '[file join $::plotdir alpha_per_code.png]'\n"
    append gp "DAT='$dfile'\nset title 'write alpha per trim code ([file tail $file])'\n"
    append gp "set xlabel 'trim code (T1 T0)'\nset ylabel 'alpha (mV)'\nset xtics 1\nset grid\n"
    append gp "set key outside right font ',8'\nset arrow from -0.2,150 to 3.2,150 nohead dt 2 lc rgb 'red'\n"
    append gp "set arrow from -0.2,300 to 3.2,300 nohead dt 2 lc rgb 'red'\nset xrange \[-0.2:3.2\]\n"
    append gp "plot [join $plots {, }]\n"
    run_gnuplot $gp alpha_per_code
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
            set a [expr {[info exists val($k,$code,alpha_bl)] ? $val($k,$code,alpha_bl)*1000 : "NaN"}]
            set b [expr {[info exists val($k,$code,alpha_inferred)] ? $val($k,$code,alpha_inferred)*1000 : "NaN"}]
            set e [expr {[info exists val($k,$code,alpha_cal_err)] ? $val($k,$code,alpha_cal_err)*1000 : "NaN"}]
            set r [expr {[info exists val($k,$code,alpha_pad_reading)] ? $val($k,$code,alpha_pad_reading)*1000 : "NaN"}]
            append dat "$code $a $b $e $r\n"
        }
        append dat "\n\n"
        lappend p1 "DAT index $i using 1:2 with linespoints lc $i pt 7 title '$k bitline', DAT index $i using 1:3 with points lc $i pt 6 ps 2 notitle, DAT index $i using 1:5 with lines lc $i dt 3 notitle"
        lappend p2 "DAT index $i using 1:4 with linespoints lc $i title '$k'"
        incr i
    }
    set dfile [file join $::plotdir calibration.dat]
    write_file $dfile $dat
    set gp "set terminal pngcairo size 1300,600\nset output '[file join $::plotdir calibration.png]'\nDAT='$dfile'\n"
    append gp "set multiplot layout 1,2\nset grid\nset xtics 1\nset xrange \[-0.2:3.2\]\nset key top left font ',8'\n"
    append gp "set title 'alpha: bitline (filled), inferred from pad (open), raw pad difference (dotted)'\n"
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
    set gp "set terminal pngcairo size 900,600\nset output '[file join $::plotdir mc_write_margin.png]'\nDAT='$dfile'\n"
    append gp "bw=10.0\nbin(x)=bw*floor(x/bw)+bw/2\nset boxwidth bw\nset grid\n"
    append gp "set title 'Monte Carlo write margin ([file tail $file])'\nset xlabel 'write_margin_mc (mV)'\nset ylabel 'runs'\n"
    append gp "plot [join $plots {, }]\n"
    run_gnuplot $gp mc_write_margin
}

# find_files: files under DIR (recursive) whose name matches PATTERN.
proc find_files {dir pattern} {
    set out [glob -nocomplain -types f -directory $dir $pattern]
    foreach d [glob -nocomplain -types d -directory $dir *] {
        if {[file tail $d] eq "plots"} continue
        set out [concat $out [find_files $d $pattern]]
    }
    return $out
}

# plot_butterflies: one PNG per butterfly waveform file (wrdata pairs: x1 y1 x2 y2; both curves on one plot).
proc plot_butterflies {dir} {
    set files [find_files $dir butterfly*.txt]
    if {![llength $files]} { puts "plots: no butterfly*.txt under $dir, skipped"; return }
    foreach f $files {
        set name butterfly_[string map {/ _} [string range [file rootname $f] [string length $dir/] end]]
        set gp "set terminal pngcairo size 700,700\nset output '[file join $::plotdir $name.png]'\n"
        append gp "set size square\nset grid\nset title '[file tail $f]'\nset xlabel 'V(Q) (V)'\nset ylabel 'V(QB) (V)'\n"
        append gp "plot '$f' using 1:2 with lines title 'inverter 1', '$f' using 4:3 with lines title 'inverter 2 (mirrored)'\n"
        run_gnuplot $gp $name
    }
}

set build [file join $root build]
set plotdir [file join $build plots]
if {[auto_execok gnuplot] eq ""} {
    puts "plots: WARNING gnuplot not found (apt-get install -y gnuplot-nox, or make setup); no plots made"
    exit 0
}
file mkdir $plotdir
set res [results_dir $root]
plot_alpha_per_code [file join $res wdrv_alpha__write_alpha.txt]
plot_calibration [file join $res calibration.txt]
plot_mc_histogram [file join $res bitcell_ls__mc_write.txt]
plot_butterflies $build
