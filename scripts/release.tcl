#!/usr/bin/env tclsh
# Release: tags the current commit, but only when nothing is left to meet.
#   tclsh scripts/release.tcl VERSION        (make release VERSION=v0.1)
# Refuses (non-zero, naming why) while spec/unmet.tcl holds an entry, when the last sign-off spec check
# (build/spec_check.txt from `make`) is missing or did not pass every row, or when the work tree has changes.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
cd $root

set version [lindex $argv 0]
if {$version eq "" || ![regexp {^v[0-9]+(\.[0-9]+)*$} $version]} { die "release needs VERSION=vN[.N...] (e.g. make release VERSION=v0.1), got '$version'" }
set ::UNMET {}
source spec/unmet.tcl
check_unmet
if {[llength $::UNMET]} {
    foreach l [unmet_lines] { puts stderr $l }
    die "spec/unmet.tcl holds [llength $::UNMET] figure(s) not yet met: no release is tagged while the list holds a row"
}
set sc build/spec_check.txt
if {![file exists $sc]} { die "no sign-off spec check ($sc): run make first" }
if {![regexp {spec check \(signoff\): (\d+) passed, (\d+) failed, (\d+) unmet} [read_file $sc] -> np nf nu]} { die "$sc is not a sign-off spec check" }
if {$nf || $nu || $np != [llength $::SPEC]} { die "the sign-off spec check has $nf failed and $nu unmet of [llength $::SPEC] rows: no release" }
if {[string trim [exec git status --porcelain]] ne ""} { die "the work tree has uncommitted changes: commit them first" }
exec git tag -a $version -m "memwrite-swing-tile $version: signed off ($np rows passed, unmet list empty)"
puts "release: tagged $version"
