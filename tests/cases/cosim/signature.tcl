# tests/cases/cosim/signature.tcl -- the expected signature of a planted fault of
# the co-simulation (tests/faults/cosim_*.patch), computed on the test side, and
# its comparison with the mismatches a co-simulation run found.
#
#   tclsh tests/cases/cosim/signature.tcl -fault flip|selswap|latchswap -rc N
#        -run build/cosim/<variant>/<form>
#
# -rc is the exit status of the co-simulation (benches/cosim/cosim.tcl) that
# wrote -run: its summary.tsv (one row per corner: variant, case, ntf, dbit,
# steps) and, per corner, rfread/results.tsv and datapath/results.tsv.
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
# Caught: the co-simulation failed (exit 1), at least one symbol or half cell
# mismatched, and every list above equals its signature; then the last line is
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

proc sig::main {argv} {
    variable faults
    set o [dict create -fault "" -rc "" -run ""]
    if {[llength $argv] % 2} { error "options must be -name value pairs: '$argv'" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: -fault, -rc, -run)" }
        dict set o $k $v
    }
    set fault [dict get $o -fault]
    if {$fault ni $faults} { error "parameter 'fault' = '$fault' not allowed (one of: [join $faults {, }])" }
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
        set want [sig::predict $fault $row [sig::field $r2 ncyc $p2]]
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
    lassign $res caught x
    if {$caught} {
        puts "cosim signature: CAUGHT $fault: $x mismatches, all at the predicted steps"
        exit 0
    }
    puts "cosim signature: not caught $fault: $x"
    exit 1
}
