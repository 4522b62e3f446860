# benches/cosim/datapath.tcl -- second chained run of the co-simulation: the
# digital side (rtl/taf_datapath.v under Verilator d_cosim: pattern register,
# wraparound counter, the two 64-to-1 muxes, LO mixing, two error-feedback
# modulators, DAC mixing) drives two EXTRACTED slices (I and Q) through their
# split mixing latches; the tri-level output currents are sampled once per LO
# cycle and compared with the Tcl prediction (benches/cosim/model.tcl) from
# the STORED pattern and the bit-exact modulator model.
#
# Its only input from the first run is the hand-off file pattern.hex (the
# words the first run's digital side captured from the transistor-level DOUT).
#
#   cd::run o   o: dir handoff corner case nw steps ntf dbit ?view rc|c?
#   -> dict of figures: symbols compared / mismatched per slice (tri-level and
#      half cells) and where they are (bad_steps_<slice>: {step ...};
#      bad_half_<slice>: {step:h|l ...}, the half cell of TAF_H or of TAF_L),
#      modulator words compared / mismatched, trace mismatches and where
#      (trace_bad: {cycle:field ...}), measured levels, run time. Also
#      written to <dir>/results.tsv and symbols.tsv.
#
# The bench supplies: VDD, the two bias currents of each slice (IREF, ICAS),
# the LO clock (the latches' clock and the digital side's clock), the output
# load (the four outputs of each slice held at VDD by 0 V-drop sources that
# measure the currents). Nothing ideal inside a slice: the slice extracted
# from its layout, with R and C (view rc, build/slice/main/slice_ext_rc.spice,
# the slice benches' view for transients) or with C only (view c,
# slice_ext.spice: half the run time; the sampled currents differ from the
# R+C view's by at most 0.013 I, tt).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root benches slice lib.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]
namespace eval cd {
    variable R 6          ;# reset cycles (also the slices' warm-up, ~8 ns needed)
    variable tr 50e-12    ;# edges of the digital outputs and of the LO
}

proc cd::xline {inst netlist conn} {
    set nodes {}
    foreach pin [sb::pins $netlist] {
        if {![dict exists $conn $pin]} { error "no connection for slice pin '$pin'" }
        lappend nodes [dict get $conn $pin]
    }
    return "X$inst [join $nodes] slice"
}

proc cd::run {o} {
    variable R; variable tr
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    foreach f {trace.hex waves.txt pattern.hex} { file delete -force [file join $dir $f] }
    set corner [dict get $o corner]
    set vdd [sim::vdd $corner]
    set sp [slice::params]
    set T [expr {1e-6 / [dict get $sp lo_rate_mhz]}]
    set nw [dict get $o nw]
    set steps [dict get $o steps]
    set dsmp [dsm::params {*}[dict get $o ntf]]
    set mode [dict get $ntf::codes [dict get $dsmp mode]]
    set dbit [dict get $o dbit]
    if {![string is integer -strict $dbit] || $dbit < 0 || $dbit >= [dict get $dsmp N]} {
        error "parameter 'dbit' = '$dbit' out of range (allowed 0 .. [expr {[dict get $dsmp N]-1}])"
    }
    # the hand-off: the only thing taken from the first run
    set ho [dict get $o handoff]
    if {![file exists $ho]} { error "hand-off file $ho missing (run benches/cosim/rfread.tcl first)" }
    file copy -force $ho [file join $dir pattern.hex]
    if {[llength [cs::memh $ho]] != $nw} { error "$ho holds [llength [cs::memh $ho]] words, $nw expected" }

    # digital side
    set vopts [list -GNW=$nw -GMODE=$mode -GORDER=[dict get $dsmp order] -GA=[dict get $dsmp A] \
        -GDBIT=$dbit -GP=[dict get $dsmp P] -GK=[dict get $dsmp K] \
        -GN=[dict get $dsmp N] -GF=[dict get $dsmp F]]
    set tag [string map {- m} "nw${nw}_m${mode}o[dict get $dsmp order]a[dict get $dsmp A]_d${dbit}"]
    lassign [cs::build taf_datapath {rtl/taf_datapath.v rtl/taf_lomod.v rtl/taf_counter.v rtl/taf_muxpair.v \
        rtl/taf_mux64.v rtl/dsm_ef.v rtl/dsm_amul.v} $vopts [file join $::cetaf_root build cosim lib datapath_$tag]] so ins outs
    file copy -force $so $dir

    # cycles: R reset cycles, the load (4 NW), the steps, the pipeline (3)
    set ncyc [expr {4 * $nw + $steps + 3}]
    set nedge [expr {$R + $ncyc}]
    set P [dict get $dsmp P]
    lassign [cm::xseq $ncyc $P] xi xq
    set td 1e-9
    # LO rising edge k at td + k T (50 %)
    set tk0 [expr {$td + $tr / 2}]
    # d_source: reset low until a quarter period after edge R-1; x[c] from a
    # quarter period after the edge that starts cycle c (edge R-1+c)
    set stim {}
    set ibits {}
    foreach pt $ins {
        lassign $pt pn msb lsb
        if {$pn eq "clk"} continue
        for {set b $msb} {$b >= $lsb} {incr b -1} { lappend ibits [list $pn $b] }
    }
    proc ::cd::row {t rst x1 x2 ibits} {
        set l [format %.6gn [expr {$t * 1e9}]]
        foreach ib $ibits {
            lassign $ib pn b
            switch $pn {
                rst_n { set v $rst }
                xi    { set v [expr {($x1 >> $b) & 1}] }
                xq    { set v [expr {($x2 >> $b) & 1}] }
                default { error "taf_datapath: unexpected input port $pn" }
            }
            append l " ${v}s"
        }
        return $l
    }
    lappend stim [cd::row 0 0 [lindex $xi 0] [lindex $xq 0] $ibits]
    for {set c 0} {$c < $ncyc} {incr c} {
        set t [expr {$tk0 + ($R - 1 + $c) * $T + $T / 4}]
        lappend stim [cd::row $t 1 [lindex $xi $c] [lindex $xq $c] $ibits]
    }
    set f [open [file join $dir stim.txt] w]; puts $f [join $stim \n]; close $f

    # the deck
    set view [expr {[dict exists $o view] ? [dict get $o view] : "rc"}]
    if {$view ni {rc c}} { error "parameter 'slice_view' = '$view' not allowed (one of: rc, c)" }
    set netlist [file join $::cetaf_root build slice main [expr {$view eq "rc" ? "slice_ext_rc.spice" : "slice_ext.spice"}]]
    if {![file exists $netlist]} { error "extracted slice $netlist missing (make slice-layout, or the slice-build check)" }
    file copy -force $netlist $dir
    set nl [file join $dir [file tail $netlist]]
    set d "* cosim run 2: TAF datapath (d_cosim) driving two extracted slices; corner $corner\n"
    append d [sim::header $corner]
    append d ".options xtrtol=7\n.include [file tail $nl]\n"
    append d "VDD VDD 0 {vdd}\n"
    foreach u {I Q} {
        append d [format "IREF$u VDD IREF$u %gu\nICAS$u VDD ICAS$u %gu\n" [dict get $sp i_half] [dict get $sp i_cas]]
        foreach x {PH NH PL NL} { append d "V$x$u o$x$u 0 {vdd}\n" }
    }
    append d [format "VLO lo 0 PULSE(0 {vdd} %g %g %g %g %g)\n" $td $tr $tr [expr {$T/2 - $tr}] $T]
    foreach u {I Q} h {a_hi a_hq} l {a_li a_lq} {
        append d [cd::xline $u $nl [dict create GND 0 VDD VDD IREF IREF$u ICAS ICAS$u LO lo \
            TAF_H $h TAF_L $l OUTP_H oPH$u OUTN_H oNH$u OUTP_L oPL$u OUTN_L oNL$u]]\n
    }
    # digital side: clock through adc_bridge, the rest from the d_source
    set dnodes {}
    foreach pt $ins {
        lassign $pt pn msb lsb
        if {$pn eq "clk"} { lappend dnodes d_clk } else {
            for {set b $msb} {$b >= $lsb} {incr b -1} { lappend dnodes d_${pn}_$b }
        }
    }
    set snodes [lsearch -all -inline -not -exact $dnodes d_clk]
    append d [cs::adc clk lo d_clk $vdd]
    append d "Astim \[[join $snodes]\] stim\n.model stim d_source(input_file=\"stim.txt\")\n"
    set onodes {}; set anodes {}
    foreach pt $outs {
        lassign $pt pn msb lsb
        if {$pn ni {hi li hq lq}} { error "taf_datapath: unexpected output port $pn" }
        lappend onodes d_$pn; lappend anodes a_$pn
    }
    append d [cs::dut dp $dnodes $onodes $so]
    append d [cs::dac out $onodes $anodes $vdd $tr]
    set tend [expr {$tk0 + ($R + $ncyc) * $T}]
    set cur {}
    foreach u {I Q} { foreach x {PH NH PL NL} { lappend cur i(V$x$u) } }
    set sv "v(lo) v(a_hi) v(a_li) v(a_hq) v(a_lq) $cur"
    # one thread: ngspice's default of two OpenMP threads doubles the CPU time
    # of these decks without shortening them (measured: run 2, 68 s wall either
    # way, 115 s against 67 s CPU)
    append d ".control\nset num_threads=1\nsave $sv\n"
    # 40 ps maximum step (docs/conventions.md: 20-40 ps for digital edges):
    # against 20 ps the sampled currents moved by at most 0.0014 I (tt, 64
    # steps), half the run time
    append d [format "tran 10p %g 0 40p\n" $tend]
    append d "wrdata waves.txt $sv\nquit\n.endc\n.end\n"
    set dk [file join $dir datapath.cir]
    set f [open $dk w]; puts $f $d; close $f
    set t1 [clock milliseconds]; set c1 [cs::cpu]
    set log [sim::run $dk]
    set simt [expr {([clock milliseconds] - $t1) / 1000.0}]
    set simc [expr {[cs::cpu] - $c1}]
    cs::check_log $log "run 2 ($dk)"

    # --- the prediction (stored pattern, modulator model)
    set words [loader::case_words [dict get $o case]]
    set M [cm::predict [dict create words $words dsm $dsmp dbit $dbit ncyc $ncyc xi $xi xq $xq]]

    # --- the digital side's trace against the model
    set trf [file join $dir trace.hex]
    if {![file exists $trf]} { error "the digital side wrote no trace.hex: the library did not run" }
    set trace [cs::memh $trf]
    set ndsm 0; set ndsm_bad 0; set ntr_bad 0; set first ""; set ovf 0; set trbad {}
    set codes {}
    for {set c 0} {$c < $ncyc} {incr c} {
        set v [expr {"0x[lindex $trace $c]"}]
        set g [dict create c [expr {$v >> 48}] pos [expr {($v >> 40) & 0xff}] word [expr {($v >> 32) & 0xff}] \
            d_i [expr {($v >> 24) & 0xff}] d_q [expr {($v >> 16) & 0xff}] wrap [expr {($v >> 10) & 1}] \
            taf_h [expr {($v >> 9) & 1}] taf_l [expr {($v >> 8) & 1}] loi [expr {($v >> 7) & 1}] \
            loq [expr {($v >> 6) & 1}] ovf_i [expr {($v >> 5) & 1}] ovf_q [expr {($v >> 4) & 1}] \
            h_i [expr {($v >> 3) & 1}] l_i [expr {($v >> 2) & 1}] h_q [expr {($v >> 1) & 1}] l_q [expr {$v & 1}]]
        if {[dict get $g c] != ($c & 0xffff)} { error "trace.hex entry $c holds cycle [dict get $g c]: the digital side did not run $ncyc cycles" }
        set e [dict get $M trace $c]
        # the modulator words, every cycle after the first edge (bit for bit)
        if {$c >= 1} {
            foreach k {d_i d_q} ok {ovf_i ovf_q} {
                incr ndsm
                if {[dict get $g $k] != [dict get $e $k] || [dict get $g $ok] != [dict get $e $ok]} {
                    incr ndsm_bad
                    if {$first eq ""} { set first "cycle $c $k = [dict get $g $k], model [dict get $e $k]" }
                }
                lappend codes [dict get $g $k]
                incr ovf [dict get $g $ok]
            }
        }
        set ks {loi loq h_i l_i h_q l_q}
        if {[dict get $e run]} { lappend ks pos word taf_h taf_l wrap }
        foreach k $ks {
            if {[dict get $g $k] != [dict get $e $k]} {
                incr ntr_bad
                lappend trbad $c:$k
                if {$first eq ""} { set first "cycle $c $k = [dict get $g $k], model [dict get $e $k]" }
            }
        }
    }

    # --- the slices' currents, one sample per LO cycle
    set names {lo a_hi a_li a_hq a_lq}
    foreach u {I Q} { foreach x {PH NH PL NL} { lappend names $x$u } }
    set W [cs::waves [file join $dir waves.txt] $names]
    set tl [dict get $W time]
    if {[lindex $tl end] < $tend - 1e-12} { error "the transient ended at [lindex $tl end] s, before $tend s" }
    set samples {}
    set idx 1
    dict for {s e} [dict get $M sym] {
        if {$s >= $steps} break
        set c [dict get $e c]
        # step s flows in cycle c+3: LO edge R-1+c+3 .. R+c+3; sample at 3/4
        set ts [expr {$tk0 + ($R + $c + 2) * $T + 0.75 * $T}]
        set r [dict create s $s t $ts]
        foreach u {I Q} {
            foreach x {PH NH PL NL} { set j $idx; dict set r $x [expr {-[cs::at $tl [dict get $W $x$u] $ts j]}] }
            set idx $j
            dict set r $u [dict create P [expr {[dict get $r PH] + [dict get $r PL]}] N [expr {[dict get $r NH] + [dict get $r NL]}] \
                dH [expr {[dict get $r PH] - [dict get $r NH]}] dL [expr {[dict get $r PL] - [dict get $r NL]}]]
        }
        lappend samples $r
    }
    set res [dict create corner $corner steps $steps ncyc $ncyc period_ns [expr {$T * 1e9}] slice_view $view \
        t_step0 [format %.6e [expr {$tk0 + ($R + 4 * $nw + 2) * $T}]] \
        sim_s $simt cpu_s [format %.1f $simc] dsm_words $ndsm dsm_mismatch $ndsm_bad trace_mismatch $ntr_bad \
        first_trace_mismatch $first trace_bad $trbad dsm_ovf $ovf dsm_codes [join [cs::span $codes] ..]]
    set rows {}
    foreach u {I Q} {
        # full scale I: mean of I_P + I_N over the samples
        set itot 0.0
        foreach r $samples { set itot [expr {$itot + [dict get $r $u P] + [dict get $r $u N]}] }
        set I [expr {$itot / [llength $samples]}]
        set nbad 0; set nhalf 0; set ms {}; set lv {1 {} 0 {} -1 {}}; set firstbad ""
        set bad {}; set badh {}
        foreach r $samples {
            set s [dict get $r s]
            set e [dict get $M sym $s]
            set diff [expr {[dict get $r $u P] - [dict get $r $u N]}]
            set got [expr {$diff > $I / 2 ? 1 : ($diff < -$I / 2 ? -1 : 0)}]
            set want [dict get $e $u]
            dict lappend lv $want [expr {$diff / $I}]
            if {$got != $want} { incr nbad; lappend bad $s; if {$firstbad eq ""} { set firstbad "step $s: [format %+.3f [expr {$diff/$I}]] I, want $want" } }
            # distance of the sample from the decision thresholds, in I
            lappend ms [expr {[cs::dist $diff [list [expr {$I / 2}] [expr {-$I / 2}]]] / $I}]
            # half cells: each +-I/2, decided at 0
            foreach hk {dH dL} ek [list h$u l$u] hn {h l} {
                if {([dict get $r $u $hk] > 0) != [dict get $e $ek]} { incr nhalf; lappend badh $s:$hn }
            }
            lappend rows [list $u $s [dict get $e pos] [dict get $e taf_h] [dict get $e taf_l] $want $got \
                [format %.4f [expr {$diff / $I}]] [format %.3f [expr {[dict get $r $u dH] * 1e6}]] \
                [format %.3f [expr {[dict get $r $u dL] * 1e6}]] [format %.6e [dict get $r t]]]
        }
        set lvs {}
        foreach k {1 0 -1} {
            set l [dict get $lv $k]
            if {[llength $l]} {
                lassign [cs::span $l] lo hi
                lappend lvs "$k: [llength $l] x mean [format %+.4f [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]] range [format %+.4f $lo]..[format %+.4f $hi]"
            }
        }
        dict set res I_$u\_uA [format %.3f [expr {$I * 1e6}]]
        dict set res compared_$u [llength $samples]
        dict set res mismatch_$u $nbad
        dict set res half_compared_$u [expr {2 * [llength $samples]}]
        dict set res half_mismatch_$u $nhalf
        dict set res margin_$u [format %.4f [cs::closest $ms]]
        dict set res levels_$u [join $lvs "; "]
        dict set res first_mismatch_$u $firstbad
        # where the mismatches are: tri-level symbols by step, half cells by step:h|l
        dict set res bad_steps_$u $bad
        dict set res bad_half_$u $badh
    }
    cs::write_tsv [file join $dir symbols.tsv] {slice step pos taf_h taf_l want got diff_over_I dH_uA dL_uA t_s} $rows
    cs::write_tsv [file join $dir results.tsv] [dict keys $res] [list [dict values $res]]
    return $res
}
