# tests/cases/cosim/signature.tcl -- the expected signature of a planted fault of
# the co-simulation (tests/faults/cosim_*.patch), computed on the test side, and
# its comparison with the mismatches a co-simulation run found.
#
#   tclsh tests/cases/cosim/signature.tcl -fault flip|selswap|latchswap -rc N
#        -run build/cosim/<variant>/<form>[_steps<N>]
#   tclsh tests/cases/cosim/signature.tcl -fault F -needed 1 ?-variant rf16x16?
#        ?-case default? ?-ntf {mode bp order 2 A 10}? ?-dbit 0?
#        -> prints the least number of steps of run 2 that shows F's signature
#           (below) and, on stderr, what sets it; the defaults are
#           benches/cosim/cosim.tcl's.
#
# -rc is the exit status of the co-simulation (benches/cosim/cosim.tcl) that
# wrote -run: its summary.tsv (one row per corner: variant, case, ntf, dbit,
# steps) and, per corner, rfread/results.tsv and datapath/results.tsv. The
# signature is computed over the steps the run made: summary.tsv's steps, which
# must equal datapath/results.tsv's steps, its slices' compared symbols and its
# cycles (ncyc = 4 NW + steps + 3); otherwise the results are unreadable (exit 2).
#
# The faults (what each patch does to the tree; the signature models exactly that):
#   flip      the bench writes TAF_H slot 21 of pattern word 0 inverted into the
#             register file (benches/cosim/rfread.tcl, the write data it drives)
#   selswap   select lines 1 and 2 exchanged at both 64-to-1 muxes
#             (rtl/taf_muxpair.v): slot s is read from the slot whose index
#             has bits 1 and 2 exchanged
#   latchswap the I slice's TAF_H and TAF_L latch inputs exchanged
#             (benches/cosim/datapath.tcl, the deck)
# Signature, per corner: the model of benches/cosim/model.tcl (cm::predict) run
# on the stored pattern and on the pattern the faulty tree plays (flip: the
# bit inverted; selswap: the slots permuted; latchswap: the stored pattern,
# with the I slice's two half cells exchanged afterwards); where the two
# predictions differ is where the run must mismatch:
#   - run 1 bit errors (word:bit, taf/loader.tcl's map): flip only;
#   - each slice's tri-level symbols (steps) and half cells (step:h|l);
#   - the digital trace (cycle:field, the fields the bench compares);
#   - the modulators: no mismatch and no overflow (no fault touches them).
# Long enough (a run may stop once the fault must have shown, cosim.tcl
# -steps): over one wrap of the counter (64 NW steps) the model gives each list
# above its mismatches; each kind of them (a slice list's tri-level symbols,
# its TAF_H and its TAF_L half cells; each field of the trace) must show in
# the run at least once, at its first predicted place, and the run must also
# hold a place where that kind is predicted to match (so that "exactly at the
# predicted steps" tells a mismatch from a match in each list). sig::needed
# gives the least steps for that; a shorter run is not caught ("too short").
# Run 1's bit errors do not depend on the steps (run 1 is always whole); the
# modulator words are compared in every cycle of any run.
# Caught: the co-simulation failed (exit 1), at least one symbol or half cell
# mismatched, the run is long enough, and every list above equals its
# signature; then the last line is
#   cosim signature: CAUGHT <fault>: <n> mismatches, all at the predicted steps
# (n = tri-level symbols + half cells mismatched, over slices and corners) and
# the exit status is 0. Otherwise the differences are printed, the last line is
#   cosim signature: not caught <fault>: <why>
# and the exit status is 1 (2: bad arguments or unreadable results).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches cosim lib.tcl]
source [file join $root benches cosim model.tcl]
namespace eval sig {
    variable faults {flip selswap latchswap}
}

proc sig::tsv {path} {
    if {![file readable $path]} { error "$path missing" }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set keys [split [lindex $lines 0] \t]
    set out {}
    foreach l [lrange $lines 1 end] {
        set d {}
        foreach k $keys v [split $l \t] { dict set d $k $v }
        lappend out $d
    }
    return $out
}

proc sig::field {d k path} {
    if {![dict exists $d $k]} { error "$path: no column '$k'" }
    return [dict get $d $k]
}

# the pattern words the faulty tree plays
proc sig::words {fault words} {
    switch $fault {
        flip {
            # TAF_H slot 21 of word 0: bit 64 + 21 of the 128-bit word
            set v [expr {"0x[lindex $words 0]" ^ (1 << (64 + 21))}]
            return [lreplace $words 0 0 [format %032llx $v]]
        }
        selswap {
            set out {}
            foreach w $words {
                set v [expr {"0x$w"}]; set n 0
                for {set s 0} {$s < 64} {incr s} {
                    set x [expr {($s & ~6) | ((($s >> 1) & 1) << 2) | ((($s >> 2) & 1) << 1)}]
                    foreach off {0 64} { set n [expr {$n | ((($v >> ($off + $x)) & 1) << ($off + $s))}] }
                }
                lappend out [format %032llx $n]
            }
            return $out
        }
        default { return $words }
    }
}

# the signature of one corner: dict bits, tri_I, half_I, tri_Q, half_Q, trace
proc sig::predict {fault row ncyc} {
    set words [loader::case_words [dict get $row case]]
    lassign [cs::variant [dict get $row variant] [llength $words]] org
    set dsmp [dsm::params {*}[dict get $row ntf]]
    set dbit [dict get $row dbit]
    set steps [dict get $row steps]
    lassign [cm::xseq $ncyc [dict get $dsmp P]] xi xq
    set o [dict create dsm $dsmp dbit $dbit ncyc $ncyc xi $xi xq $xq]
    set M [cm::predict [dict merge $o [dict create words $words]]]
    set F [cm::predict [dict merge $o [dict create words [sig::words $fault $words]]]]
    if {$fault eq "latchswap"} {
        dict for {s e} [dict get $F sym] {
            dict set F sym $s hI [dict get $e lI]
            dict set F sym $s lI [dict get $e hI]
        }
    }
    set out [dict create bits [expr {$fault eq "flip" ? [list [join [loader::where $org H 21 0] :]] : {}}]]
    foreach u {I Q} {
        set tri {}; set half {}
        for {set s 0} {$s < $steps} {incr s} {
            set e [dict get $M sym $s]; set f [dict get $F sym $s]
            if {[dict get $f $u] != [dict get $e $u]} { lappend tri $s }
            foreach k {h l} { if {[dict get $f $k$u] != [dict get $e $k$u]} { lappend half $s:$k } }
        }
        dict set out tri_$u $tri
        dict set out half_$u $half
    }
    # the trace: the fields benches/cosim/datapath.tcl compares, in its order
    set tr {}
    for {set c 0} {$c < $ncyc} {incr c} {
        set e [dict get $M trace $c]; set f [dict get $F trace $c]
        set ks {loi loq h_i l_i h_q l_q}
        if {[dict get $e run]} { lappend ks pos word taf_h taf_l wrap }
        foreach k $ks { if {[dict get $f $k] != [dict get $e $k]} { lappend tr $c:$k } }
    }
    dict set out trace $tr
    return $out
}

# the least steps of run 2 that show the signature (header: "Long enough"),
# -> {steps reasons}: reasons, one per kind, "what: first mismatch at ..., first
# match at ..." with the steps each needs
proc sig::needed {fault row} {
    set words [loader::case_words [dict get $row case]]
    set nw [llength $words]
    set wrap [expr {64 * $nw}]
    set P [sig::predict $fault [dict replace $row steps $wrap] [expr {4 * $nw + $wrap + 3}]]
    # the steps that hold step s (its symbol), or cycle c of the trace
    set at_step [list apply {{s} { expr {$s + 1} }}]
    set at_cyc [list apply {{nw c} { expr {max(1, $c - 4 * $nw - 2)} }} $nw]
    set need 1; set why {}
    foreach u {I Q} {
        foreach {k kinds} [list tri_$u {""} half_$u {h l}] {
            set L [dict get $P $k]
            if {![llength $L]} continue
            foreach kd $kinds {
                set bad [lmap x $L { expr {$kd eq "" || [string match *:$kd $x] ? [lindex [split $x :] 0] : [continue]} }]
                if {![llength $bad]} continue
                set first [tcl::mathfunc::min {*}$bad]
                set ok ""
                for {set s 0} {$s < $wrap} {incr s} { if {$s ni $bad} { set ok $s; break } }
                set n [{*}$at_step $first]
                if {$ok ne ""} { set n [expr {max($n, [{*}$at_step $ok])}] }
                set need [expr {max($need, $n)}]
                lappend why "$k[expr {$kd eq "" ? "" : ":$kd"}]: first mismatch at step $first, first match at step $ok: $n steps"
            }
        }
    }
    # the trace: each field mismatched somewhere in the wrap, first mismatch and first match
    set fields {}
    foreach x [dict get $P trace] { lassign [split $x :] c f; if {![dict exists $fields $f]} { dict set fields $f $c } }
    dict for {f c} $fields {
        # the cycles that compare f (pos word taf_h taf_l wrap: from the end of the load)
        set c0 [expr {$f in {pos word taf_h taf_l wrap} ? 4 * $nw : 0}]
        set ok ""
        for {set d $c0} {$d < 4 * $nw + $wrap + 3} {incr d} { if {"$d:$f" ni [dict get $P trace]} { set ok $d; break } }
        set n [{*}$at_cyc $c]
        if {$ok ne ""} { set n [expr {max($n, [{*}$at_cyc $ok])}] }
        set need [expr {max($need, $n)}]
        lappend why "trace $f: first mismatch in cycle $c, first match in cycle $ok: $n steps"
    }
    return [list $need $why]
}

proc sig::main {argv} {
    variable faults
    set o [dict create -fault "" -rc "" -run "" -needed 0 -variant rf16x16 -case default -ntf {mode bp order 2 A 10} -dbit 0]
    if {[llength $argv] % 2} { error "options must be -name value pairs: '$argv'" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    set fault [dict get $o -fault]
    if {$fault ni $faults} { error "parameter 'fault' = '$fault' not allowed (one of: [join $faults {, }])" }
    if {[dict get $o -needed] ni {0 1}} { error "parameter 'needed' = '[dict get $o -needed]' not allowed (one of: 0, 1)" }
    if {[dict get $o -needed]} {
        set row [dict create variant [dict get $o -variant] case [dict get $o -case] ntf [dict get $o -ntf] dbit [dict get $o -dbit]]
        lassign [sig::needed $fault $row] n why
        return [list needed $n $why]
    }
    set rc [dict get $o -rc]
    if {![string is integer -strict $rc]} { error "parameter 'rc' = '$rc' must be the co-simulation's exit status" }
    set run [dict get $o -run]
    if {$run eq ""} { error "parameter 'run' missing (the co-simulation's folder, build/cosim/<variant>/<form>)" }
    if {$rc == 0} { return [list 0 "the co-simulation passed (exit 0)"] }
    if {$rc != 1} { return [list 0 "the co-simulation did not complete its checks (exit $rc)"] }
    set sp [file join $run summary.tsv]
    set rows [sig::tsv $sp]
    if {![llength $rows]} { error "$sp: no corner" }
    set same 1; set n 0; set what {}
    foreach row $rows {
        set corner [sig::field $row corner $sp]
        foreach k {variant case ntf dbit steps} { sig::field $row $k $sp }
        set p1 [file join $run $corner rfread results.tsv]
        set p2 [file join $run $corner datapath results.tsv]
        set r1 [lindex [sig::tsv $p1] 0]
        set r2 [lindex [sig::tsv $p2] 0]
        # the steps the run made, the same in every file
        set steps [dict get $row steps]
        set nw [llength [loader::case_words [dict get $row case]]]
        if {![string is integer -strict $steps] || $steps < 1} { error "$sp: steps '$steps' is not a number of steps" }
        foreach k {steps compared_I compared_Q} {
            if {[sig::field $r2 $k $p2] != $steps} { error "$p2: $k [dict get $r2 $k], but $sp says the run made $steps steps" }
        }
        if {[sig::field $r2 ncyc $p2] != 4 * $nw + $steps + 3} { error "$p2: ncyc [dict get $r2 ncyc], but $steps steps make [expr {4 * $nw + $steps + 3}] cycles" }
        set want [sig::predict $fault $row [sig::field $r2 ncyc $p2]]
        lassign [sig::needed $fault $row] need why
        if {$steps < $need} {
            set same 0
            puts "cosim signature: $fault $corner: the run made $steps steps, $need needed to show the signature ([join $why {; }])"
            lappend what "$corner: the run's $steps steps are too short to show the fault ($need needed: [join [lmap w $why { expr {[lindex $w end-1] > $steps ? $w : [continue]} }] {; }])"
        }
        set got [dict create bits [sig::field $r1 bit_errors_at $p1] trace [sig::field $r2 trace_bad $p2]]
        foreach u {I Q} {
            dict set got tri_$u [sig::field $r2 bad_steps_$u $p2]
            dict set got half_$u [sig::field $r2 bad_half_$u $p2]
            incr n [expr {[llength [dict get $got tri_$u]] + [llength [dict get $got half_$u]]}]
        }
        foreach {k label} {bits "run 1 bit errors (word:bit)" tri_I "slice I tri-level (step)" half_I "slice I half cells (step:h|l)" \
                           tri_Q "slice Q tri-level (step)" half_Q "slice Q half cells (step:h|l)" trace "trace (cycle:field)"} {
            set g [lsort -dictionary [dict get $got $k]]; set w [lsort -dictionary [dict get $want $k]]
            set ok [expr {$g eq $w}]
            puts [format "cosim signature: %s %s: %s: %s {%s}, predicted {%s}" $fault $corner $label \
                [expr {$ok ? "equal" : "DIFFERS"}] $g $w]
            if {!$ok} {
                set same 0
                set extra {}; set missing {}
                foreach x $g { if {$x ni $w} { lappend extra $x } }
                foreach x $w { if {$x ni $g} { lappend missing $x } }
                lappend what "$corner $label: at unpredicted places {$extra}, missing at predicted {$missing}"
            }
        }
        foreach k {dsm_mismatch dsm_ovf} {
            set v [sig::field $r2 $k $p2]
            puts "cosim signature: $fault $corner: $k $v, predicted 0"
            if {$v != 0} { set same 0; lappend what "$corner $k $v, predicted 0" }
        }
    }
    if {!$same} { return [list 0 [join $what "; "]] }
    if {$n == 0} { return [list 0 "no symbol or half cell mismatched"] }
    return [list 1 $n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sig::main $::argv} res]} { puts stderr "signature: ERROR $res"; exit 2 }
    set fault [dict get [dict merge {-fault ""} $::argv] -fault]
    if {[lindex $res 0] eq "needed"} {
        foreach w [lindex $res 2] { puts stderr "cosim signature: $fault: $w" }
        puts [lindex $res 1]
        exit 0
    }
    lassign $res caught x
    if {$caught} {
        puts "cosim signature: CAUGHT $fault: $x mismatches, all at the predicted steps"
        exit 0
    }
    puts "cosim signature: not caught $fault: $x"
    exit 1
}
