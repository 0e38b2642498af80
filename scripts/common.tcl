# Shared helpers for the project's Tcl scripts.

# die: print a clear error naming the problem and exit non-zero.
proc die {msg} { puts stderr "error: $msg"; exit 2 }

# read_file: the whole text of a file.
proc read_file {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# write_file: replace a file's text (only ever used under build/).
proc write_file {f txt} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $txt; close $h }

# need_pdk: stop with a clear error when $PDK_ROOT or the sky130A kit is missing.
proc need_pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set (it must point at the folder holding sky130A)" }
    if {![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} { die "PDK_ROOT=$::env(PDK_ROOT) holds no sky130A kit" }
}

# pdk_file: path of a file inside the sky130A kit.
proc pdk_file {rel} { return [file join $::env(PDK_ROOT) sky130A $rel] }

# The project's corners, supplies, temperatures, trim codes, views, short-form points, the view pairing and the
# spec rows live in spec/spec.tcl; the coverage procs read them.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
source [file join [file dirname [file normalize [info script]]] coverage.tcl]

# pex_job: the extraction job (and netlist suffix) of a layout top: pexrc for R + C (withR 1), pexc otherwise
# and always for the tops in PEX_C_ONLY.
proc pex_job {top withR} { expr {$withR && $top ni $::PEX_C_ONLY ? "pexrc" : "pexc"} }

# check_corner: error unless c is a known corner (plain or mismatch).
proc check_corner {c} {
    if {$c ni $::CORNERS && $c ni $::MM_CORNERS} { die "unknown corner '$c' (known: $::CORNERS $::MM_CORNERS)" }
}

# check_trim: error unless t is one of the trim codes of spec/spec.tcl.
proc check_trim {t} {
    if {$t ni $::TRIM_CODES} { die "trim code '$t' out of range ([lindex $::TRIM_CODES 0] to [lindex $::TRIM_CODES end])" }
}

# bench_name: a bench's name for its results file and run folders, CELL__BENCH for a leaf's bench (two cells may share a bench name).
proc bench_name {bench} {
    set name [file rootname [file tail $bench]]
    if {[regexp {cells/([^/]+)/bench/[^/]+$} [file normalize $bench] -> cell]} { set name ${cell}__$name }
    return $name
}

# ncores: how many ngspice jobs to run at once: SWEEP_JOBS when set (a caller that runs several drivers side by
# side shares the cores out), else the number of cores this process may use.
proc ncores {} {
    if {[info exists ::env(SWEEP_JOBS)] && [string is integer -strict $::env(SWEEP_JOBS)] && $::env(SWEEP_JOBS) > 0} {
        return $::env(SWEEP_JOBS)
    }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

# results_dir: where results files go (build/results, or the planted fault's own folder).
proc results_dir {root} {
    if {[info exists ::env(FAULT_DIR)]} { return [file join $::env(FAULT_DIR) results] }
    return [file join $root build results]
}
