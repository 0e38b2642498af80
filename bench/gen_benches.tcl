#!/usr/bin/env tclsh
# Writes the tile-level benches pattern.spice, cycle.spice and energy.spice (and tile_init_<view>.inc) beside itself.
#   tclsh bench/gen_benches.tcl          (the .spice files are committed; edit this script, not them)
# The benches act as the tile's controller with ideal PWL sources. Every cycle comes from one op list
# ({w row half bits bx class} or {r row half class}); the expected read data come from a model of the
# memory driven by the same op list, so the stimuli and the bench's bit-for-bit check cannot disagree.
#
# Data convention (from the leaf netlists): bit b of column c is the cell node Q on the BL side.
# Writing b: D = !b, DB = b (the driver lowers BL when D is high, which writes Q = 0).
# Reading: the sense latch gives Q<k> = 1 when DL > DLB, i.e. when the cell holds Q = 1.
# Column pair k holds columns 2k (half 0: WE0, CS low) and 2k+1 (half 1: WE1, CS high).
# Cycle classes: W write cycle (length tcyc_w), R read cycle (tcyc_r), V verify read (tcyc_v, relaxed).

set here [file dirname [file normalize [info script]]]
source [file join $here timing.tcl]
set COLS 16
set ROWS 16
set NPAIR [expr {$COLS/2}]

# tile_pinorder: the tile's pin names in the generator's order (timer code pins shown as DC0 DC1).
proc tile_pinorder {} {
    set p {A0 A1 A2 A3 WEN RD DC0 DC1 PCH PCHB WE0 WE1 T0 T1 CS CSB SAE}
    foreach g {D DB Q QB} { for {set k 0} {$k < $::NPAIR} {incr k} { lappend p $g$k } }
    lappend p DX DBX WEX QX QBX
    for {set c 0} {$c <= $::COLS} {incr c} { lappend p SEL$c }
    for {set c 0} {$c <= $::COLS} {incr c} { lappend p SELB$c }
    lappend p PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX
    return $p
}

# wrap_words: words joined into continuation lines of at most ~100 characters.
proc wrap_words {first words} {
    set line $first; set out ""
    foreach w $words {
        if {[string length $line] > 100} { append out "$line\n"; set line "+" }
        append line " $w"
    }
    return "$out$line"
}

# tile_instance: the tile instance (positional), each pin on the bench net of its name in lower case;
# analog-mux selects tied off (SEL low, SELB high), every supply on its own net.
proc tile_instance {} {
    set nets {}
    foreach p [tile_pinorder] {
        switch -glob -- $p {
            SEL[0-9]* { lappend nets 0 }
            SELB*     { lappend nets vselb }
            VSS       { lappend nets 0 }
            VDD       { lappend nets vddp }
            default   { lappend nets [string tolower $p] }
        }
    }
    return "[wrap_words XTILE [concat $nets tile]]\n"
}

# cb: the checkerboard word of (row, half), inverted when inv is 1; and its baseline bit.
proc cb {r h inv} {
    set bits {}
    for {set k 0} {$k < $::NPAIR} {incr k} { lappend bits [expr {($k + $r + $h + $inv) % 2}] }
    return $bits
}
# cbx: the baseline bit that goes with cb.
proc cbx {r h inv} { return [expr {($r/15 + $h + $inv) % 2}] }

# march_ops: March C- on the four corner words (rows 0 and 15, halves 0 and 1) with a checkerboard
# data background ("0" = checkerboard, "1" = its inverse): 20 writes, 20 reads.
proc march_ops {} {
    set up {{0 0} {0 1} {15 0} {15 1}}
    set down [lreverse $up]
    set ops {}
    # w: a write op of march value v to word w.  rd: a read op.
    proc w {w v} { lassign $w r h; return [list w $r $h [cb $r $h $v] [cbx $r $h $v] W] }
    proc rd {w} { lassign $w r h; return [list r $r $h R] }
    foreach x $up   { lappend ops [w $x 0] }
    foreach x $up   { lappend ops [rd $x] [w $x 1] }
    foreach x $up   { lappend ops [rd $x] [w $x 0] }
    foreach x $down { lappend ops [rd $x] [w $x 1] }
    foreach x $down { lappend ops [rd $x] [w $x 0] }
    foreach x $up   { lappend ops [rd $x] }
    return $ops
}

# cycle_ops: the trial sequence of the cycle-time search. W writes and R reads run at the trial cycle
# times; V reads (relaxed cycle) verify what the W writes stored, so a failing R read is told apart from
# a failing write. Every R read directly follows a write (the baseline bitline recovers from 0 V).
proc cycle_ops {} {
    return [list \
        [list w 15 1 [cb 15 1 0] [cbx 15 1 0] W] [list r 15 1 R] [list r 15 1 V] \
        [list w 15 1 [cb 15 1 1] [cbx 15 1 1] W] [list w 0 0 [cb 0 0 0] [cbx 0 0 0] W] [list r 0 0 R] \
        [list r 0 0 V] [list r 15 1 V]]
}

# energy_ops: repeated write-read pairs on row 0, halves 0 and 1 alternating; every write inverts every
# bit of its word. nrep repetitions of {w h0, r h0, w h1, r h1}. The baseline column is written with
# half 0 only ("-" = not written), so that, like every low-swing column, it is written in one write of
# two, sees the word line of the other write unwritten (half-selected), and is read in every read.
proc energy_ops {nrep} {
    set ops {}
    for {set i 0} {$i < $nrep} {incr i} {
        set v [expr {$i % 2}]
        lappend ops [list w 0 0 [cb 0 0 $v] $v W] [list r 0 0 R] [list w 0 1 [cb 0 1 $v] - W] [list r 0 1 R]
    }
    return $ops
}

# ops_expected: for every read, {row half class bits bx} from a model of the memory.
proc ops_expected {ops} {
    array set mem {}; array set memx {}
    set out {}
    foreach op $ops {
        if {[lindex $op 0] eq "w"} {
            lassign $op - r h bits bx; set mem($r,$h) $bits
            if {$bx ne "-"} { set memx($r) $bx }
            continue
        }
        lassign $op - r h cls
        if {![info exists mem($r,$h)] || ![info exists memx($r)]} { error "read of unwritten word $r,$h" }
        lappend out [list $r $h $cls $mem($r,$h) $memx($r)]
    }
    return $out
}

# pwl: a PWL source from a list of {time-expression value} steps (edges of tedge).
proc pwl {name node steps init} {
    set pts [list 0 $init]
    set cur $init
    foreach s $steps {
        lassign $s t v
        if {$v eq $cur} continue
        lappend pts "{$t}" $cur "{$t+tedge}" $v
        set cur $v
    }
    return "[wrap_words "$name $node 0 PWL(" $pts] )\n"
}

# stop_expr: the end time (expression) of an op list run back to back.
proc stop_expr {ops} {
    array set n {W 0 R 0 V 0}
    foreach op $ops { incr n([lindex $op end]) }
    return "tstart+$n(W)*tcyc_w+$n(R)*tcyc_r+$n(V)*tcyc_v"
}

# stimuli: the controller's PWL sources for an op list; sets ::count(W R V) and ::tstop (expression).
proc stimuli {ops} {
    array set n {W 0 R 0 V 0}
    set lines {a0 a1 a2 a3 wen pch pchb we0 we1 cs csb sae wex dx dbx rd}
    for {set k 0} {$k < $::NPAIR} {incr k} { lappend lines d$k db$k }
    foreach s $lines { set ev($s) {} }
    set hi "{vdd}"
    foreach op $ops {
        set kind [lindex $op 0]; set cls [lindex $op end]
        lassign $op - r h
        set base "tstart+$n(W)*tcyc_w+$n(R)*tcyc_r+$n(V)*tcyc_v"
        set len [dict get {W tcyc_w R tcyc_r V tcyc_v} $cls]
        set act [expr {$kind eq "w" ? "tact_w" : "tact_r"}]
        set tp "$base+$len-$act"
        # address and column select change early in the precharge phase; precharge = cycle - active part
        set ts "$base+0.05n"
        for {set i 0} {$i < 4} {incr i} { lappend ev(a$i) [list $ts [expr {($r >> $i) & 1 ? $hi : 0}]] }
        lappend ev(cs) [list $ts [expr {$h ? $hi : 0}]]
        lappend ev(csb) [list $ts [expr {$h ? 0 : $hi}]]
        lappend ev(pch) [list $base $hi] [list $tp 0]
        lappend ev(pchb) [list $base 0] [list $tp $hi]
        if {$kind eq "w"} {
            lassign $op - - - bits bx
            for {set k 0} {$k < $::NPAIR} {incr k} {
                set b [lindex $bits $k]
                lappend ev(d$k)  [list $ts [expr {$b ? 0 : $hi}]]
                lappend ev(db$k) [list $ts [expr {$b ? $hi : 0}]]
            }
            lappend ev(we$h) [list "$tp+0.1n" $hi] [list "$tp+0.1n+(wehold>0.5 ? twe+0.1n+twen+0.1n : twe)" 0]
            if {$bx ne "-"} {
                lappend ev(dx)  [list $ts [expr {$bx ? 0 : $hi}]]
                lappend ev(dbx) [list $ts [expr {$bx ? $hi : 0}]]
                lappend ev(wex) [list "$tp+0.1n" $hi] [list "$tp+0.2n+twe+twen+0.2n" 0]
            }
            lappend ev(wen) [list "$tp+0.2n+twe" $hi] [list "$tp+0.2n+twe+twen" 0]
        } else {
            lappend ev(rd)  [list "$tp+0.1n" $hi] [list "$tp+0.1n+trd" 0]
            lappend ev(sae) [list "$tp+0.1n+tdev" $hi] [list "$tp+0.1n+tdev+tsae" 0]
        }
        incr n($cls)
    }
    array set ::count [array get n]
    set ::tstop "tstart+$n(W)*tcyc_w+$n(R)*tcyc_r+$n(V)*tcyc_v"
    set t "* controller: PWL sources (one per control line of the tile)\n"
    foreach s $lines {
        append t [pwl V[string toupper $s] $s $ev($s) [expr {$s in {pchb csb} ? $hi : 0}]]
    }
    return $t
}

# common_head: parameters, supplies, static pins, the tile and the initial state.
proc common_head {} {
    set t {* ---- integration: Gear (trapezoidal rings on the extracted tile's floating nodes and ran 5-6x longer at ss)
* cshunt: 1 fF from every node to ground (a simulator aid, like gmin; the bitline is ~40-77 fF extracted, a
* cell node ~1-2 fF). Without it the extracted tile pinned the time step at ~1e-16 s on some edges (switch opening):
* pattern ss 1.6 V -40 C code 0 stuck at 57.004 ns for 15+ min, ff 1.8 V 85 C code 3 unfinished in 48 min,
* cycle ss 1.6 V 85 C stuck in trial 1; 0.1 fF fixed the pattern runs (4-5 min) but the cycle run stuck in
* trial 2; 0.3 fF and 1 fF finish it in ~6 min with the same cycle times (6.04 / 3.14 ns). 10 aF did not help.
* 0.3 fF -> 1 fF (issue 14 tile, baseline mux rewired): energy tt 1.8 V ext stuck at 4.003 ns (the first
* switch opening) for 21 min; 0.5 fF and 1 fF both finish in 1.7 min, energy_ratio 0.2578 / 0.2560; with 0.5 fF
* pattern tt 1.8 V ext stuck at 36.80 ns (PCH falling before a read) for 15 min, 0.7 fF and 1 fF pass it.
.option method=gear cshunt=@TIMING_CSHUNT@
* ---- timing (s): precharge phase = cycle length - active part
.param @TIMING_PARAMS@
@TIMING_DERIVED@
* ---- supplies, each from its own source: periphery, low-swing array, low-swing precharge loads,
* baseline array, baseline precharge; analog-mux selects static (all off), pads on 1 GOhm
VVDD vddp 0 {vdd}
VVDDA vdda 0 {vdd}
VVPCL vpcl 0 {vdd}
VVDDAX vddax 0 {vdd}
VVPCX vpcx 0 {vdd}
@TILE_STATIC_PINS@
}
    append t [tile_instance]
    set ics {}
    for {set r 0} {$r < $::ROWS} {incr r} {
        for {set c 0} {$c < $::COLS} {incr c} { lappend ics "v(xtile.xc${r}_$c.q)=0" "v(xtile.xc${r}_$c.qb)={vdd}" }
        lappend ics "v(xtile.xcx$r.q)=0" "v(xtile.xcx$r.qb)={vdd}"
    }
    # the initial state goes into one file per view (node names differ), named by *@init in each bench
    foreach view {sch ext} sep {. /} {
        set f [open [file join $::here tile_init_$view.inc] w]
        puts $f "* initial state of every tile cell (Q = 0, QB = VDD), $view view; generated by bench/gen_benches.tcl"
        puts $f "* tview tells the .control blocks which internal node names to probe (0 = schematic, 1 = flat extracted)"
        puts $f ".csparam tview=[expr {$view eq "ext"}]"
        puts $f [wrap_words .ic [string map [list .q) ${sep}q) .qb) ${sep}qb)] $ics]]
        close $f
    }
    append t ".options klu reltol=2e-3 abstol=1e-10 vntol=1e-5\n"
    return $t
}

# check_block: .control lines that sample Q<k> and QX at 95 % of SAE's falling edge of every read and
# count mismatches into errs_R and errs_V (a missing sample counts as an error); verbose prints each;
# setn 0: the caller sets nchk (how many reads are checked).
proc check_block {exp verbose {setn 1}} {
    set t "let errs_R = 0\nlet errs_V = 0\nlet vth = vdd/2\nlet vsamp = 0.95*vdd\n"
    if {$setn} { append t "let nchk = [llength $exp]\n" }
    set i 0
    foreach e $exp {
        lassign $e r h cls bits bx
        incr i
        # reads past the run's last checked read (nchk, the short form) are not sampled
        append t "if $i <= nchk\nlet ts = -1\nmeas tran ts when v(sae)=vsamp fall=$i\n"
        set outs {}
        for {set k 0} {$k < $::NPAIR} {incr k} { lappend outs [list q$k [lindex $bits $k]] }
        # the baseline column is read through the even channel of its mux (CS low): half-0 reads only
        if {$h == 0} { lappend outs [list qx $bx] }
        foreach o $outs {
            lassign $o n b
            append t "let vq = 99\nif ts > 0\n  meas tran vq find v($n) at=\$&ts\nend\n"
            set bad [expr {$b ? "vq < vth or vq > 10" : "vq > vth"}]
            append t "if $bad\n  let errs_$cls = errs_$cls + 1\n"
            if {$verbose} { append t "  echo \"read $i ($cls) row $r half $h: $n = \$&vq V, expected $b\"\n" }
            append t "end\n"
        }
        append t "end\n"
    }
    return $t
}

# saves: the vectors a bench keeps (strobe and sampled outputs, plus extra).
proc saves {extra} {
    set s "save v(sae)"
    for {set k 0} {$k < $::NPAIR} {incr k} { append s " v(q$k)" }
    return "$s v(qx) $extra\n"
}

# write_bench: write a bench file.
proc write_bench {name text} {
    set f [open [file join $::here $name] w]; puts -nonewline $f [timing_map $text]; close $f
}

# timing_map: a bench text with the controller timing of bench/timing.tcl filled in (@TIMING_...@).
proc timing_map {text} {
    string map [list @TILE_STATIC_PINS@ $::TILE_STATIC_PINS @TIMING_DERIVED@ $::TIMING_DERIVED @TIMING_PARAMS@ $::TIMING_PARAMS @TIMING_CYCLES@ $::TIMING_CYCLES @TIMING_CSHUNT@ $::TIMING_CSHUNT] $text
}

# ---------------------------------------------------------------------------------------------------
# a development probe (not a bench): a few cycles with waveforms, written to build/bench_dev/probe.spice
if {[lindex $argv 0] eq "-probe"} {
    set ops [cycle_ops]
    set exp [ops_expected $ops]
    set stim [stimuli $ops]
    set w "v(sae) v(q0) v(q1) v(qx) v(xtile.wl0) v(xtile.sw0) v(xtile.bl0) v(xtile.blb0) v(xtile.bl1) v(xtile.blb1) v(xtile.blx) v(xtile.blbx) v(xtile.wlen) v(xtile.open) v(xtile.xwd0.cn) v(xtile.dl0) v(xtile.dlb0) v(wen) v(pch) v(we0) v(rd) v(xtile.xc0_0.q) v(xtile.xc0_0.qb) v(xtile.xc0_1.q) v(xtile.xc0_1.qb) v(xtile.xc0_0.s) v(xtile.wl15) v(xtile.sw15) v(xtile.xc15_0.q) v(xtile.xc15_0.qb) v(xtile.xc15_1.q) v(xtile.xc15_1.qb) v(xtile.xc15_0.s)"
    file mkdir [file join $here .. build bench_dev]
    set f [open [file join $here .. build bench_dev probe.spice] w]
    puts $f [timing_map "* probe\n.param @TIMING_CYCLES@\n[common_head]$stim.csparam tcyc_w={tcyc_w} tcyc_r={tcyc_r} tcyc_v={tcyc_v} tstart={tstart}\n.control\nset noaskquit\nsave $w\nlet tstop = $::tstop\ntran 100p \$&tstop 0 100p uic\n[check_block $exp 1]let errs = errs_R + errs_V\necho \"RESULT probe_errors \$&errs\"\nwrdata {\$outdir}/wave.txt $w\n.endc"]
    close $f
    puts "probe written"
    exit
}

# ---------------------------------------------------------------------------------------------------
# pattern.spice
set ops [march_ops]
set exp [ops_expected $ops]
set stim [stimuli $ops]
set ncyc [expr {$count(W) + $count(R) + $count(V)}]
# the short CI form (*@shortparams nshort=16): the first 16 cycles of the same march, and the reads in them
set nshort 16
set ops16 [lrange $ops 0 [expr {$nshort-1}]]
set nrd16 [llength [lsearch -all -index 0 $ops16 r]]
set stop16 [string map {tstart+ ""} [stop_expr $ops16]]
write_bench pattern.spice "* pattern: transistor-level write-and-read pattern test of the whole tile
* (generated by bench/gen_benches.tcl; edit that script)
*@cells  tile
*@figures pattern_errors pattern_cycles
*@init tile_init
*@shortparams nshort=16
* March C- on the four corner words with a checkerboard data background (march 0 = checkerboard,
* 1 = inverse): rows 0 and 15 x mux half 0 (even columns: WE0, CS low) and half 1 (odd: WE1, CS high),
* so all four array corner cells are written and read, and every write half-selects the other half of
* its row (switch open, WL high, alpha 0). $count(W) writes + $count(R) reads. The baseline column is
* written (full swing: DX/DBX/WEX, its driver sits on BLX) in every write with its own checkerboard bit and read
* (QX) in the half-0 reads: its mux is an even column's twin (issue 14), the odd channel holds a dummy pair.
* Write cycle (tcyc_w): PCH high (PCHB low) for tcyc_w - tact_w (3.0 ns at the default 8.4 ns); PCH low;
* WE0/WE1 rise 0.1 ns later (charge-sharing alpha, trim T1T0 = code; the short form runs code 0, the smallest alpha, sign-off every code) and,
* with wehold=1, stay high until 0.1 ns after WEN falls (the sink node stays on the lowered bitline while
* WL is high; wehold=0 gives a pulse of twe before WEN); WEN rises twe after WE and stays high
* for twen: OPEN at once, WL after the trimmed delay (dcode, default 3 = the longest), WL falls with WEN
* (WL pulse = twen - delay, about 2.5 ns); the switch closes after the timer's close-order guard.
* WEX (baseline write enable) spans WE rise to WEN fall + 0.2 ns.
* Read cycle (tcyc_r): PCH high for tcyc_r - tact_r (3.0 ns at 5.6 ns); RD (the timer's read strobe: word line
* with the switch closed) 0.1 ns after PCH falls, for trd = 0.6 ns; SAE high for tsae, from tdev = 1.3 ns after RD.
* Bounded read (issue 14): the word line lags RD by ~0.5-0.9 ns rising and ~0.4-0.7 ns falling (extracted tile,
* ff 1.8 V to ss 1.6 V -40 C), so a 0.6 ns RD gives a word-line pulse of ~0.4-0.5 ns that ends just before SAE at
* ss 1.6 V; the extra 0.1 ns of tdev lets the data lines catch up with the held bitlines through the mux (slow at
* ss -40 C with the bitlines at ~0.75 V). Target: |DL - DLB| at SAE >= the sense latch's 40-run worst offset
* (45.1 mV, ss_mm sch, seventh session's latch) + 50 mV at the worst corner (energy.spice prints read_dl_sae_*).
* The precharge starts tpcw = 1.0 ns after WEN falls: the word line falls ~0.65 ns after WEN there, and a
* precharge that starts under a high word line equalizes the cell's floating nodes (0.6 ns failed). Q<k> and QX are sampled at
* 95 % of SAE's falling edge and compared bit for bit with the written data by the .control block.
* Data convention: bit = cell node Q (BL side); write b with D = !b, DB = b; read Q<k> = b.
* Short CI form (*@shortparams nshort=$nshort): the first $nshort cycles of the same march ($nrd16 reads:
* both data backgrounds on all four corner words are written, the first four words read back twice);
* sign-off (nshort=0) runs all $ncyc cycles at every code.
* Needs the tile's internal net names xtile.xc<r>_<c>.q/qb, xtile.xcx<r>.q/qb (initial state) in either view.
.param @TIMING_CYCLES@ nshort=0
[common_head]$stim.csparam tcyc_w={tcyc_w} tcyc_r={tcyc_r} tcyc_v={tcyc_v} tstart={tstart} nshort={nshort}
.control
set noaskquit
[saves {}]if nshort > 0.5
  let tstop = tstart+$stop16
  let nchk = $nrd16
  let ncyc = $nshort
else
  let tstop = $::tstop
  let nchk = [llength $exp]
  let ncyc = $ncyc
end
tran 100p \$&tstop 0 400p uic
[check_block $exp 1 0]let errs = errs_R + errs_V
echo \"RESULT pattern_errors \$&errs\"
echo \"RESULT pattern_cycles \$&ncyc\"
.endc
"
puts "pattern.spice: $count(W) writes, $count(R) reads"

# ---------------------------------------------------------------------------------------------------
# cycle.spice
set nbis 3
set ops [cycle_ops]
set exp [ops_expected $ops]
set stim [stimuli $ops]
write_bench cycle.spice "* cycle: shortest write cycle and shortest read cycle at which the tile still writes and reads
* (generated by bench/gen_benches.tcl; edit that script)
*@cells  tile
*@figures write_cycle read_cycle
*@init tile_init
* The controller timing of pattern.spice (same parameters); only the precharge phase shrinks with the
* cycle (precharge = cycle - active part: tact_w = [string trim {0.2n+twe+twen+tpcw}] = 5.4 ns with the
* 2.5 ns word-line pulse, tact_r = 0.1n+tdev+tsae+0.2n = 2.6 ns). Trial sequence on corner words (row 15
* half 1, row 0 half 0) with checkerboard data: W writes and R reads at the trial cycles, each R read right
* after a write; V reads at a relaxed cycle (tcyc_v) verify the writes. A trial passes the write cycle
* when every V read is right, the read cycle when every R read and every V read is right.
* Search: the relaxed bound (precharge 3.0 ns) first, then nbis bisection steps between precharge
* 0.3 ns and 3.0 ns for both cycles at once; the figure is the shortest passing cycle (resolution
* 2.7 ns / 2^nbis). Alpha code 3 (the spec rows' code {3}): the cycle time is held with the code that writes;
* whether every code writes is the pattern bench's and the write benches' question.
.param @TIMING_CYCLES@
[common_head]$stim.csparam tact_w={tact_w} tact_r={tact_r} tstart={tstart} tcyc_v={tcyc_v}
.control
set noaskquit
[saves {}]* search state lives in shell variables (vectors belong to the plot of one run)
let x = tact_w + 0.3e-9
set wlo = \"\$&x\"
let x = tact_w + 3.0e-9
set whi = \"\$&x\"
set tw = \"\$&x\"
let x = tact_r + 0.3e-9
set rlo = \"\$&x\"
let x = tact_r + 3.0e-9
set rhi = \"\$&x\"
set tr = \"\$&x\"
set wfail = 0
set rfail = 0
set it = 0
repeat [expr {$nbis + 1}]
  alterparam tcyc_w = \$tw
  alterparam tcyc_r = \$tr
  reset
  let tstop = tstart + $count(W)*\$tw + $count(R)*\$tr + $count(V)*tcyc_v
  tran 100p \$&tstop 0 400p uic
[check_block $exp 0]  echo \"trial \$it: tcyc_w \$tw errors(V) \$&errs_V, tcyc_r \$tr errors(R) \$&errs_R\"
  let wok = errs_V = 0
  let rok = (errs_V + errs_R) = 0
  if \$it = 0
    if wok = 0
      set wfail = 1
    end
    if rok = 0
      set rfail = 1
    end
  else
    if wok = 1
      set whi = \$tw
    else
      set wlo = \$tw
    end
    if rok = 1
      set rhi = \$tr
    else
      set rlo = \$tr
    end
  end
  let x = (\$wlo + \$whi)/2
  set tw = \"\$&x\"
  let x = (\$rlo + \$rhi)/2
  set tr = \"\$&x\"
  let x = \$it + 1
  set it = \"\$&x\"
end
* a failure at the relaxed bound is reported as 1 us (far over the limit)
if \$wfail = 1
  set whi = 1e-6
end
if \$rfail = 1
  set rhi = 1e-6
end
echo \"RESULT write_cycle \$whi\"
echo \"RESULT read_cycle \$rhi\"
.endc
"
puts "cycle.spice: $count(W) W, $count(R) R, $count(V) V per trial"

# ---------------------------------------------------------------------------------------------------
# energy.spice
set nrep 2
set ops [energy_ops $nrep]
set exp [ops_expected $ops]
set stim [stimuli $ops]
# the measurement window: repetitions 2..nrep (the first one brings every node to its periodic state)
set nwin [expr {$nrep - 1}]
set ncyc [expr {2 * $nwin}]
set ls_ctrl {pch we0 we1}
for {set k 0} {$k < $NPAIR} {incr k} { lappend ls_ctrl d$k db$k }
set base_ctrl {wex dx dbx}
set shared_ctrl {a0 a1 a2 a3 wen rd}

# gate_load: the gate load (um2, W x (L + 0.03 um)) that leaf cell hangs on its pin: the sum over the devices of its
# schematic whose gate is that pin. 0.03 um stands for the overlap: the device table's Cgg of 1.5 fF/um at L 0.15
# is Cox (8.4 fF/um2) x L plus ~0.25 fF/um, so W x (L + 0.03) is proportional to the gate capacitance.
proc gate_load {cell pin} {
    set f [open [file join $::here .. cells $cell $cell.spice]]; set t [read $f]; close $f
    set g 0.0
    foreach line [split $t \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet\S*\s+W=(\S+)\s+L=(\S+)} $line -> d gate s b w l]} continue
        if {$gate eq $pin} { set g [expr {$g + $w*($l + 0.03)}] }
    }
    if {$g == 0} { error "gate_load: $cell has no gate on $pin" }
    return $g
}
# Billing rule (one rule for both columns; hand analysis section 9): a control line that serves one kind of column
# only is billed to that kind, equally per column (PCH, WE0/1, D/DB: 16 low-swing columns; WEX, DX, DBX: the
# baseline column). A control line that serves more than one column of both kinds is split by gate load per column:
# a column is billed the line's charge x (the gate load it hangs on the line) / (the line's whole gate load); a leaf
# shared by the two columns of a pair (colmux2, sense_latch) counts half to each. The baseline's mux and latch serve
# BLX and a dummy pair (tile/README.md); the dummy half stands for the second column a full-swing array would put on
# that mux, is billed to no column and printed as energy_unbilled. Decoder and timer inputs (A0-A3, WEN, RD) and the
# periphery supply VDD (decoder, timer, word line, latch supply) serve the row, in which every column has one cell
# and half a latch: split equally over the 17 columns (energy_periph).
set gl_pcl [gate_load precharge_nload PCHB]
set gl_pcx [gate_load precharge_pfull PCHB]
set gl_sae_pchb [gate_load sense_latch PCHB]
set gl_mux_cs [gate_load colmux2 CS]
set gl_mux_csb [gate_load colmux2 CSB]
set gl_sae [gate_load sense_latch SAE]
# split(line) = {ls-column share, baseline share, dummy share} (fractions of the line's charge)
set split [dict create]
foreach {line ls base dummy} [list \
        pchb [expr {$gl_pcl + $gl_sae_pchb/2}] [expr {$gl_pcx + $gl_sae_pchb/2}] [expr {$gl_sae_pchb/2}] \
        cs   [expr {$gl_mux_cs/2}]  [expr {$gl_mux_cs/2}]  [expr {$gl_mux_cs/2}] \
        csb  [expr {$gl_mux_csb/2}] [expr {$gl_mux_csb/2}] [expr {$gl_mux_csb/2}] \
        sae  [expr {$gl_sae/2}]     [expr {$gl_sae/2}]     [expr {$gl_sae/2}]] {
    set tot [expr {$COLS*$ls + $base + $dummy}]
    dict set split $line [list [expr {$ls/$tot}] [expr {$base/$tot}] [expr {$dummy/$tot}] $ls $base $dummy]
}
set split_ctrl [dict keys $split]
# split_table: the header lines that state each split line's gate loads and shares.
proc split_table {} {
    set t ""
    dict for {line v} $::split {
        lassign $v fl fb fd ls base dummy
        append t [format "*   %-5s gate load (um2) per low-swing column %.3f, baseline %.3f, dummy %.3f -> shares %.4f / %.4f / %.4f\n" \
            [string toupper $line] $ls $base $dummy $fl $fb $fd]
    }
    return $t
}
# qplus: control lines that compute the charge each listed control source delivers (positive part).
proc qplus {srcs var} {
    set t "let $var = 0\n"
    foreach s $srcs {
        append t "let ip = -i(v$s)\nlet ipp = ip*(ip gt 0)\nmeas tran qq integ ipp from=\$&t1 to=\$&t2\nlet $var = $var + qq\n"
    }
    return $t
}
# qsplit: control lines that add each split line's positive charge, weighted by its shares, to qlss, qbs and qds.
proc qsplit {} {
    set t "let qlss = 0\nlet qbs = 0\nlet qds = 0\n"
    dict for {line v} $::split {
        lassign $v fl fb fd
        append t "let ip = -i(v$line)\nlet ipp = ip*(ip gt 0)\nmeas tran qq integ ipp from=\$&t1 to=\$&t2\n"
        append t "let qlss = qlss + [format %.6f $fl]*qq\nlet qbs = qbs + [format %.6f $fb]*qq\nlet qds = qds + [format %.6f $fd]*qq\n"
    }
    return $t
}
# node names of the probed tile nets in the schematic (sep .) and the flat extracted (sep /) view
set NODES {wl0 {wl0 xcx0/wl} open {open xdec/open} sw0 {sw0 xdec/sw0} bl {bl0 xwd0/bl} blb {blb0 xwd0/blb}
    dl {dl0 xsa0/dl} dlb {dlb0 xsa0/dlb} blx {blx xwdx/bl} blbx {blbx xwdx/blb} dlx {dlx xsax/dl} dlbx {dlbx xsax/dlb}}
# by_view: control text tmpl twice, under "if tview", with every @name@ replaced by that probed net's vector in
# the flat extracted view (v(xtile.xdec/open)) and in the schematic (v(xtile.open)). The vectors are used
# directly in meas: a let expression would read the extracted names' '/' as a division.
proc by_view {tmpl} {
    set ext {}; set sch {}
    dict for {n v} $::NODES {
        lappend ext @$n@ "v(xtile.[lindex $v 1])"
        lappend sch @$n@ "v(xtile.[lindex $v 0])"
    }
    return "if tview > 0.5\n[string map $ext $tmpl]else\n[string map $sch $tmpl]end\n"
}
# swing_lets: .control lines for the read-swing figures of one column (bitline pair bl/blb, data lines dl/dlb, tag).
proc swing_lets {bl blb dl dlb tag} {
    set t [by_view "meas tran pre_a find @$bl@ at=\$&t_rd
meas tran pre_b find @$blb@ at=\$&t_rd
meas tran va find @$bl@ at=\$&t_sa
meas tran vb find @$blb@ at=\$&t_sa
meas tran da find @$dl@ at=\$&t_sa
meas tran db find @$dlb@ at=\$&t_sa
meas tran vc find @$bl@ at=\$&t_wf
meas tran vd find @$blb@ at=\$&t_wf
"]
    append t "let d1 = pre_a - va
let d2 = pre_b - vb
let sw_sae_$tag = d1*(d1 ge d2) + d2*(d2 gt d1)
let dl_sae_$tag = abs(da - db)
let d1 = pre_a - vc
let d2 = pre_b - vd
let sw_wlf_$tag = d1*(d1 ge d2) + d2*(d2 gt d1)
"
    return $t
}
set rd1 [expr {2*($nrep-1) + 1}]
set e "* energy: energy per column write + read of the low-swing columns and of the baseline column, same bench
* (generated by bench/gen_benches.tcl; edit that script)
*@cells  tile
*@init tile_init
*@figures energy_ls energy_base energy_ratio energy_ratio_total energy_ls_total energy_base_total energy_ls_ctrl energy_base_ctrl energy_swline energy_periph energy_unbilled energy_errors read_dl_sae_ls read_dl_sae_base read_swing_sae_ls read_swing_sae_base read_swing_wlf_ls read_swing_wlf_base
* Sequence (row 0): {write half 0, read half 0, write half 1, read half 1} x $nrep; every write inverts every
* bit of its word (checkerboard data). The baseline column is written with the half-0 writes only, so
* every column of the tile, low-swing or baseline, sees the same thing per repetition: one write of its
* own, one write of the other half with its word line high (half-selected), two reads. Its mux is the even
* low-swing columns' twin (even channel on BLX under CS/CSB, odd channel on a dummy pair at VPCX): its data line
* and latch hang on BLX only in the half-0 operations. Controller timing as pattern.spice (write cycle 8.4 ns,
* read 5.6 ns with the bounded read word line: tdev, trd); alpha code = code (the spec rows' code {3}: the largest
* alpha, the worst case for the ratio). Window: repetitions 2..$nrep, i.e. $ncyc write-read cycles.
* Energy of a supply source = vdd x its charge in the window. Energy of a control line = vdd x the
* positive charge its ideal source delivers (what a CMOS driver on VDD would draw; an ideal source takes
* the stored charge back on the falling edge, a real driver does not).
* Attribution (hand analysis section 9), per column and per write-read cycle (/ $ncyc):
*   energy_ls   = (VDDA + VPCL) / 16 columns     column supply of the low-swing columns (array, nMOS loads;
*                                               the write driver's charge comes from the bitline, i.e. VPCL)
*   energy_base = (VDDAX + VPCX) / 1 column      column supply of the baseline column (array, pMOS precharge;
*                                               VPCX also holds the dummy pair of its mux)
*   energy_ratio = energy_ls / energy_base       (brief row, limit 0.5)
* Control lines, one billing rule for both columns: a line that serves one kind of column only is billed to that
* kind, equally per column; a line that serves columns of both kinds is split by the gate load each column hangs
* on it (gate load = W x (L + 0.03 um) over the leaf devices whose gate is the line; a pair's mux and latch count
* half to each column of the pair; the line's wiring follows the same split):
*   low-swing only: PCH, WE0, WE1, D<k>/DB<k> (/ 16);  baseline only: WEX, DX, DBX (/ 1)
[split_table]*   The baseline's mux and latch also serve its dummy pair: that share (the second column a full-swing array
*   would put on that mux) is billed to no column and printed as energy_unbilled (per write-read cycle).
*   energy_ls_ctrl   = low-swing-only lines / 16 + the low-swing column's share of PCHB, CS, CSB, SAE
*   energy_base_ctrl = baseline-only lines + the baseline column's share of PCHB, CS, CSB, SAE
*   energy_swline    = VDD charge from OPEN falling (50 %) to SW0 at 95 % after each write: the
*                      low-swing scheme's own row switch line (and the OPEN edge) / 16
*   energy_periph    = shared periphery serving the row (each column has one cell on the word line and half a
*                      latch): VDD minus the SW-line part, plus A0..A3, WEN, RD; / 17 columns
*   energy_ls_total   = energy_ls + energy_ls_ctrl + energy_swline + energy_periph
*   energy_base_total = energy_base + energy_base_ctrl + energy_periph
*   energy_ratio_total = energy_ls_total / energy_base_total  (derived row, limit 0.7)
* Read swing, read $rd1 (the window's first read, half 0: low-swing column 0 and the baseline column, row 0):
*   read_dl_sae_*    = |DL - DLB| at SAE (50 % rise): what the latch decides on
*   read_swing_sae_* = the larger bitline drop from its level at RD rise, at SAE; read_swing_wlf_* = the same at
*                      the word line's fall (WL0 at 50 %)
* The wdrv_alpha pull-down gates sit on VDD: they return charge to VDD when CN rises and take it back when
* CN is reset, net zero per cycle (their energy is the bitline charge, on VPCL). The read word line comes
* from the timer's RD input and is drawn from VDD (energy_periph).
.param @TIMING_CYCLES@
[common_head]$stim.csparam tcyc_w={tcyc_w} tcyc_r={tcyc_r} tcyc_v={tcyc_v} tstart={tstart}
.control
set noaskquit
[saves "i(vvdd) i(vvdda) i(vvpcl) i(vvddax) i(vvpcx) v(rd) [lmap s [concat $ls_ctrl $base_ctrl $split_ctrl $shared_ctrl] {set s i(v$s)}]"]if tview > 0.5
  save [join [lmap {n v} $NODES {set v v(xtile.[lindex $v 1])}]]
else
  save [join [lmap {n v} $NODES {set v v(xtile.[lindex $v 0])}]]
end
let tstop = $::tstop
tran 100p \$&tstop 0 400p uic
[check_block $exp 1]let t1 = tstart + 2*tcyc_w + 2*tcyc_r
let t2 = tstart + $nrep*2*tcyc_w + $nrep*2*tcyc_r
let ils = -(i(vvdda) + i(vvpcl))
let ibase = -(i(vvddax) + i(vvpcx))
let iper = -i(vvdd)
meas tran qls integ ils from=\$&t1 to=\$&t2
meas tran qbase integ ibase from=\$&t1 to=\$&t2
meas tran qper integ iper from=\$&t1 to=\$&t2
[qplus $ls_ctrl qlsc][qplus $base_ctrl qbc][qplus $shared_ctrl qshc][qsplit]* SW-line part of VDD: from OPEN falling (50 %) to SW0 at 95 % after each write in the window
let qsw = 0
let vh = vdd/2
let v95 = 0.95*vdd
let k = 1
repeat [expr {2*$nwin}]
[by_view "  meas tran ta when @open@=vh fall=\$&k td=\$&t1\n  meas tran tb when @sw0@=v95 rise=\$&k td=\$&t1\n"]  let ta = ta - 50p
  let tb = tb + 50p
  meas tran qq integ iper from=\$&ta to=\$&tb
  let qsw = qsw + qq
  let k = k + 1
end
* read swing: RD and SAE rise of read $rd1, the word line's first fall after that RD rise
meas tran t_rd when v(rd)=vh rise=$rd1
meas tran t_sa when v(sae)=vh rise=$rd1
[by_view "meas tran t_wf when @wl0@=vh fall=1 td=\$&t_rd\n"][swing_lets bl blb dl dlb ls][swing_lets blx blbx dlx dlbx base]let e_ls = vdd*qls/(16*$ncyc)
let e_base = vdd*qbase/$ncyc
let e_lsc = vdd*(qlsc/16 + qlss)/$ncyc
let e_bc = vdd*(qbc + qbs)/$ncyc
let e_unb = vdd*qds/$ncyc
let e_sw = vdd*qsw/(16*$ncyc)
let e_per = vdd*(qper - qsw + qshc)/(17*$ncyc)
let e_lst = e_ls + e_lsc + e_sw + e_per
let e_bt = e_base + e_bc + e_per
let ratio = e_ls/e_base
let ratio_t = e_lst/e_bt
let errs = errs_R + errs_V
echo \"RESULT energy_ls \$&e_ls\"
echo \"RESULT energy_base \$&e_base\"
echo \"RESULT energy_ratio \$&ratio\"
echo \"RESULT energy_ratio_total \$&ratio_t\"
echo \"RESULT energy_ls_total \$&e_lst\"
echo \"RESULT energy_base_total \$&e_bt\"
echo \"RESULT energy_ls_ctrl \$&e_lsc\"
echo \"RESULT energy_base_ctrl \$&e_bc\"
echo \"RESULT energy_swline \$&e_sw\"
echo \"RESULT energy_periph \$&e_per\"
echo \"RESULT energy_unbilled \$&e_unb\"
echo \"RESULT energy_errors \$&errs\"
echo \"RESULT read_dl_sae_ls \$&dl_sae_ls\"
echo \"RESULT read_dl_sae_base \$&dl_sae_base\"
echo \"RESULT read_swing_sae_ls \$&sw_sae_ls\"
echo \"RESULT read_swing_sae_base \$&sw_sae_base\"
echo \"RESULT read_swing_wlf_ls \$&sw_wlf_ls\"
echo \"RESULT read_swing_wlf_base \$&sw_wlf_base\"
.endc
"
write_bench energy.spice $e
puts "energy.spice: $nrep repetitions, window $ncyc write-read cycles"
