# dsm_check.tcl -- the modulator RTL (rtl/dsm_ef.v, Icarus) against the Tcl
# model (taf/dsm_model.tcl) and against equation (1), for every NTF mode.
#
#  1. bit-exact: fixed-seed uniform random full-scale input, a random A per
#     mode; every output code and ovf flag of the RTL must equal the model's.
#  2. spectrum: input = sine + uniform dither of one output LSB (it whitens e0;
#     first-order modes give idle tones without it), programmed A;
#     from the RTL output, E = (D - off)*2^K - x = -NTF e0 - eps. Its Welch
#     PSD over 2^2K/12 is the measured |NTF|^2, compared bin by bin with
#     eq. (1): mean, rms and max dB error (limits from the Welch scatter
#     4.34/sqrt(segments) dB) where |NTF|^2 >= -10 dB, the deepest bin
#     near each predicted notch within 1.5 bins, and notch depth <= -20 dB.
#
# tclsh taf/dsm_check.tcl ?-seed 7? ?-A 10? ?-out build/taf/dsm?
#     ?-png file? ?-P 13 -K 10 -N 4 -F 5? ?-dither 1|0? ?-checks "bitexact spectrum"?
#   FORM=short|full sets the sample counts. -checks: the checks judged (both by
#   default; one alone for a planted fault's judge of that check): the random
#   draws of both are made either way, so each check sees the same inputs.
# Exit 1 on any failed check; results in <out>/results.tsv.
set here [file dirname [file normalize [info script]]]
source [file join $here dsm_model.tcl]
source [file join $here rng.tcl]
source [file join $here spectrum.tcl]
source [file join $here plot.tcl]
source [file join $here tsv.tcl]

namespace eval dsmc {}

proc dsmc::icarus_build {out p} {
    set root $::cetaf_root
    set vvp [file join $out dsm.vvp]
    set cmd [list iverilog -g2012 -o $vvp]
    foreach k {P K N F} { lappend cmd -Ptb_dsm.$k=[dict get $p $k] }
    lappend cmd {*}[lmap f {rtl/tb/tb_dsm.v rtl/dsm_ef.v rtl/dsm_amul.v} {file join $root $f}]
    exec {*}$cmd
    return $vvp
}

# run the RTL on xs with mode/order/A -> list of {d ovf}
proc dsmc::rtl {vvp out tag p A xs} {
    set xin [file join $out $tag.xin]
    set res [file join $out $tag.rtl]
    set f [open $xin w]
    foreach x $xs { puts $f [format %x $x] }
    close $f
    set code [dict get $ntf::codes [dict get $p mode]]
    set log [exec vvp -n $vvp +xin=$xin +out=$res +n=[llength $xs] +mode=$code \
        +order=[dict get $p order] +a=[expr {$A & ((1 << ([dict get $p F]+2)) - 1)}]]
    if {[regexp {ERROR} $log]} { error "tb_dsm: $log" }
    set f [open $res]; set txt [string trim [read $f]]; close $f
    set o [lmap l [split $txt \n] { list {*}$l }]
    if {[llength $o] != [llength $xs]} { error "tb_dsm: [llength $o] outputs for [llength $xs] inputs" }
    return $o
}

proc dsmc::db {x} { return [expr {10*log10(max($x, 1e-30))}] }

# worst values (tests/cases/worst/flow_worst.tcl): the NTF's max dB error is
# the LARGEST |d| over the bins (0.0 without a bin)
proc dsmc::max_abs {ds} {
    set mx 0.0
    foreach d $ds { set mx [expr {max($mx, abs($d))}] }
    return $mx
}
# a notch is the DEEPEST (lowest) measured bin k within +-0.05 of f0 (the
# first of a tie) -> {depth k}, {1e9 -1} without a bin
proc dsmc::deepest {meas f0 L} {
    set best 1e9; set kb -1
    for {set k 0} {$k <= $L/2} {incr k} {
        if {abs($k/double($L) - $f0) <= 0.05 && [lindex $meas $k] < $best} { set best [lindex $meas $k]; set kb $k }
    }
    return [list $best $kb]
}

proc dsmc::main {argv} {
    set o [param::merge {-seed 7 -A 10 -out build/taf/dsm -png "" -P 13 -K 10 -N 4 -F 5 -dither 1 -checks {bitexact spectrum}} $argv]
    param::check $o {-dither {oneof 0 1}}
    set checks [dict get $o -checks]
    if {![llength $checks] || [llength [lsearch -all -inline -not -regexp $checks {^(bitexact|spectrum)$}]]} {
        error "parameter '-checks' = '$checks' not allowed (bitexact, spectrum or both)"
    }
    set form [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    if {$form ni {short full}} { error "FORM = '$form' not allowed (short, full)" }
    set nbit [expr {$form eq "full" ? 65536 : 4096}]
    set nspec [expr {$form eq "full" ? 131072 : 16384}]
    set L 256
    set base [dsm::params P [dict get $o -P] K [dict get $o -K] N [dict get $o -N] \
        F [dict get $o -F] A [dict get $o -A]]
    set out [file normalize [dict get $o -out]]
    file mkdir $out
    set vvp [dsmc::icarus_build $out $base]
    set P [dict get $base P]; set K [dict get $base K]; set N [dict get $base N]; set F [dict get $base F]
    set off [expr {(1 << ($N-1)) - (1 << ($P-$K-1))}]
    set fails 0
    set rows {}
    set panels {}
    rng::seed [dict get $o -seed]
    puts "dsm_check: P=$P K=$K N=$N F=$F seed=[dict get $o -seed] form=$form dither=[dict get $o -dither]"
    foreach m [ntf::all_modes [dict get $o -A] $F] {
        set tag [dict get $m mode][dict get $m order]
        set p [dict merge $base [dict filter $m key mode order]]
        # 1. bit-exact, random A and full-scale random input
        set Ar [rng::int [expr {-(1 << $F)}] [expr {1 << $F}]]
        dict set p A $Ar
        set xs {}
        for {set i 0} {$i < $nbit} {incr i} { lappend xs [rng::int 0 [expr {(1 << $P) - 1}]] }
      if {"bitexact" in $checks} {
        set ref [dsm::run $p $xs]
        set got [dsmc::rtl $vvp $out $tag.bx $p $Ar $xs]
        set nerr 0; set first ""
        foreach r $ref g $got i [ntf::seq $nbit] {
            if {$r ne $g} { if {$nerr == 0} { set first "sample $i: model {$r} rtl {$g}" }; incr nerr }
        }
        set novf [tcl::mathop::+ {*}[lmap r $ref { lindex $r 1 }]]
        set st [expr {$nerr ? "FAIL" : "pass"}]
        if {$nerr} { incr fails }
        puts [format "  %-6s bit-exact A=%+3d: %d/%d mismatches %s (model ovf %d) %s" $tag $Ar $nerr $nbit $st $novf $first]
        lappend rows [list $tag bitexact_mismatches $nerr $Ar $st]
      }
        # 2. spectrum with the programmed A
        dict set p A [dict get $o -A]
        set amp [expr {0.3 * (1 << $P)}]
        set mid [expr {1 << ($P-1)}]
        set fsig [expr {7.3 / $L}]
        set xs {}
        for {set i 0} {$i < $nspec} {incr i} {
            set v [expr {round($mid + $amp*sin(2*acos(-1)*$fsig*$i) + [dict get $o -dither]*([rng::uniform] - 0.5)*(1 << $K))}]
            lappend xs [expr {min(max($v, 0), (1 << $P) - 1)}]
        }
        if {"spectrum" ni $checks} continue
        set got [dsmc::rtl $vvp $out $tag.sp $p [dict get $p A] $xs]
        set e {}
        foreach g $got x $xs {
            lappend e [expr {double((([lindex $g 0] - $off) << $K) - $x)}]
        }
        set s2 [expr {(1 << (2*$K)) / 12.0}]
        set pe [spectrum::welch $e $L]
        set c [ntf::coeffs $p]
        set fs {}; set meas {}; set theo {}; set outd {}
        set se 0.0; set sb 0.0; set ne 0; set ds {}
        for {set k 0} {$k <= $L/2} {incr k} {
            set f [expr {double($k)/$L}]
            set mdb [dsmc::db [expr {[lindex $pe $k]/$s2}]]
            set tdb [dsmc::db [expr {[ntf::mag $c $f]**2}]]
            lappend fs $f; lappend meas $mdb; lappend theo $tdb
            lappend outd [expr {$mdb + 10*log10(1/12.0)}]
            if {$tdb >= -10} {
                set d [expr {$mdb - $tdb}]
                set se [expr {$se + $d*$d}]; set sb [expr {$sb + $d}]; incr ne
                lappend ds $d
            }
        }
        set mx [dsmc::max_abs $ds]
        # a Welch estimate over nseg segments scatters by about 4.34/sqrt(nseg) dB
        set sig [expr {4.34 / sqrt($nspec / $L)}]
        set rms [expr {sqrt($se/$ne)}]
        set bias [expr {$sb/$ne}]
        set okf [expr {abs($bias) <= 0.3 && $rms <= 1.5*$sig && $mx <= 4.5*$sig}]
        set notes {}
        foreach f0 [ntf::notches $p] {
            # deepest measured bin within +-0.05 of the predicted notch
            lassign [dsmc::deepest $meas $f0 $L] best kb
            set dk [expr {abs($kb - $f0*$L)}]
            set okn [expr {$dk <= 1.5 && $best <= -20}]
            if {!$okn} { set okf 0 }
            lappend notes [format "notch f0=%.4f found %.4f (%.1f bins) depth %.1f dB" $f0 [expr {$kb/double($L)}] $dk $best]
            lappend rows [list $tag notch_f0 $f0 [expr {$kb/double($L)}] [format %.1f $best]]
        }
        set st [expr {$okf ? "pass" : "FAIL"}]
        if {!$okf} { incr fails }
        puts [format "  %-6s NTF vs eq.(1) A=%+3d: mean %+.2f rms %.2f max %.2f dB (limits 0.3 %.2f %.2f) over %d bins; %s -> %s" \
            $tag [dict get $p A] $bias $rms $mx [expr {1.5*$sig}] [expr {4.5*$sig}] $ne [join $notes {; }] $st]
        lappend rows [list $tag ntf_err_db [format %.3f $bias] [format %.3f $rms] [format %.3f $mx] $st]
        # output noise spectrum D - off - x/2^K (per bin, output LSB^2; the input,
        # dither included, is subtracted) and eq. (1) in the same units
        set th_out [lmap t $theo { expr {$t + 10*log10(1/12.0)} }]
        set ttl "[dict get $p mode] order [dict get $p order], a=[dict get $p A]/2^$F"
        lappend panels [dict create title $ttl xlabel "f / Fs" ylabel "dB (LSB^2/bin)" \
            xr {0 0.5} yr {-90 20} xticks {0 0.1 0.2 0.3 0.4 0.5} yticks {-80 -60 -40 -20 0 20} \
            series [list [list "eq.(1) noise" #2040c0 $fs $th_out] [list "RTL out - in" #c03030 $fs $outd]] \
            vlines [lmap f0 [ntf::notches $p] { list $f0 #20a020 }]]
    }
    tsv::write [file join $out results.tsv] {mode item values...} $rows
    if {[dict get $o -png] ne ""} {
        plot::png [dict get $o -png] -cols 2 -w 340 -h 220 -panels $panels
        puts "dsm_check: wrote [dict get $o -png]"
    }
    puts "dsm_check: $fails failed check(s)"
    return $fails
}

if {[info script] eq $::argv0} {
    if {[catch {dsmc::main $::argv} n]} { puts stderr "dsm_check: ERROR $n"; exit 2 }
    exit [expr {$n > 0}]
}
