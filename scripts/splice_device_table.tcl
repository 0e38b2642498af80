#!/usr/bin/env tclsh
# Replaces the device-data section of spec/hand_analysis.md with build/devices/device_table.md.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts common.tcl]
set ha [file join $root spec hand_analysis.md]
set tb [file join $root build devices device_table.md]
if {![file exists $tb]} { die "no device table: run tclsh cells/devices/device_data.tcl first" }
set txt [read_file $ha]
set b "<!-- device-table begin -->"; set e "<!-- device-table end -->"
set i [string first $b $txt]; set j [string first $e $txt]
if {$i < 0 || $j < $i} { die "spec/hand_analysis.md lacks the device-table markers" }
set new "[string range $txt 0 [expr {$i+[string length $b]-1}]]\n[string trim [read_file $tb]]\n[string range $txt $j end]"
write_file $ha $new
puts "device table spliced into spec/hand_analysis.md"
