# Coverage: which {corner vdd temp view code} points a spec row needs and which points a bench runs, in the
# short CI form and the full sign-off. One reading of spec/spec.tcl, sourced by spec_check, run_benches, the
# datasheet and the tests (the consistency test reads the decks back and compares them with these points).

# spec_fail: stop with a clear error naming a bad field of a spec row.
proc spec_fail {row msg} { puts stderr "error: spec/spec.tcl row '[dict get $row id]': $msg"; exit 2 }

# check_spec: every row of ::SPEC has the fields the flow reads, with values it knows; dies on the first bad one.
proc check_spec {} {
    set ids {}
    foreach row $::SPEC {
        foreach k {brief figure_b figure op limit unit scale bench corners vdds temps xtemp views code} {
            if {![dict exists $row $k]} { spec_fail $row "field '$k' is missing" }
        }
        set id [dict get $row id]
        if {$id in $ids} { spec_fail $row "id used twice" }
        lappend ids $id
        if {[dict get $row op] ni {min max}} { spec_fail $row "op '[dict get $row op]' is neither min nor max" }
        foreach k {limit scale} {
            if {![string is double -strict [dict get $row $k]]} { spec_fail $row "$k '[dict get $row $k]' is not a number" }
        }
        if {[dict exists $row step] && !([string is double -strict [dict get $row step]] && [dict get $row step] > 0)} {
            spec_fail $row "step '[dict get $row step]' is not a positive number"
        }
        foreach v [dict get $row views] { if {$v ni $::VIEWS} { spec_fail $row "unknown view '$v' (known: $::VIEWS)" } }
        if {[dict get $row corners] ne "-"} {
            foreach c [dict get $row corners] {
                if {$c ni $::CORNERS && $c ni $::MM_CORNERS} { spec_fail $row "unknown corner '$c'" }
            }
            foreach v [dict get $row vdds] { if {![in_num $v $::SUPPLIES]} { spec_fail $row "supply '$v' not in $::SUPPLIES" } }
            foreach t [dict get $row temps] { if {![in_num $t $::TEMPS]} { spec_fail $row "temperature '$t' not in $::TEMPS" } }
            if {![in_num [dict get $row xtemp] [dict get $row temps]]} { spec_fail $row "xtemp '[dict get $row xtemp]' is not one of its temps" }
        }
        set codes [dict get $row code]
        if {$codes ne "-"} { foreach c $codes { if {$c ni $::TRIM_CODES} { spec_fail $row "trim code '$c' not in $::TRIM_CODES" } } }
        if {[dict exists $row shortcode]} {
            foreach c [dict get $row shortcode] { if {$c ni $codes} { spec_fail $row "shortcode '$c' is not one of its codes" } }
        }
        if {[dict exists $row shortviews]} {
            foreach v [dict get $row shortviews] { if {$v ni [dict get $row views]} { spec_fail $row "shortview '$v' is not one of its views" } }
        }
    }
}

# row_sources: the results files (root names) a row reads: bench_name of each bench, TOP__area for an area row.
proc row_sources {row} {
    set out {}
    foreach w [dict get $row bench] {
        if {[string match *.spice $w]} { lappend out [bench_name $w] }
        if {[string match *.mag $w]} { lappend out [file rootname [file tail $w]]__area }
    }
    return $out
}

# num_eq: true when two values are the same ('-' only equals '-'; numbers by value, to 1 part in 1e9).
proc num_eq {a b} {
    if {$a eq $b} { return 1 }
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a-$b) <= 1e-9*max(abs($a),abs($b))}] }
    return 0
}

# in_num: true when x is in list l, numbers compared by value.
proc in_num {x l} {
    foreach y $l {
        if {$x eq $y} { return 1 }
        if {[string is double -strict $x] && [string is double -strict $y] && abs($x-$y) <= 1e-9*max(abs($x),abs($y))} { return 1 }
    }
    return 0
}

# row_cvt: the {corner vdd temp} points of a row in a profile (short: the SHORT_POINTS its coverage has).
proc row_cvt {row profile} {
    set cs [dict get $row corners]; set vs [dict get $row vdds]; set ts [dict get $row temps]
    if {$cs eq "-"} { return [list {- - -}] }
    set out {}
    if {$profile eq "signoff"} {
        foreach c $cs { foreach v $vs { foreach t $ts { lappend out [list $c $v $t] } } }
        return $out
    }
    set x [dict get $row xtemp]
    foreach p $::SHORT_POINTS {
        lassign $p c v t
        if {$t eq "x"} { set t $x }
        if {$c in $cs && [in_num $v $vs] && [in_num $t $ts]} { lappend out [list $c $v $t] }
    }
    # a row held at one corner only (cycle time: ss 1.6 V) keeps its first corner and supply at xtemp
    if {![llength $out]} { lappend out [list [lindex $cs 0] [lindex $vs 0] $x] }
    return $out
}

# row_views: the views a row needs in a profile.
proc row_views {row profile} {
    if {$profile eq "short" && [dict exists $row shortviews]} { return [dict get $row shortviews] }
    return [dict get $row views]
}

# row_codes: the trim codes a row needs in a profile ('-' for a row that does not depend on the code).
proc row_codes {row profile} {
    if {$profile eq "short" && [dict exists $row shortcode]} { return [dict get $row shortcode] }
    return [dict get $row code]
}

# row_points: the {corner vdd temp view code} points a row needs in a profile.
proc row_points {row profile} {
    set pts {}
    foreach p [row_cvt $row $profile] {
        foreach view [row_views $row $profile] {
            foreach code [row_codes $row $profile] { lappend pts [concat $p $view $code] }
        }
    }
    return $pts
}

# bench_rows: the spec rows measured by a bench, named by its path relative to the repository root.
proc bench_rows {rel} {
    set out {}
    foreach row $::SPEC { if {$rel in [dict get $row bench]} { lappend out $row } }
    return $out
}

# bench_points: the points a bench runs in a profile: the union of its rows' points. A point that only a
# code-independent row needs runs once, at code '-' (deck code 0), unless a coded row needs that point too.
# A bench that feeds no row runs DEFAULT_COVERAGE at the codes of its header (hdrcodes, hdrshort).
proc bench_points {rel profile hdrcodes hdrshort} {
    set rows [bench_rows $rel]
    if {![llength $rows]} {
        set row [dict merge [dict create id "(no row)" code $hdrcodes] $::DEFAULT_COVERAGE]
        if {$hdrshort ne ""} { dict set row shortcode $hdrshort }
        return [row_points $row $profile]
    }
    set codes {}
    foreach row $rows {
        foreach p [row_cvt $row $profile] {
            foreach view [row_views $row $profile] {
                set k [concat $p $view]
                if {![dict exists $codes $k]} { dict set codes $k {} }
                foreach c [row_codes $row $profile] { if {$c ne "-" && $c ni [dict get $codes $k]} { dict lappend codes $k $c } }
            }
        }
    }
    set out {}
    dict for {k cs} $codes {
        if {![llength $cs]} { set cs - }
        foreach c [lsort $cs] { lappend out [concat $k $c] }
    }
    return [lsort -unique $out]
}

# unmet: add one entry to the list of figures not yet met (spec/unmet.tcl): the row, the point {corner vdd temp
# view code} ('*' matches any value), the measured value (or "none" when no run gave one) and the reason.
proc unmet {row point value reason} {
    lappend ::UNMET [dict create row $row point $point value $value reason $reason]
}

# check_unmet: every unmet entry names a spec row, a five-field point and a reason; dies on the first bad one.
proc check_unmet {} {
    set ids [lmap r $::SPEC { dict get $r id }]
    foreach e $::UNMET {
        if {[dict get $e row] ni $ids} { die "spec/unmet.tcl: row '[dict get $e row]' is not in spec/spec.tcl" }
        if {[llength [dict get $e point]] != 5} { die "spec/unmet.tcl: point '[dict get $e point]' of row [dict get $e row] needs 5 fields (corner vdd temp view code)" }
        if {[string trim [dict get $e reason]] eq ""} { die "spec/unmet.tcl: entry of row [dict get $e row] has no reason" }
    }
}

# unmet_lines: the unmet list as printable lines.
proc unmet_lines {} {
    set out {}
    foreach e $::UNMET {
        lappend out [format "UNMET %-16s %-26s value %-10s %s" [dict get $e row] [join [dict get $e point] /] [dict get $e value] [dict get $e reason]]
    }
    return $out
}

# row_step: the gate step of a row in display units: its `step` field, else one display unit, or a tenth of the
# limit's leading decade when the limit is under 10 display units (0.5 x baseline -> 0.01, 9 um2 -> 0.1).
proc row_step {row} {
    if {[dict exists $row step]} { return [dict get $row step] }
    set l [expr {abs([dict get $row limit] * [dict get $row scale])}]
    if {$l == 0 || $l >= 10} { return 1 }
    return [expr {10.0 ** (floor(log10($l)) - 1)}]
}

# ext_corner: the extraction corner spec.tcl pairs with a device corner (nom, or an RC corner such as hrhc).
proc ext_corner {corner} {
    if {![dict exists $::EXT_CORNER $corner]} { die "device corner '$corner' has no extraction corner in spec/spec.tcl EXT_CORNER" }
    return [dict get $::EXT_CORNER $corner]
}

# ext_corner_dir: the folder under build/signoff/<cell>/ that holds a cell's extraction at a device corner's
# extraction corner ("" for the nominal extraction, else the RC corner's name).
proc ext_corner_dir {corner} {
    set x [ext_corner $corner]
    return [expr {$x eq "nom" ? "" : $x}]
}
