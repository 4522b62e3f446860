# benches/rf/liberty.tcl -- characterisation of the register file for its
# Liberty views (cells/rf/liberty.tcl writes them), by ngspice on the
# EXTRACTED netlist (build/rf/<name>/ext/<name>.spice), one corner at a time.
#
#   tclsh benches/rf/liberty.tcl ?-params {..}? ?-corners "tt ss ff"?
#        ?-what "ref power cq caps period mpwh mpwl ws wh ds dh wes weh rs rh res reh"?
#
# Each item writes build/rf/<name>/liberty/<corner>/<item>.tsv (key, value);
# FORM=full runs the whole grid (the committed Liberty), FORM=short the same
# code with the short counts (CI re-measure, benches/rf/lib_check.tcl).
#
#   ref   one transient at the middle CLK slew, every DOUT at the middle load:
#         the CLK->DOUT delay and transition of every bit, rising and falling
#         (word A = 0101.. read after word B = 1010.. and back: every bit moves,
#         next to neighbours that move the other way, the slowest case of the
#         pattern test), and the DOUT hold (first departure from the old word).
#   power the same point, longer cycle list: energy of a write (every bit of
#         the word flips), a read (every DOUT moves), both, an idle cycle;
#         standby leakage (DC operating point in the state the run left,
#         rw::leakage).
#   cq    'ref', then per CLK slew one transient with a different load on every DOUT bit
#         (loads round robin over the bits, more runs if bits < loads). Table
#         entry (slew S, load L) = worst bit of 'ref' + the mean shift of the
#         bits that carried L against their own 'ref' figure: the load acts on
#         the output driver alone, which is the same in every column. The
#         spread of that shift between bits is recorded (cq_resid_ps).
#   caps  input pin capacitance: every input pin ramped up and down in turn
#         (CLK low, WE = RE = 0, latches transparent), charge from its source
#         over the edge and the settling after it / VDD, rising and falling.
#   period, mpwh, mpwl, ws .. reh  benches/rf/timing.tcl bisections
#         (tm::measure): minimum period and pulse widths at the bench's CLK
#         edge; setup and hold at each CLK slew of lc::cons_slews (constraint
#         tables over the CLK transition), data edges fixed (lc::data_tr).
# Slews are 20-80 % (the kit's standard cells: slew_derate_from_library 1);
# a ramp of slew s takes s/0.6 from 0 to 100 %.
source [file join [file dirname [file normalize [info script]]] timing.tcl]
namespace eval lc {
    # CLK transition (ns, 20-80 %) and DOUT load (pF) axes of the NLDM tables
    variable slews {0.01 0.03 0.06 0.12 0.2 0.35 0.5}
    variable loads {0.001 0.004 0.01 0.02 0.04 0.08}
    variable mid_slew 3
    variable mid_load 2
    # CLK slews (indices) of the setup/hold tables, full and short form
    variable cons_slews {full {0 6} short {0}}
    # data/address/enable edges: 0-100 % ramp 50 ps (20-80 % 30 ps)
    variable data_tr 50e-12
    # timestep limit of the CLK->DOUT runs (tests/cases: tmax 40 ps in the
    # pattern test; 10 ps here resolves the output edges)
    variable tmax 10e-12
    variable constraint_tests {ws wh ds dh wes weh rs rh res reh}
}

proc lc::ramp {slew_ns} { return [expr {$slew_ns * 1e-9 / 0.6}] }
proc lc::dir {p c} { return [file join [rfb::builddir $p] liberty $c] }

# write a key/value file whole (tmp + rename)
proc lc::write_kv {path kv note} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f "# $note (benches/rf/liberty.tcl, FORM=[rfb::form], [clock format [clock seconds] -format %Y-%m-%d -gmt 1])"
    dict for {k v} $kv { puts $f "$k\t$v" }
    close $f
    file rename -force $path.tmp $path
}
proc lc::read_kv {path} {
    set d {}
    foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lindex $r 1] }
    return $d
}

# the characterisation cycles: words A, B (every address bit differs), data
# X = 0101.., NX = 1010..; samples = the read-only cycles whose DOUT moves
proc lc::cycles {p kind} {
    lassign [tm::words $p] A B X NX
    if {$kind eq "ref"} {
        set c {{0 - - 0 - -} {1 A NX 0 - -} {1 B X 1 A NX} {1 A X 1 B X} {1 B NX 0 - -}
               {0 - - 1 A X} {0 - - 1 B NX} {0 - - 1 A X} {0 - - 0 - -}}
        set s {6 7}
    } else {
        set c {{1 A X 0 - -} {1 B NX 1 A X} {0 - - 1 B NX} {0 - - 1 A X}}
        set s {2 3}
    }
    return [list [tm::subst $c $p] $s]
}

# one CLK->DOUT transient (rw::simulate: every read checked bit for bit)
# -> {rw-result waves times}
proc lc::run {p c dir kind slew cls tag leak} {
    variable data_tr; variable tmax
    lassign [lc::cycles $p $kind] cyc
    set T [dict get $rw::period $c]
    set keep $rfb::deck_override
    set rfb::deck_override [dict create -trclk [lc::ramp $slew] -tr $data_tr]
    set rc [catch {rw::simulate $p extracted $c $dir $cyc $T {} $tag $cls $tmax $leak} r]
    set rfb::deck_override $keep
    if {$rc} { error $r }
    if {[dict get $r bit_errors]} {
        error "liberty: $kind run at CLK slew $slew ns, corner $c: [dict get $r bit_errors] bit errors ([dict get $r errors])"
    }
    set bits [dict get $p bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves [file join $dir waves_$tag.txt] $names]
    set times {}
    set t0 [expr {1.5e-9 + 0.45 * $T}]
    for {set k 0} {$k < [llength $cyc]} {incr k} { lappend times [expr {$t0 + $k * $T}] }
    return [list $r $W $times]
}

# edges of every bit in the sample cycles: dict {rise|fall} -> bit -> {delay_ns trans_ns}
# (the worst of that bit's edges of that direction)
proc lc::edges {W times samples bits vdd T} {
    set tl [dict get $W time]
    set E {}
    foreach k $samples {
        set tk [lindex $times $k]
        set ia [rw::find $tl $tk]; set ib [rw::find $tl [expr {$tk + 0.98 * $T}]]
        set tt [lrange $tl $ia $ib]
        for {set b 0} {$b < $bits} {incr b} {
            set vl [lrange [dict get $W dout$b] $ia $ib]
            set v0 [lindex $vl 0]; set v1 [lindex $vl end]
            if {$v0 < $vdd / 2 && $v1 > $vdd / 2} { set d rise } elseif {$v0 > $vdd / 2 && $v1 < $vdd / 2} { set d fall } else {
                error "liberty: DOUT\[$b\] does not change in sample cycle $k ($v0 -> $v1 V)"
            }
            set ta [lindex $tt 0]; set tb [lindex $tt end]
            set t50 [rfb::last_cross $tt $vl [expr {0.5 * $vdd}] $ta $tb]
            set t20 [rfb::last_cross $tt $vl [expr {0.2 * $vdd}] $ta $tb]
            set t80 [rfb::last_cross $tt $vl [expr {0.8 * $vdd}] $ta $tb]
            set dl [expr {($t50 - $tk) * 1e9}]
            set tr [expr {abs($t80 - $t20) * 1e9}]
            set e [list $dl $tr]
            if {[dict exists $E $d $b]} { set e [lc::worst_edge $e [dict get $E $d $b]] }
            dict set E $d $b $e
        }
    }
    return $E
}

# The worst of two edges of one bit and direction, each {delay_ns trans_ns}:
# the LARGER delay and the LARGER transition, each on its own (the table
# entry must cover the slowest edge a user's STA can meet, and the slower
# transition is the one that loads the next input longest).
proc lc::worst_edge {a b} {
    lassign $a da ta; lassign $b db tb
    return [list [expr {max($da, $db)}] [expr {max($ta, $tb)}]]
}

# The worst bit of direction d (rise|fall) of lc::edges' dict: {delay trans},
# the LARGEST of each over bits 0 .. bits-1 (the Liberty's cell_rise /
# cell_fall and transitions are the worst bit's: STA must see the slowest
# DOUT). 0 0 without a bit.
proc lc::worst_bit {E d bits} {
    set wd 0; set wt 0
    for {set b 0} {$b < $bits} {incr b} {
        lassign [dict get $E $d $b] dl tr
        set wd [expr {max($wd, $dl)}]; set wt [expr {max($wt, $tr)}]
    }
    return [list $wd $wt]
}

# The spread of the load shift between bits (cq_resid_ps, reported with the
# tables): over lists of shifts, the LARGEST of (largest - smallest) of a
# list. The tables take the mean shift per load; the figure states how far
# any one bit may be from it, so the widest list counts. 0 without a list.
proc lc::max_spread {lists} {
    set r 0
    foreach sh $lists {
        set r [expr {max($r, [tcl::mathfunc::max {*}$sh] - [tcl::mathfunc::min {*}$sh])}]
    }
    return $r
}

# 'ref': middle slew, every bit at the middle load (the CI point)
proc lc::ref {p c} {
    variable slews; variable loads; variable mid_slew; variable mid_load
    set dir [file join [lc::dir $p $c] run_ref]; file mkdir $dir
    set bits [dict get $p bits]
    set vdd [sim::vdd $c]
    set T [dict get $rw::period $c]
    set S [lindex $slews $mid_slew]; set L [lindex $loads $mid_load]
    lassign [lc::cycles $p mixed] cyc samples
    lassign [lc::run $p $c $dir mixed $S [expr {$L * 1e-12}] ref 0] r W times
    set E [lc::edges $W $times $samples $bits $vdd $T]
    set kv [dict create corner $c vdd $vdd period_ns [expr {$T * 1e9}] slew_ns $S load_pF $L]
    foreach d {rise fall} {
        for {set b 0} {$b < $bits} {incr b} {
            lassign [dict get $E $d $b] dl tr
            dict set kv ${d}_delay/$b [format %.5f $dl]
            dict set kv ${d}_trans/$b [format %.5f $tr]
        }
        lassign [lc::worst_bit $E $d $bits] wd wt
        dict set kv cell_$d [format %.5f $wd]
        dict set kv ${d}_transition [format %.5f $wt]
    }
    dict set kv dout_hold_ns [format %.5f [dict get $r dout_hold_ns]]
    dict set kv sim_s [dict get $r sim_s]
    lc::write_kv [file join [lc::dir $p $c] ref.tsv] $kv "corner $c: CLK->DOUT at slew $S ns, load $L pF, every bit"
    puts [format "%-3s ref: CLK->DOUT rise %.4f fall %.4f ns, transition rise %.4f fall %.4f ns; DOUT hold %.3f ns (sim %d s)" \
        $c [dict get $kv cell_rise] [dict get $kv cell_fall] [dict get $kv rise_transition] [dict get $kv fall_transition] \
        [dict get $kv dout_hold_ns] [dict get $r sim_s]]
    return $kv
}

# 'power': energy of a write, a read, both, an idle cycle (middle slew and
# load); standby leakage in the state the run left
proc lc::power {p c} {
    variable slews; variable loads; variable mid_slew; variable mid_load
    set dir [file join [lc::dir $p $c] run_power]; file mkdir $dir
    set bits [dict get $p bits]
    set vdd [sim::vdd $c]
    set T [dict get $rw::period $c]
    set S [lindex $slews $mid_slew]; set L [lindex $loads $mid_load]
    lassign [lc::run $p $c $dir ref $S [expr {$L * 1e-12}] power 1] r W times
    # energy per cycle from VDD, the DOUT loads' charge taken out (C V^2 for
    # each rising DOUT: Liberty counts the load separately)
    set tl [dict get $W time]; set iv [dict get $W ivdd]
    set ecyc {}
    foreach tk $times {
        set ia [rw::find $tl [expr {$tk - 0.01 * $T}]]
        set ie [rw::find $tl [expr {$tk + 0.99 * $T}]]
        set e [expr {-$vdd * [rw::integ $tl $iv $ia $ie]}]
        set nrise 0
        for {set b 0} {$b < $bits} {incr b} {
            set vl [dict get $W dout$b]
            if {[rfb::at $tl $vl [lindex $tl $ia]] < $vdd / 2 && [rfb::at $tl $vl [lindex $tl $ie]] > $vdd / 2} { incr nrise }
        }
        lappend ecyc [expr {($e - $nrise * $L * 1e-12 * $vdd * $vdd) * 1e12}]
    }
    # cycles (lc::cycles ref): 3 both (A flips, DOUT moves), 4 write (B flips),
    # 6 7 read (every DOUT moves), 8 idle
    set kv [dict create corner $c vdd $vdd period_ns [expr {$T * 1e9}] slew_ns $S load_pF $L]
    dict set kv energy_both_pJ  [format %.5f [lindex $ecyc 3]]
    dict set kv energy_write_pJ [format %.5f [lindex $ecyc 4]]
    dict set kv energy_read_pJ  [format %.5f [expr {([lindex $ecyc 6] + [lindex $ecyc 7]) / 2}]]
    dict set kv energy_idle_pJ  [format %.5f [lindex $ecyc 8]]
    dict set kv leakage_uA [format %.6g [dict get $r ileak_uA]]
    dict set kv leakage_nW [format %.6g [expr {[dict get $r ileak_uA] * $vdd * 1e3}]]
    dict set kv sim_s [dict get $r sim_s]
    lc::write_kv [file join [lc::dir $p $c] power.tsv] $kv "corner $c: energy per cycle (DOUT load charge removed), standby leakage"
    puts [format "%-3s power: E write %.3f read %.3f both %.3f idle %.3f pJ; leakage %.4g uA (sim %d s)" \
        $c [dict get $kv energy_write_pJ] [dict get $kv energy_read_pJ] [dict get $kv energy_both_pJ] [dict get $kv energy_idle_pJ] \
        [dict get $kv leakage_uA] [dict get $r sim_s]]
    return $kv
}

# 'cq': the slew x load tables ('ref' first, it gives the per-bit figures)
proc lc::cq {p c} {
    variable slews; variable loads
    set ref [lc::ref $p $c]
    set dir [file join [lc::dir $p $c] run_cq]; file mkdir $dir
    set bits [dict get $p bits]
    set vdd [sim::vdd $c]
    set T [dict get $rw::period $c]
    set nL [llength $loads]
    set nruns [expr {($nL + $bits - 1) / $bits}]
    lassign [lc::cycles $p mixed] cyc samples
    set kv [dict create slews $slews loads $loads]
    set shl {}
    set si 0
    foreach S $slews {
        # shift per (direction, quantity, load) over the bits that carried it
        set D {}
        for {set r 0} {$r < $nruns} {incr r} {
            set cls {}; set li {}
            for {set b 0} {$b < $bits} {incr b} {
                set l [expr {($r * $bits + $b) % $nL}]
                lappend li $l; lappend cls [expr {[lindex $loads $l] * 1e-12}]
            }
            lassign [lc::run $p $c $dir mixed $S $cls cq_${si}_$r 0] rr W times
            set E [lc::edges $W $times $samples $bits $vdd $T]
            for {set b 0} {$b < $bits} {incr b} {
                foreach d {rise fall} {
                    lassign [dict get $E $d $b] dl tr
                    dict lappend D $d/delay/[lindex $li $b] [expr {$dl - [dict get $ref ${d}_delay/$b]}]
                    dict lappend D $d/trans/[lindex $li $b] [expr {$tr - [dict get $ref ${d}_trans/$b]}]
                }
            }
            puts [format "%-3s cq: slew %.3f ns run %d done (sim %d s)" $c $S $r [dict get $rr sim_s]]
        }
        foreach d {rise fall} {
            set rowd {}; set rowt {}
            for {set l 0} {$l < $nL} {incr l} {
                set sh [dict get $D $d/delay/$l]
                lappend shl $sh
                lappend rowd [format %.5f [expr {[dict get $ref cell_$d] + [tcl::mathop::+ {*}$sh] / [llength $sh]}]]
                set sh [dict get $D $d/trans/$l]
                lappend rowt [format %.5f [expr {[dict get $ref ${d}_transition] + [tcl::mathop::+ {*}$sh] / [llength $sh]}]]
            }
            dict set kv cell_$d/$si $rowd
            dict set kv ${d}_transition/$si $rowt
        }
        incr si
    }
    dict set kv cq_resid_ps [format %.2f [expr {[lc::max_spread $shl] * 1e3}]]
    lc::write_kv [file join [lc::dir $p $c] cq.tsv] $kv "corner $c: CLK->DOUT tables, rows = CLK slew (ns), columns = load (pF)"
    puts "$c cq: tables written; largest spread of the load shift between bits [dict get $kv cq_resid_ps] ps"
}

# 'caps': input pin capacitance, every input in turn
proc lc::caps {p c} {
    variable data_tr
    set dir [file join [lc::dir $p $c] caps]; file mkdir $dir
    set dut [rfb::dut extracted $p $dir]
    lassign $dut path sub pins
    if {[file normalize [file dirname $path]] ne [file normalize $dir]} { file copy -force $path $dir }
    set vdd [sim::vdd $c]
    set ins {}
    foreach pin $pins { if {$pin ni {VDD VSS} && ![string match DOUT* $pin]} { lappend ins $pin } }
    set dt 0.8e-9; set t1 1.5e-9
    set d "* input pin capacitance [dict get $p name], corner $c\n[sim::header $c].options klu\n.include [file tail $path]\n"
    append d "Vdd vdd 0 PWL(0 0 0.5n $vdd)\n"
    set i 0
    foreach pin $ins {
        set nd [rfb::node $pin]
        set tu [expr {$t1 + $i * $dt}]; set td [expr {$tu + $dt / 2}]
        append d [format "V%s %s 0 PWL(0 0 %.12g 0 %.12g %s %.12g %s %.12g 0)\n" $nd $nd \
            [expr {$tu - $data_tr / 2}] [expr {$tu + $data_tr / 2}] $vdd [expr {$td - $data_tr / 2}] $vdd [expr {$td + $data_tr / 2}]]
        incr i
    }
    set nodes {}
    foreach pin $pins { lappend nodes [rfb::node $pin] }
    append d "XDUT [join $nodes] $sub\n"
    set bits [dict get $p bits]
    for {set b 0} {$b < $bits} {incr b} { append d "CL$b dout$b 0 10f\n" }
    set tend [expr {$t1 + [llength $ins] * $dt}]
    append d ".control\ntran 5p [format %.12g $tend] 0 10p uic\n"
    set i 0
    foreach pin $ins {
        set nd [rfb::node $pin]
        set tu [expr {$t1 + $i * $dt}]; set td [expr {$tu + $dt / 2}]
        foreach e {u d} t0 [list $tu $td] {
            append d [format "meas tran q%s_%d INTEG i(v%s) FROM=%.12g TO=%.12g\n" $e $i $nd [expr {$t0 - $data_tr}] [expr {$t0 + $dt / 2 - $data_tr}]]
        }
        incr i
    }
    append d "quit\n.endc\n.end\n"
    set dk [file join $dir caps.cir]
    set f [open $dk w]; puts $f $d; close $f
    set t0 [clock seconds]
    set log [sim::run $dk]
    set kv [dict create corner $c slew_ns [expr {$data_tr * 0.6 * 1e9}]]
    set i 0
    set msg {}
    foreach pin $ins {
        # charge delivered by the source: -integral of its current
        set cu [expr {-[sim::value $log qu_$i] / $vdd * 1e12}]
        set cd [expr {[sim::value $log qd_$i] / $vdd * 1e12}]
        if {$cu <= 0 || $cd <= 0} { error "liberty caps: pin $pin gave a non-positive charge ($cu / $cd pF)" }
        dict set kv rise/$pin [format %.6f $cu]
        dict set kv fall/$pin [format %.6f $cd]
        lappend msg [format "%s %.2f/%.2f" $pin [expr {$cu * 1e3}] [expr {$cd * 1e3}]]
        incr i
    }
    lc::write_kv [file join [lc::dir $p $c] caps.tsv] $kv "corner $c: input pin capacitance (pF), rising / falling edge"
    puts "$c caps (fF, rise/fall): [join $msg {, }] (sim [expr {[clock seconds] - $t0}] s)"
}

# the last bisection's bracket (tm::bracket): {failing passing} trial points, ns
proc lc::bracket {} {
    return [lmap x $tm::bracket {expr {$x eq "" ? "-" : [format %.4f [expr {$x * 1e9}]]}}]
}

# The CLK->DOUT reference of the minimum-period and pulse-width trials (tm::arc_ref):
# this characterisation's own 'ref' point (ref.tsv of the corner, item ref or cq run
# first), which is the tables' entry at the middle CLK slew and load: it must be the
# trials' CLK transition (tm::clk_slew) and DOUT load (tm::trial_load).
proc lc::arc_ref {p c} {
    set path [file join [lc::dir $p $c] ref.tsv]
    if {![file exists $path]} { error "liberty: $path missing: the minimum period and pulse widths need the CLK->DOUT reference (run -what ref first)" }
    set d [lc::read_kv $path]
    foreach k {slew_ns load_pF cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $d $k]} { error "liberty: $path has no $k" }
    }
    if {abs([dict get $d slew_ns] - $tm::clk_slew) > 1e-9 || abs([dict get $d load_pF] - $tm::trial_load * 1e12) > 1e-9} {
        error "liberty: the reference point of $path (CLK [dict get $d slew_ns] ns, [dict get $d load_pF] pF) is not the trials' (CLK $tm::clk_slew ns, [expr {$tm::trial_load * 1e12}] pF)"
    }
    set r [dict create lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8]
    foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set r $k [dict get $d $k] }
    return $r
}

# timing.tcl bisections: period, pulse widths with CLK at tm::clk_slew and the
# arc term against this characterisation's 'ref' point (lc::arc_ref); setup/hold
# per CLK slew of lc::cons_slews
proc lc::timing {p c what} {
    variable slews; variable cons_slews; variable data_tr
    set dir [file join [lc::dir $p $c] $what]; file mkdir $dir
    set form [rfb::form]
    set res [expr {$form eq "full" ? 20e-12 : 100e-12}]
    set T [dict get $rw::period $c]
    set kv [dict create corner $c resolution_ns [expr {$res * 1e9}] period_ns [expr {$T * 1e9}] data_slew_ns [expr {$data_tr * 0.6e9}]]
    set keep $rfb::deck_override
    set t0 [clock seconds]
    if {$what in {period mpwh mpwl}} {
        set rfb::deck_override [dict create -tr $data_tr]
        set tm::arc_ref [lc::arc_ref $p $c]
        # every trial's verdict and arcs, in order (the record of the figure)
        set trials {}
        set fn0 [lindex [tm::trial_fn $p extracted $c $dir $what $T] 0]
        set logged [list apply {{fn0 t} {
            set ok [{*}$fn0 $t]
            set a $::tm::last_arcs
            if {$a eq ""} {
                set f "bit errors [dict get $::tm::last bit_errors]"
            } else {
                set f [format "rise %.4f/%.4f fall %.4f/%.4f" \
                    [dict get $a cell_rise] [dict get $a rise_transition] [dict get $a cell_fall] [dict get $a fall_transition]]
            }
            lappend ::lc::trials [list [format %.4f [expr {$t * 1e9}]] [expr {$ok ? "pass" : "fail"}] $f]
            return $ok
        }} $fn0]
        set ::lc::trials {}
        # the windows in turn (tm::windows): the next only when the figure is outside
        foreach w [tm::windows $what $T] {
            lassign [tm::bisect $logged {*}$w $res] rel val
            if {$rel eq "="} break
        }
        dict set kv clk_slew_ns $tm::clk_slew
        dict set kv load_pF [expr {$tm::trial_load * 1e12}]
        dict set kv patterns [tm::clk_patterns $what]
        dict set kv arc_tol $tm::arc_tol
        dict set kv arc_terms $tm::arc_terms
        if {[info exists ::lc::terms_why]} { dict set kv arc_terms_why $::lc::terms_why }
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set kv ref_$k [dict get $tm::arc_ref $k] }
        set i 0
        foreach tr $::lc::trials { dict set kv trial/$i [join $tr { / }]; incr i }
        dict set kv value [list $rel [format %.4f [expr {$val * 1e9}]]]
        dict set kv bracket_ns [lc::bracket]
        puts [format "%-3s %-6s %s %.3f ns (%d s)" $c $what $rel [expr {$val * 1e9}] [expr {[clock seconds] - $t0}]]
    } else {
        set prev ""
        set idx [dict get $cons_slews $form]
        dict set kv slew_index $idx
        foreach si $idx {
            set S [lindex $slews $si]
            set rfb::deck_override [dict create -trclk [lc::ramp $S] -tr $data_tr]
            # first slew: the usual range, then a wider one; later slews: a
            # window around the last figure first
            if {$prev eq ""} { set wins {{-0.6e-9 0.68e-9} {-1.0e-9 1.5e-9}} } else {
                set wins [list [list [expr {$prev - 0.24e-9}] [expr {$prev + 0.24e-9}]] {-1.0e-9 1.5e-9}]
            }
            set rc [catch {
                foreach w $wins {
                    lassign [tm::measure $p extracted $c $dir $what $T $res {*}$w] rel val
                    if {$rel eq "="} break
                }
            } err]
            if {$rc} { set rfb::deck_override $keep; error $err }
            if {$rel ne "="} {
                set rfb::deck_override $keep
                error "liberty: $what at corner $c, CLK slew $S ns: outside the search window ($rel [expr {$val * 1e9}] ns)"
            }
            set prev $val
            dict set kv value/$si [format %.4f [expr {$val * 1e9}]]
            dict set kv bracket/$si [lc::bracket]
            puts [format "%-3s %-4s CLK slew %.3f ns: %.3f ns (%d s)" $c $what $S [expr {$val * 1e9}] [expr {[clock seconds] - $t0}]]
        }
    }
    set rfb::deck_override $keep
    lc::write_kv [file join [lc::dir $p $c] $what.tsv] $kv "corner $c: $what by bisection (benches/rf/timing.tcl)"
}

proc lc::main {argv} {
    variable constraint_tests
    set o [rfb::opts $argv [dict create -params {} -corners {tt ss ff} \
        -what [concat ref power cq caps period mpwh mpwl $constraint_tests] -terms "" -why ""]]
    # -terms: the arcs the minimum-period and pulse-width trials judge, when not all four
    # (tm::arc_terms); -why is then required and goes into the record
    if {[dict get $o -terms] ne ""} {
        if {[string trim [dict get $o -why]] eq ""} { error "option '-terms' needs '-why' (the reason, written into the record)" }
        foreach k [dict get $o -terms] {
            if {$k ni {cell_rise cell_fall rise_transition fall_transition}} { error "option '-terms': '$k' not allowed (cell_rise, cell_fall, rise_transition, fall_transition)" }
        }
        set tm::arc_terms [dict get $o -terms]
        set ::lc::terms_why [dict get $o -why]
    }
    set p [rf::params {*}[dict get $o -params]]
    foreach c [dict get $o -corners] {
        foreach w [dict get $o -what] {
            switch -- $w {
                ref  { lc::ref $p $c }
                power { lc::power $p $c }
                cq   { lc::cq $p $c }
                caps { lc::caps $p $c }
                default {
                    if {$w ni [concat period mpwh mpwl $constraint_tests]} {
                        error "option '-what': unknown item '$w' (ref power cq caps period mpwh mpwl [join $constraint_tests { }])"
                    }
                    lc::timing $p $c $w
                }
            }
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "liberty.tcl"} {
    if {[catch {lc::main $::argv} err]} { puts stderr "liberty: $err"; exit 1 }
}
