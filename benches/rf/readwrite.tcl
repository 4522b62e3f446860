# benches/rf/readwrite.tcl -- transistor-level write/read pattern test of the
# register file, with the read clock-to-out, the per-access energies and the
# standby leakage measured in the same transient.
#
#   tclsh benches/rf/readwrite.tcl ?-view schematic|extracted? ?-corners "tt ss ff"?
#        ?-params {name value ...}? ?-patterns "short ..."? ?-period {tt 2.4e-9 ...}?
#        ?-out meas.tsv|default|""? ?-tag name? ?-record 0|1? ?-leak auto|own|tt|none?
# (-record 1, the default: the sampled DOUT words go to dout_rw_<corner>.txt)
#
# One transient per corner: the pattern files in order
# (tests/cases/rf/<words>x<bits>/<pattern>.pat), then the clock stops low.
# Patterns (-patterns "" = by the form): FORM=full every pattern at every
# corner; FORM=short the whole pattern "short" (every word written and read
# back), except:
#  - the schematic view at tt alone: short_taf (the whole pattern with the TAF
#    word's data, see rw::main);
#  - the extracted view at ss and ff: "corners" where the organisation has it
#    (tests/cases/rf/gen_patterns.tcl pat::corners: 16x16 15 cycles instead of
#    19, 32x8 19 instead of 35; 8x32 keeps the whole pattern). The whole pattern
#    stays at tt in both views. What the short run still covers: the whole
#    pattern's first cycles from power-up (the first read, of word 0 in the row
#    farthest from the sense, the cycle after its write: the latest falling
#    DOUT edge; the write-only cycle of the write energy), its slowest read with
#    the cycle before it (the latest rising DOUT edge), its last 4 cycles (the
#    idle and read energies), set-up cycles that write and read back the words
#    those need, the top row (nearest the sense) and row 0 among them; every
#    DOUT bit rises and falls; the bit-for-bit check of every read. What it
#    leaves to tt: a write and read of every other word. Shown enough in
#    reports/rf_short_patterns.md: the whole pattern's runs of the gate at
#    81dd749 (ss and ff, clean, and ss with the read-stack fault) against the
#    corners runs of this bench (commits c74989d, 3770246) on every variant:
#    clock-to-out within 0.09 %, the latest rising and falling edge within
#    0.09 %, the energies within 0.19 %, the standby leakage (ss, ff, ffh) to
#    the printed digit, the same verdicts. The standby leakage of a
#    corners run is the DC operating point of the state the tt run of the whole
#    pattern left (-leak tt, below): run tt first (mk/block-rf.mk rf-ext, the
#    gate's check lines <name>-ext-ss/ff after <name>-ext-tt).
#  - slowreads (the read-stack planted fault, tests/faults/faults.tsv): given by
#    -patterns, with -leak none.
# -leak: the standby leakage (below) from the DC operating point of the state
# this transient left (own), of the state the tt transient of the whole pattern
# left in the tt run's folder (tt: the corners pattern does not write every
# word, the whole pattern does), or none (no leakage figure: a run for one
# timing figure). auto: tt for the corners pattern, own otherwise.
#  - pattern_bit_errors: at the end of every read cycle the .control script
#    samples each DOUT bit and compares it with the file's expectation (a bit
#    counts as an error unless it is above 0.8 VDD for a 1 / below 0.2 VDD for
#    a 0); it prints "bit_errors = N". The bench fails on any error.
#  - clk_to_out: CLK rising 50 % to the LAST 50 % crossing of a DOUT bit within
#    a read cycle, worst over all bits of all reads (ns).
#  - leakage_per_bit: DC operating point of the stored state (clock low, ports
#    idle at their last values), VDD current of the whole block / (words*bits),
#    in pA (rw::leakage).
#  - write_energy / read_energy: VDD energy of one clock cycle that only
#    writes / only reads, mean over those cycles (first of each kind
#    excluded), fJ; the idle clock-cycle energy is reported beside them.
# Records (build/spec/meas/<name>.readwrite.<view>.tsv): supply (the least and the
# greatest voltage of the block's VDD pin over the transient, measured in the deck), clk_to_out,
# pattern_bit_errors, leakage_per_bit at every corner; energies at tt.
# Full results for the datasheet: build/rf/<name>/<tag>/results.tsv.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval rw {
    # clock period per corner. The output latch is transparent while CLK is
    # high (and ~0.5 ns after it falls), so the read must resolve within
    # about T/2 + 0.5 ns: the extracted clock-to-out (2.2 ns at ss, 1.4 ns at
    # tt, 0.95 ns at ff) sets T. At ss T/2 = 2.5 ns, the clock-to-out limit.
    variable period [dict create tt 3.0e-9 ss 5.0e-9 ff 2.0e-9 ffh 2.5e-9 sf 5.0e-9 fs 5.0e-9]
    # 1: rw::simulate writes the DOUT word it sampled in each checked read
    # cycle to dout_<tag>.txt in its bench folder (rw::record_words)
    variable record 0
    # leakage-only corners: corner of the transient -> corners whose standby
    # leakage is a DC operating point of the state that transient left.
    # ffh (hot fast) is needed by spec row R3 only: it shares ff's models
    # and supply, so the ff transient's end state serves it (for a corners
    # run: the tt state its ff point holds, -leak tt).
    variable leak_extra [dict create ff ffh]
    # keyed runs and the folders whose equal-keyed runs are taken (rw::simulate)
    variable keyed 0
    variable reuse_from {}
    # the corners run by this invocation: {folder corner} -> patterns (rw::tt_source)
    variable ran {}
}

# The pattern files of an organisation: the committed ones
# (tests/cases/rf/<words>x<bits>/); an organisation without them (a variant
# not in spec/variants.tsv) has them written to build/rf/patterns/<words>x<bits>/
# by the same generator (make views-<name>, mk/views.mk)
proc rw::pattern_dir {p} {
    set org [dict get $p words]x[dict get $p bits]
    set dir [file join $::cetaf_root tests cases rf $org]
    if {[file isdirectory $dir]} { return $dir }
    return [file join $::cetaf_root build rf patterns $org]
}

proc rw::patterns {p list} {
    set dir [rw::pattern_dir $p]
    set C {}
    foreach pn $list {
        set f [file join $dir $pn.pat]
        if {![file exists $f]} {
            error "pattern file $f missing (tclsh tests/cases/rf/gen_patterns.tcl -words [dict get $p words] -bits [dict get $p bits] -out $dir)"
        }
        set C [concat $C [rfb::read_pattern $f [dict get $p bits]]]
    }
    return $C
}

# maximum transient step of a corner (-tmax auto): 40 ps in the full form (the
# datasheet: clock-to-out within 0.45 % of a 20 ps run, extracted rf16x16 at
# tt); in the short form 60 ps at tt and 80 ps at ss, where that is under 5 % of
# the clock-to-out (the gate's budget: 18-19 % less CPU at 60 ps;
# clock-to-out +0.3 % on the extracted rf32x8d2 at ss, +0.7 % on the rf16x16
# at tt against 40 ps, always later; 80 ps at ss: another 12 % less CPU, every
# DOUT edge of the extracted rf32x8d2 and rf16x16 within 11-12 ps (0.5 %) of
# the 60 ps run; at tt 80 ps saved 5 % and moved edges by 17 ps, so tt stays
# at 60), and 40 ps at ff (0.86 ns: 60 ps moved it by 2.4 %)
proc rw::tmax {o corner} {
    set t [dict get $o -tmax]
    if {$t ne "auto"} { return $t }
    if {[rfb::form] eq "full" || $corner ni {tt ss}} { return 40e-12 }
    return [expr {$corner eq "ss" ? 80e-12 : 60e-12}]
}

# the patterns of one corner's run (-patterns "": by the form, see the header)
proc rw::corner_patterns {p o corner} {
    set given [dict get $o -patterns]
    if {$given ne ""} { return $given }
    if {[rfb::form] eq "full"} { return "short zeros ones checker checker_inv addr march taf" }
    set dir [rw::pattern_dir $p]
    if {[dict get $o -view] eq "schematic" && [dict get $o -corners] eq "tt" && [file exists [file join $dir short_taf.pat]]} {
        return short_taf
    }
    if {[dict get $o -view] eq "extracted" && $corner in {ss ff} && [file exists [file join $dir corners.pat]]} {
        return corners
    }
    return short
}

# where the standby leakage of a corner's run comes from: own | tt | none
proc rw::leak_mode {o pats} {
    set m [dict get $o -leak]
    if {$m ni {auto own tt none}} { error "option '-leak' = '$m' not allowed (one of: auto, own, tt, none)" }
    if {$m eq "auto"} { set m [expr {$pats eq "corners" ? "tt" : "own"}] }
    return $m
}

# The tt run of the whole pattern whose end state a corner's standby leakage
# holds (-leak tt): its folder (the make target's layout <tag>/<corner>: the
# sibling tt folder; one folder for every corner otherwise), checked to be a run
# of the whole pattern 'short' of the same view, later than the netlist.
# -> dict state seed vdd cycles
proc rw::tt_source {p o corner dir dut} {
    set tdir [expr {[file tail $dir] eq $corner ? [file join [file dirname $dir] tt] : $dir}]
    set res [file join $tdir results.tsv]
    set st [file join $tdir state_rw_tt.ic]
    set op [file join $tdir op_rw_tt.txt]
    set how "run the whole pattern at tt first (make rf-bench VIEW=[dict get $o -view] CORNER=tt)"
    # tt run earlier in this invocation, into the same folder (-corners "tt ss ff"):
    # its results file is written only at the end
    variable ran
    if {[dict exists $ran [list [file normalize $tdir] tt]]} {
        if {[dict get $ran [list [file normalize $tdir] tt]] ne "short"} {
            error "standby leakage at $corner: the tt run of this invocation ran '[dict get $ran [list [file normalize $tdir] tt]]', not the whole pattern 'short'"
        }
        return [dict create state $st seed $op vdd [sim::vdd tt] cycles [rw::patterns $p short]]
    }
    foreach f [list $res $st $op] {
        if {![file exists $f]} { error "standby leakage at $corner: $f missing: $how" }
    }
    set f [open $res]; set txt [read $f]; close $f
    set rows {}
    foreach l [split [string trim $txt] \n] { if {[string index $l 0] ne "#"} { lappend rows [split $l \t] } }
    set d {}
    foreach k [lindex $rows 0] v [lindex $rows 1] { dict set d $k $v }
    # (a results file of the bench before the patterns column: its header names the patterns)
    if {![dict exists $d patterns] && [regexp -line {^# patterns: short \(FORM=short\)$} $txt]} { dict set d patterns short }
    if {![dict exists $d patterns] || [dict get $d patterns] ne "short" || [dict get $d corner] ne "tt"} {
        error "standby leakage at $corner: $res is no tt run of the whole pattern 'short': $how"
    }
    if {[file mtime $st] < [file mtime [lindex $dut 0]]} {
        error "standby leakage at $corner: $st is older than the netlist [lindex $dut 0]: $how"
    }
    return [dict create state $st seed $op vdd [sim::vdd tt] cycles [rw::patterns $p short]]
}

proc rw::run_corner {p o corner dir} {
    set pats [rw::corner_patterns $p $o $corner]
    set cycles [rw::patterns $p $pats]
    rfb::check_expect $cycles [dict get $p words]
    set leak [expr {[rw::leak_mode $o $pats] ne "none"}]
    if {[rw::leak_mode $o $pats] eq "tt"} {
        set leak [rw::tt_source $p $o $corner $dir [rfb::dut [dict get $o -view] $p $dir]]
    }
    set r [rw::simulate $p [dict get $o -view] $corner $dir $cycles \
        [dict get $o -period $corner] {} rw_$corner [dict get $o -cl] [rw::tmax $o $corner] $leak]
    variable ran
    dict set ran [list [file normalize $dir] $corner] $pats
    dict set r patterns $pats
    dict set r leak_state [expr {[rw::leak_mode $o $pats] eq "tt" ? "tt" : ([rw::leak_mode $o $pats] eq "own" ? $corner : "-")}]
    return $r
}

# One transient of a cycle list: bit-for-bit compare in the .control script,
# clock-to-out and energies from the waveforms, standby leakage (DC) if asked.
# when: per-input change times (see rfb::deck -when). leak: 0 none; 1 the DC
# operating point of the state this transient leaves; a dict (rw::tt_source)
# that of another run's end state (its node voltages scaled to this corner's
# supply), with that run's cycles giving the inputs' last values.
proc rw::simulate {p view corner dir cycles T when tag cl tmax {leak 0}} {
    set dut [rfb::dut $view $p $dir]
    set bits [dict get $p bits]
    set vdd [sim::vdd $corner]
    set wv waves_$tag.txt
    set so [dict create -corner $corner -period $T -setup 0.45 -tr 50e-12 \
        -cl $cl -tail 0.5e-9 -step 20e-12 -tmax $tmax -when $when]
    lassign [rfb::deck $p $dut $cycles $so ""] - times
    set ctl "let nerr = 0\n"
    set nsamp 0
    set k 0
    foreach c $cycles tk $times {
        lassign $c we wa wd re ra ex
        # a cycle without a read may expect DOUT to hold a word (timing.tcl, RE tests)
        if {$ex ne "-"} {
            set ts [format %.6e [expr {$tk + 0.98 * $T}]]
            for {set b 0} {$b < $bits} {incr b} {
                set want [expr {($ex >> $b) & 1}]
                append ctl "meas tran s_${k}_$b FIND v(dout$b) AT=$ts\n"
                if {$want} {
                    append ctl "if s_${k}_$b < [expr {0.8 * $vdd}]\n"
                } else {
                    append ctl "if s_${k}_$b > [expr {0.2 * $vdd}]\n"
                }
                append ctl "let nerr = nerr + 1\necho biterr cycle $k word $ra bit $b want $want got \$&s_${k}_$b\nend\n"
                incr nsamp
            }
        }
        incr k
    }
    append ctl "echo bits_compared = $nsamp\necho bit_errors = \$&nerr\n"
    # spec row R1: the voltage of the node the block's VDD pin is on (vdd), least and
    # greatest over the transient once the supply is up (rfb::supply_up, tools/sim.tcl sim::supply_ctl)
    append ctl [join [sim::supply_ctl vdd $rfb::supply_up] \n] \n
    append ctl "wrdata $wv v(clk)"
    for {set b 0} {$b < $bits} {incr b} { append ctl " v(dout$b)" }
    append ctl " i(vdd)\n"
    if {$leak ne "0"} { append ctl "wrnodev state_$tag.ic\n" }
    lassign [rfb::deck $p $dut $cycles $so $ctl] deck times
    # the CLK 50 % times of the cycles of the last run (benches/rf/period_arc_check.tcl reads its waveforms)
    set ::rw::last_times $times
    set dk [file join $dir $tag.cir]
    set f [open $dk w]; puts $f $deck; close $f
    if {[file normalize [file dirname [lindex $dut 0]]] ne [file normalize $dir]} {
        file copy -force [lindex $dut 0] $dir
    }
    set t0 [clock seconds]
    # keyed runs (rw::keyed, set by a caller around its calls, benches/rf/clk_check.tcl):
    # the run's key (tools/sim.tcl sim::key: the deck, the netlist it includes, the kit,
    # ngspice) is written beside it as <tag>.key once it has completed; with folders in
    # rw::reuse_from (read only, written by checks this one runs after), a folder whose
    # key file is equal gives its log and waveforms instead of a simulation (said in
    # the output); a different or missing key simulates
    variable keyed; variable reuse_from
    set src ""
    if {$keyed} {
        set key [sim::key $dk]
        lassign [sim::lookup $key $tag.key $reuse_from] src notes
        foreach n $notes { puts "readwrite: $tag: not reused: $n" }
    }
    if {$src ne ""} {
        set outs [list $tag.log $wv]
        if {$leak ne "0"} { lappend outs state_$tag.ic }
        foreach fo $outs {
            if {![file isfile [file join $src $fo]]} { error "readwrite: $src holds the key of $tag but not its output $fo" }
            file copy -force [file join $src $fo] [file join $dir $fo]
        }
        set log [sim::_finish $dir [file join $dir $tag.log] 0 ""]
        puts "readwrite: $tag: the deck is identical to the one simulated in $src (key [lindex [split [string trim $key] \n] end]): its results taken"
    } else {
        # limited by count (sim::run: the points of the transient, from its tstop and
        # tmax), not by seconds: the full form's extracted ss run takes about an hour
        set log [sim::run $dk]
        if {$keyed} { set f [open [file join $dir $tag.key] w]; puts -nonewline $f $key; close $f }
    }
    set simt [expr {[clock seconds] - $t0}]
    if {[regexp -line {^.*meas.* failed!.*$} $log line]} { error "readwrite: a sample failed ($line)" }
    set nerr [expr {int([sim::value $log bit_errors])}]
    set ncmp [expr {int([sim::value $log bits_compared])}]
    if {$ncmp != $nsamp} { error "readwrite: $ncmp bits compared, $nsamp expected" }
    variable record
    if {$record && ![dict size $when]} { rw::record_words $log $cycles $bits $vdd $T [file join $dir dout_$tag.txt] }
    set errs {}; set ebits {}
    foreach line [split $log \n] {
        if {[string match biterr* $line] && [llength $errs] < 12} { lappend errs $line }
        if {[regexp {^biterr cycle \d+ word \S+ bit (\d+) } $line -> eb]} { lappend ebits $eb }
    }
    set ebits [lsort -unique -integer $ebits]

    # waveform analysis: clock-to-out, energies
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves [file join $dir $wv] $names]
    set tl [dict get $W time]
    if {abs([lindex $tl end] - ([lindex $times end] + $T + 0.5e-9)) > 0.05e-9} {
        error "readwrite: the transient ended at [lindex $tl end] s, before the end of the pattern"
    }
    set iv [dict get $W ivdd]
    # every DOUT edge {delay bit word rise|fall} and every first departure
    # from the old word, after the cycle's CLK edge (worst: rw::latest_edge,
    # rw::earliest_change)
    set edges {}; set departs {}
    set ewr {}; set erd {}; set eidle {}
    set firstw 1; set firstr 1
    # the word DOUT holds before each read: the last expectation (a read, or a cycle
    # that checks DOUT holds); a bit the pattern changes must cross VDD/2 in its read
    # (with no bit error, a read whose DOUT does not move where it must is an error:
    # a clock-to-out comes only from reads whose DOUT changes)
    set prevex ""; set still {}
    foreach c $cycles tk $times k [lsearch -all $cycles *] {
        lassign $c we wa wd re ra ex
        set ia [rw::find $tl [expr {$tk - 0.01 * $T}]]
        set ib [rw::find $tl [expr {$tk + 0.98 * $T}]]
        set ie [rw::find $tl [expr {$tk + $T}]]
        set e [expr {-$vdd * [rw::integ $tl $iv $ia $ie]}]
        if {$we && !$re} { if {$firstw} { set firstw 0 } else { lappend ewr $e } }
        if {$re && !$we} { if {$firstr} { set firstr 0 } else { lappend erd $e } }
        if {!$we && !$re} { lappend eidle $e }
        if {!$re || $ex eq "-"} { if {$ex ne "-"} { set prevex $ex }; continue }
        set tt [lrange $tl $ia $ib]
        for {set b 0} {$b < $bits} {incr b} {
            set vl [lrange [dict get $W dout$b] $ia $ib]
            set tc [rfb::last_cross $tt $vl [expr {$vdd / 2}] [lindex $tt 0] [lindex $tt end]]
            # its direction: that of the bit's change over the cycle (the
            # Liberty's cell_rise / cell_fall, checked by benches/rf/lib_check.tcl)
            if {$tc ne ""} {
                set edge [expr {[lindex $vl end] > $vdd / 2 ? "rise" : "fall"}]
                lappend edges [list [expr {$tc - $tk}] $b $ra $edge $tk]
            } elseif {$prevex ne "" && (($prevex >> $b) & 1) != (($ex >> $b) & 1)} {
                lappend still "cycle $k (word $ra) bit $b"
            }
            # output hold: the moment DOUT leaves the previous value (10 % of VDD)
            set v0 [lindex $vl 0]
            foreach t1 $tt v1 $vl {
                if {abs($v1 - $v0) > 0.1 * $vdd} {
                    lappend departs [expr {$t1 - $tk}]
                    break
                }
            }
        }
        set prevex $ex
    }
    if {$nerr == 0 && [llength $still]} {
        error "readwrite: DOUT did not cross VDD/2 where the pattern changes it, with no bit error: [join [lrange $still 0 5] {; }][expr {[llength $still] > 6 ? " ..." : ""}]"
    }
    lassign [rw::latest_edge $edges] worst wbit wword
    # the CLK 50 % time of the worst read's cycle (the datasheet's DOUT-against-CLK plot
    # of this run's waveforms, cells/rf/datasheet.tcl)
    set wclk [rw::worst_clk $edges]
    set wdir(rise) [lindex [rw::latest_edge $edges rise] 0]
    set wdir(fall) [lindex [rw::latest_edge $edges fall] 0]
    set first [rw::earliest_change $departs]
    lassign [sim::supply_range [list $log]] suplo suphi
    set r [dict create corner $corner vdd $vdd supply_min_V $suplo supply_max_V $suphi period_ns [expr {$T * 1e9}] \
        bit_errors $nerr error_bits $ebits bits_compared $ncmp reads [expr {$ncmp / $bits}] \
        clk_to_out_ns [rw::ns $worst] worst_bit $wbit worst_word $wword worst_clk_ns [rw::ns $wclk] \
        clk_to_out_rise_ns [rw::ns $wdir(rise)] clk_to_out_fall_ns [rw::ns $wdir(fall)] \
        clk_slew_ns [expr {0.6 * ([dict exists $rfb::deck_override -trclk] ? [dict get $rfb::deck_override -trclk] : 50e-12) * 1e9}] \
        dout_load_pF [expr {[llength $cl] == 1 ? $cl * 1e12 : "per-bit"}] tmax_ps [expr {round($tmax * 1e12)}] \
        dout_hold_ns [expr {$first * 1e9}] \
        e_write_fJ [expr {[llength $ewr] ? [rw::mean $ewr] * 1e15 : 0}] \
        e_read_fJ [expr {[llength $erd] ? [rw::mean $erd] * 1e15 : 0}] \
        e_idle_fJ [expr {[llength $eidle] ? [rw::mean $eidle] * 1e15 : 0}] sim_s $simt errors $errs]
    if {$leak ne "0"} {
        # standby leakage: DC operating point from the state the pattern left
        # (a transient's supply current carries the Newton tolerance, tens of nA),
        # or the state another run left (leak: a dict, rw::tt_source)
        set src {}; set lcyc $cycles
        if {$leak ne "1"} {
            set src [dict create state [dict get $leak state] seed [dict get $leak seed] \
                scale [expr {$vdd / [dict get $leak vdd]}]]
            set lcyc [dict get $leak cycles]
        }
        set ileak [rw::leakage $p $dut $lcyc $corner $dir $tag [expr {[dict size $src] ? [dict get $src seed] : ""}] $src]
        set nb [expr {[dict get $p words] * $bits}]
        dict set r ileak_uA [expr {$ileak * 1e6}]
        dict set r leak_per_bit_pA [expr {$ileak / $nb * 1e12}]
        # the same stored state at the leakage-only corners of this model set
        # (ff -> ffh: same models and supply, 125 C): a DC operating point
        # needs no transient of its own
        variable leak_extra
        set lx {}
        foreach lc [expr {[dict exists $leak_extra $corner] ? [dict get $leak_extra $corner] : {}}] {
            # started from this corner's operating point (a DC solution, which
            # holds the state): from the transient's end state the hot-corner
            # Newton run failed on the schematic rf32x8m2 and gmin stepping
            # left every bitcell metastable (caught by rw::check_state)
            # (rw::leakage names its listing op_<tag>_<corner>.txt unless the tag ends in the corner)
            set otag [expr {[string match "*_$corner" $tag] ? $tag : "${tag}_$corner"}]
            set il [rw::leakage $p $dut $lcyc $lc $dir $tag [file join $dir op_$otag.txt] \
                [expr {[dict size $src] ? [dict create state [dict get $src state] scale [expr {[sim::vdd $lc] / [dict get $leak vdd]}] seedscale 1.0] : {}}]]
            dict set lx $lc [expr {$il / $nb * 1e12}]
        }
        dict set r leak_extra_pA $lx
    }
    return $r
}

# DC standby current: the circuit's node voltages at the end of the pattern
# (ngspice wrnodev) as .nodeset, inputs at their last values, clock low.
# seed: an operating-point listing (print all) whose node voltages replace the
# nodesets where it has them. src: {} (the state file of this transient,
# state_<tag>.ic in dir) or a dict: state (another run's state file), scale
# (factor on every node voltage of that state: this corner's supply over that
# run's), seedscale (the same for the seed; default scale: a seed of that run,
# 1 for a seed of this corner's supply).
proc rw::leakage {p dut cycles corner dir tag {seed ""} {src {}}} {
    # tag: the transient whose end state is held; corner: the DC corner
    set stag $tag
    if {![string match "*_$corner" $tag]} { set tag ${tag}_$corner }
    lassign $dut path sub pins
    set vdd [sim::vdd $corner]
    set stfile [expr {[dict exists $src state] ? [dict get $src state] : [file join $dir state_$stag.ic]}]
    set scale [expr {[dict exists $src scale] ? [dict get $src scale] : 1.0}]
    set f [open $stfile]; set ic [read $f]; close $f
    set ns [string map {".ic " ".nodeset "} $ic]
    if {$scale != 1.0} { set ns [rw::scale_nodesets $ns $scale] }
    if {$seed ne ""} {
        set f [open $seed]; set op [read $f]; close $f
        set V {}
        # a seed of another supply (the src's own operating point) is scaled
        # with its state; a seed of this corner (ffh from ff) is not
        set sscale [expr {[dict exists $src seedscale] ? [dict get $src seedscale] : $scale}]
        foreach {- n v} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)} $op] {
            if {[string is double -strict $v]} { set v [expr {$v * $sscale}] }
            dict set V [string tolower $n] $v
        }
        set out {}
        foreach line [split $ns \n] {
            if {[regexp {^\.nodeset v\(([^)]+)\)\s*=} $line -> n] && [dict exists $V [string tolower $n]]} {
                set line ".nodeset v($n) = [dict get $V [string tolower $n]]"
            }
            lappend out $line
        }
        set ns [join $out \n]
    }
    # last values of the inputs
    set last [dict create clk 0 we 0 re 0]
    # (as rfb::deck drives them: an address or data word given is driven, in a
    # cycle without a write or read too, else the last one is held)
    foreach c $cycles {
        lassign $c we wa wd re ra ex
        for {set b 0} {$b < [dict get $p abits]} {incr b} {
            if {$wa ne "-"} { dict set last wa$b [expr {($wa >> $b) & 1}] }
            if {$ra ne "-"} { dict set last ra$b [expr {($ra >> $b) & 1}] }
        }
        if {$wd ne "-"} {
            for {set b 0} {$b < [dict get $p bits]} {incr b} { dict set last din$b [expr {($wd >> $b) & 1}] }
        }
    }
    set d "* standby leakage, corner $corner\n[sim::header $corner].options klu\n.include [file tail $path]\n"
    append d "Vdd vdd 0 $vdd\n"
    foreach pin $pins {
        set nd [rfb::node $pin]
        if {$nd in {vdd 0} || [string match dout* $nd]} continue
        set v [expr {[dict exists $last $nd] && [dict get $last $nd] ? $vdd : 0}]
        append d "V$nd $nd 0 $v\n"
    }
    set nodes {}
    foreach pin $pins { lappend nodes [rfb::node $pin] }
    append d "XDUT [join $nodes] $sub\n"
    # only the nodesets of nodes that exist in this deck (not the PWL sources' ones)
    foreach line [split $ns \n] {
        if {[string match .nodeset* $line]} { append d "$line\n" }
    }
    # itl1: more Newton iterations from the nodesets before ngspice falls back
    # to gmin stepping, which drops them and can leave bitcells on their
    # metastable point (seen: 30 uA at ss). The state is checked below.
    set opf op_$tag.txt
    append d ".options itl1=500\n"
    append d ".control\nop\nlet il = i(vdd)\necho ileak = \$&il\nprint all > $opf\nquit\n.endc\n.end\n"
    set dk [file join $dir leak_$tag.cir]
    set f [open $dk w]; puts $f $d; close $f
    set log [sim::run $dk]
    rw::check_state [file join $dir $opf] $ns $vdd [dict get $p name]
    return [expr {-[sim::value $log ileak]}]
}

# .nodeset lines with every voltage times f (a state of another supply)
proc rw::scale_nodesets {ns f} {
    set out {}
    foreach line [split $ns \n] {
        if {[regexp {^(\.nodeset v\([^)]+\)\s*=\s*)(\S+)\s*$} $line -> head v] && [string is double -strict $v]} {
            set line "$head[format %.6g [expr {$v * $f}]]"
        }
        lappend out $line
    }
    return [join $out \n]
}

# The standby operating point must hold the state the pattern left: every
# bitcell storage node (q, qb) and every DOUT that sat at a rail at the
# end of the transient (nodeset) must still be within 0.2 V of it. (The ports
# are idled in the standby deck, so the input latches may move.) Otherwise the
# figure is not the leakage of that state. name: the variant's name (its
# bitcells are <name>_bitcell(_w<b>)_<k> in the extracted netlist, xb<r>_<c>
# in the schematic).
proc rw::check_state {opfile ns vdd name} {
    set want {}
    set bc [string tolower [rf::cell_master $name 0]]
    foreach {- n v} [regexp -all -inline -line {^\.nodeset v\(([^)]+)\)\s*=\s*(\S+)} $ns] {
        set n [string tolower $n]
        if {![regexp "^xdut\\.(xb\\d+_\\d+\\.|${bc}(_w\\d+)?_\\d+/)qb?\$|^dout\\d+\$" $n]} continue
        if {$v < 0.1 || $v > $vdd - 0.1} { dict set want $n $v }
    }
    set f [open $opfile]; set txt [read $f]; close $f
    set bad {}; set seen 0
    foreach {- n v} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)} $txt] {
        set n [string tolower $n]
        if {![dict exists $want $n]} continue
        incr seen
        if {abs($v - [dict get $want $n]) > 0.2} { lappend bad "$n = $v (state [dict get $want $n])" }
    }
    if {$seen == 0} { error "standby check: no node of the state found in $opfile" }
    if {[llength $bad]} {
        error "standby operating point left the stored state at [llength $bad] nodes, e.g. [join [lrange $bad 0 3] {; }] ($opfile)"
    }
}

# The stimulus and the DOUT words sampled in the checked cycles (the .control
# script's s_<k>_<b> measures, at t(k) + 0.98 T) -> file, one line per cycle:
# k we waddr din re raddr dout, dout MSB first (1 above 0.8 VDD, 0 below
# 0.2 VDD, x between; "-" not sampled). Fed to the Verilog model and compared
# bit for bit (benches/rf/model_check.tcl).
proc rw::record_words {log cycles bits vdd T path} {
    set S {}
    foreach {- n v} [regexp -all -inline -line {^(s_\d+_\d+)\s+=\s+(\S+)} $log] { dict set S $n $v }
    set f [open $path.tmp w]
    puts $f "# benches/rf/readwrite.tcl: period $T s, inputs change at t(k)-0.45T, CLK rises at t(k), DOUT sampled at t(k)+0.98T"
    puts $f "# k we waddr din re raddr dout(MSB..LSB)"
    set k 0
    foreach c $cycles {
        lassign $c we wa wd re ra ex
        set w -
        if {$ex ne "-"} {
            set w ""
            for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
                if {![dict exists $S s_${k}_$b]} { close $f; error "readwrite: no sample s_${k}_$b in the log" }
                set v [dict get $S s_${k}_$b]
                append w [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "x")}]
            }
        }
        puts $f [list $k $we $wa [expr {$wd eq "-" ? "-" : [format %X $wd]}] $re $ra $w]
        incr k
    }
    close $f
    file rename -force $path.tmp $path
}

# The worst DOUT edge of a list of edges {delay bit word rise|fall ?clk?} (delay
# after the cycle's CLK edge): the LATEST, the clock-to-out a user's STA must
# allow for (spec row R2, the Liberty's cell_rise / cell_fall re-measure).
# dir rise|fall: the edges of that direction only; "": every edge. On a tie
# the first in the list. -> {delay bit word}; {"" -1 -1} without an edge (no
# figure: never 0, which a <= limit would pass).
proc rw::latest_edge {edges {dir ""}} {
    set w {"" -1 -1}
    foreach e $edges {
        lassign $e dl b wd d
        if {$dir ne "" && $d ne $dir} continue
        if {[lindex $w 0] eq "" || $dl > [lindex $w 0]} { set w [list $dl $b $wd] }
    }
    return $w
}
# The CLK 50 % time of the cycle of the worst edge (rw::latest_edge of every direction:
# the same edge, the first of a tie) of edges {delay bit word rise|fall clk} -> clk, ""
# without an edge
proc rw::worst_clk {edges} {
    set w [lindex [rw::latest_edge $edges] 0]
    if {$w eq ""} { return "" }
    foreach e $edges { if {[lindex $e 0] == $w} { return [lindex $e 4] } }
}
# seconds -> ns; "" (no edge) stays ""
proc rw::ns {t} { return [expr {$t eq "" ? "" : $t * 1e9}] }
# The earliest departure of DOUT from the old word, of a list of delays after
# the CLK edge: the SMALLEST, the output hold a user may count on (nothing
# downstream can rely on the old word longer). 1.0 (s) without one.
proc rw::earliest_change {delays} { return [tcl::mathfunc::min 1.0 {*}$delays] }

proc rw::mean {l} {
    if {![llength $l]} { error "readwrite: no cycle of this kind in the patterns (energy)" }
    return [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
}
# first index with time >= t
proc rw::find {tl t} {
    set lo 0; set hi [expr {[llength $tl] - 1}]
    if {[lindex $tl $hi] < $t} { return $hi }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $tl $mid] < $t} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}
proc rw::integ {tl vl ia ib} {
    set s 0.0
    for {set i $ia} {$i < $ib} {incr i} {
        set s [expr {$s + 0.5 * ([lindex $vl $i] + [lindex $vl $i+1]) * ([lindex $tl $i+1] - [lindex $tl $i])}]
    }
    return $s
}

proc rw::main {argv} {
    variable period
    set form [rfb::form]
    # the TAF pattern (tests/cases/rf/<org>/taf.pat, taf/loader.tcl) is written
    # and read back bit for bit beside the usual patterns: at every corner in
    # the full form (both views); in the short form on the schematic view at
    # tt inside the whole-array test (short_taf.pat: the short pattern with
    # the TAF word's data in the words that hold it, W + 3 cycles instead of
    # 'short taf', W + 3 + W_taf + 1: the CI budget). -patterns "": by the
    # form and corner (rw::corner_patterns, the header).
    set o [rfb::opts $argv [dict create -view schematic -corners {tt ss ff} -params {} \
        -patterns "" -period {} -cl 10e-15 -tmax auto -out default -tag "" -record 1 -leak auto]]
    set rw::record [dict get $o -record]
    dict set o -period [dict merge $period [dict get $o -period]]
    set p [rf::params {*}[dict get $o -params]]
    set view [dict get $o -view]
    set tag [dict get $o -tag]
    if {$tag eq ""} { set tag readwrite_$view }
    set dir [file join [rfb::builddir $p] $tag]
    file mkdir $dir
    set n [dict get $p name]
    set recs {}; set rows {}; set bad {}; set notes {}
    foreach c [dict get $o -corners] {
        set r [rw::run_corner $p $o $c $dir]
        foreach e [dict get $r errors] { puts "  $c: $e" }
        set ebits [dict get $r error_bits]
        set r [dict remove $r errors error_bits]
        set leak_per_bit_pA ""; set leak_extra_pA {}
        dict with r {}
        if {$clk_to_out_ns eq ""} { error "$c: no read moved DOUT across VDD/2: no clock-to-out (R2) in this run" }
        puts [format "%-3s %-10s T=%.2f ns  patterns %s  bit errors %d of %d  clk_to_out %.3f ns (bit %d, word %d)  leakage %s pA/bit  E_write %.1f fJ  E_read %.1f fJ  E_idle %.1f fJ  (sim %d s)" \
            $c $view $period_ns $patterns $bit_errors $bits_compared $clk_to_out_ns $worst_bit $worst_word \
            [expr {$leak_per_bit_pA eq "" ? "not measured" : [format %.2f $leak_per_bit_pA]}] $e_write_fJ $e_read_fJ $e_idle_fJ $sim_s]
        set src benches/rf/readwrite.tcl
        # R1: the least and the greatest voltage of the block's VDD pin over the transient
        lappend recs [list $n supply $view $c $supply_min_V V "$src least V(VDD pin) over the run"]
        lappend recs [list $n supply $view $c $supply_max_V V "$src greatest V(VDD pin) over the run"]
        lappend recs [list $n pattern_bit_errors $view $c $bit_errors count $src]
        lappend recs [list $n clk_to_out $view $c [format %.4f $clk_to_out_ns] ns $src]
        set st [expr {$leak_state eq $c ? "" : " (DC, state of the $leak_state transient of the whole pattern)"}]
        if {$leak_per_bit_pA ne ""} {
            lappend recs [list $n leakage_per_bit $view $c [format %.3f $leak_per_bit_pA] pA $src$st]
        }
        dict for {lc lv} $leak_extra_pA {
            set sn [expr {$leak_state eq $c ? $c : $leak_state}]
            lappend recs [list $n leakage_per_bit $view $lc [format %.3f $lv] pA "$src (DC, state of the $sn transient)"]
            puts [format "%-3s %-10s leakage %.2f pA/bit (DC operating point of the %s state)" $lc $view $lv $sn]
        }
        if {$c eq "tt"} {
            lappend recs [list $n write_energy $view $c [format %.1f $e_write_fJ] fJ $src]
            lappend recs [list $n read_energy $view $c [format %.1f $e_read_fJ] fJ $src]
        }
        lappend rows $r
        lappend notes "$c $patterns[expr {$leak_state ni [list $c -] ? " (standby leakage: state of the $leak_state run of the whole pattern)" : ""}]"
        if {$bit_errors} { lappend bad "$c: $bit_errors bit errors, in bits [join $ebits ,]" }
    }
    # one column per figure of any corner ("-" where a corner has none)
    set keys {}
    foreach r $rows { foreach k [dict keys $r] { if {$k ni $keys} { lappend keys $k } } }
    set f [open [file join $dir results.tsv].tmp w]
    puts $f "# patterns: [join $notes {; }] (FORM=$form)"
    puts $f [join $keys \t]
    foreach r $rows { puts $f [join [lmap k $keys { expr {[dict exists $r $k] ? [dict get $r $k] : "-"} }] \t] }
    close $f
    file rename -force [file join $dir results.tsv].tmp [file join $dir results.tsv]
    if {[llength $bad]} { error "pattern test failed: [join $bad {; }]" }
    set out [dict get $o -out]
    if {$out eq "default"} { set out [file join $::cetaf_root build spec meas $n.readwrite.$view.tsv] }
    if {$out ne ""} { meas::write $out $recs; puts "wrote $out" }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "readwrite.tcl"} {
    if {[catch {rw::main $::argv} err]} { puts stderr "readwrite: $err"; exit 1 }
}
