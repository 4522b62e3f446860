# benches/rf/fast.tcl -- the characteriser's bisections (benches/rf/timing.tcl,
# tm::bisect over tm::trial decks, judged bit for bit as tm::pass judges them)
# run in less CPU, with the same decks, the same samples and the same verdict:
#
#  1. Shared prefix. Every trial of one bisection is the same deck up to the
#     first moment at which two of its trials differ (fc::first_diff over the
#     decks at both ends and the middle of the window). That part is simulated
#     once: a prefix transient to t_s, which writes every node voltage there
#     (ngspice wrnodev). t_s lies where nothing moves (fc::quiet_start): no
#     clock or input ramp under way, the last one at least 0.3 ns before (a
#     start inside the 0.83 ns CLK ramp of the slowest CLK slew moved a DIN
#     setup figure of the extracted rf8x32 at tt by 45 ps).
#  2. One session per bisection. ngspice reads the circuit once (ngspice -p),
#     with those voltages as initial conditions (.ic: each trial's operating
#     point holds every stored node at its value), and runs
#     each trial from t_s: the sources of the trial's deck, shifted by t_s,
#     replace the session's with 'alter', and the transient stops just after
#     the trial's last DOUT sample (the stretch after it cannot change the
#     verdict). Nothing is parsed twice (the extracted rf8x32 spends ~10 s of
#     a 64 s trial reading and expanding its netlist).
#  For the minimum period and pulse widths every source moves with the period,
#  so t_s = 0 (no prefix): the session alone saves the parsing.
#
# Samples: the DOUT bits of every cycle whose expectation is given, at
# t(k) + 0.98 T, above 0.8 VDD for a 1 and below 0.2 VDD for a 0 (rw::simulate).
# Fidelity of a start from the stored voltages: on the extracted rf8x32 at tt
# (ds trial), every CLK and DOUT 50 % crossing after t_s within 5 ps of the
# whole transient (this machine, 2026-12-17, ngspice 45).
source [file join [file dirname [file normalize [info script]]] timing.tcl]
namespace eval fc {
    # the prefix ends this much before the first ramp after it (s), and at
    # least 'quiet' after the last ramp before it (fc::quiet_start)
    variable margin 0.1e-9
    variable quiet 0.3e-9
    # a session that prints nothing for this long is hung (a guard, never a verdict)
    variable hang_s 14400
    # statistics of the last runs: trials, simulated seconds (s of circuit time)
    variable stats [dict create trials 0 sim_ns 0.0 sessions 0 iterations 0]
}

# SPICE number (with the scale suffixes rfb::deck and sim::header write)
proc fc::num {s} {
    if {[string is double -strict $s]} { return $s }
    if {[regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m)$} $s -> v u]} {
        return [expr {$v * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $u]]}]
    }
    error "fast: '$s' is not a number"
}

# the PWL sources of a deck: dict name -> {node points}, points {t v t v ...}
proc fc::sources {deck} {
    set S {}
    foreach line [split $deck \n] {
        if {[regexp {^V(\S+)\s+(\S+)\s+0\s+PWL\((.*)\)\s*$} $line -> n node pts]} {
            dict set S $n [list $node [lmap x $pts {fc::num $x}]]
        }
    }
    if {![dict size $S]} { error "fast: the deck has no PWL source" }
    return $S
}

# value of a PWL waveform at t (held before the first and after the last point)
proc fc::at {pts t} {
    set n [llength $pts]
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    for {set i 2} {$i < $n} {incr i 2} {
        set t1 [lindex $pts $i]
        if {$t <= $t1} {
            set t0 [lindex $pts $i-2]; set v0 [lindex $pts $i-1]; set v1 [lindex $pts $i+1]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $pts end]
}

# The first moment two decks' sources differ: the last point of the union of
# both waveforms' breakpoints before the first point at which their values
# differ (both are linear between breakpoints). "" if they never differ.
proc fc::diff_at {pa pb} {
    set ts [lsort -real -unique [concat [lmap {t v} $pa {set t}] [lmap {t v} $pb {set t}]]]
    set last 0.0
    foreach t $ts {
        if {abs([fc::at $pa $t] - [fc::at $pb $t]) > 1e-9} { return $last }
        set last $t
    }
    return ""
}

# earliest difference among the decks (same sources in each): t or ""
proc fc::first_diff {decks} {
    set S0 [fc::sources [lindex $decks 0]]
    set first ""
    foreach d [lrange $decks 1 end] {
        set S [fc::sources $d]
        if {[lsort [dict keys $S]] ne [lsort [dict keys $S0]]} { error "fast: the trial decks have different sources" }
        dict for {n v} $S0 {
            set t [fc::diff_at [lindex $v 1] [lindex [dict get $S $n] 1]]
            if {$t ne "" && ($first eq "" || $t < $first)} { set first $t }
        }
    }
    return $first
}

# The start of the trials: the latest moment before 'first' at which no source
# of the deck has been moving for at least 'quiet' seconds (the circuit settled
# after the last input or clock edge, none under way): the end of the last gap
# of at least quiet + margin between the sources' ramps, minus margin.
# 0 when there is none after the supply came up.
proc fc::quiet_start {deck first quiet margin} {
    set R {}
    dict for {n v} [fc::sources $deck] {
        set pts [lindex $v 1]
        for {set i 2} {$i < [llength $pts]} {incr i 2} {
            set ta [lindex $pts $i-2]; set tb [lindex $pts $i]
            if {[lindex $pts $i-1] != [lindex $pts $i+1]} { lappend R [list $ta $tb] }
        }
    }
    set R [lsort -real -index 0 $R]
    # the latest ramp start s at or before first with no ramp in [s - quiet - margin, s)
    set starts [lsort -real -unique [concat [lmap r $R {lindex $r 0}] [list $first]]]
    foreach s [lreverse $starts] {
        if {$s > $first} continue
        set lo [expr {$s - $quiet - $margin}]
        set busy 0
        foreach r $R { if {[lindex $r 1] > $lo && [lindex $r 0] < $s} { set busy 1; break } }
        if {!$busy} { return [expr {max(0.0, $s - $margin)}] }
    }
    return 0.0
}

# a waveform seen from ts: value at ts at time 0, later points shifted
proc fc::shift {pts ts} {
    if {$ts <= 0} { return $pts }
    set out [list 0 [fc::at $pts $ts]]
    foreach {t v} $pts { if {$t > $ts} { lappend out [expr {$t - $ts}] $v } }
    return $out
}

proc fc::fmt {pts} { return [join [lmap x $pts {format %.12g $x}] " "] }

# the netlist part of a deck (everything before .control), its PWL sources
# shifted by ts; extra: cards added before .end
proc fc::netlist {deck ts extra} {
    set out {}
    foreach line [split $deck \n] {
        if {[string match .control* $line]} break
        if {[regexp {^V(\S+)\s+(\S+)\s+0\s+PWL\((.*)\)\s*$} $line -> n node pts]} {
            set line "V$n $node 0 PWL([fc::fmt [fc::shift [lmap x $pts {fc::num $x}] $ts]])"
        }
        lappend out $line
    }
    return "[join $out \n]\n$extra.end\n"
}

# the checks of a cycle list: {name node time want} per DOUT bit of every cycle
# with an expectation, at t(k) + 0.98 T (rw::simulate's samples)
proc fc::checks {cycles times T bits} {
    set C {}
    set k 0
    foreach c $cycles tk $times {
        set ex [lindex $c 5]
        if {$ex ne "-"} {
            for {set b 0} {$b < $bits} {incr b} {
                lappend C [list s_${k}_$b dout$b [expr {$tk + 0.98 * $T}] [expr {($ex >> $b) & 1}]]
            }
        }
        incr k
    }
    return $C
}

# the deck of one trial, as rw::simulate builds it for tm::pass
# (load 10 fF, transient step limit 40 ps): {deck times vdd}
proc fc::deck {p dut c cycles T when} {
    set so [dict create -corner $c -period $T -setup 0.45 -tr 50e-12 \
        -cl 10e-15 -tail 0.5e-9 -step 20e-12 -tmax 40e-12 -when $when]
    return [rfb::deck $p $dut $cycles $so ""]
}

# .spiceinit beside a run, as sim::run writes it
proc fc::spiceinit {dir} {
    file copy -force [sim::spiceinit] [file join $dir .spiceinit]
    if {[info exists ::env(SIM_THREADS)] && [string is integer -strict $::env(SIM_THREADS)]} {
        set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=$::env(SIM_THREADS)"; close $f
    }
}

proc fc::write {path txt} { set f [open $path w]; puts -nonewline $f $txt; close $f }

# --- the session: ngspice -p, one command batch at a time -------------------
# open: {chan dir sources} with the circuit of 'net' read
proc fc::open_session {dir net} {
    variable hang_s
    fc::write [file join $dir session.cir] $net
    fc::spiceinit $dir
    set cmd [list sh -c "cd '$dir' && exec timeout $hang_s stdbuf -oL -eL ngspice -p session.cir 2>&1"]
    set ch [open |$cmd r+]
    fconfigure $ch -buffering line -translation lf
    set S [dict create chan $ch dir $dir log [open [file join $dir session.log] w]]
    fc::send $S "echo session open"
    return $S
}

# send commands; read up to the marker; fail on any ngspice error
proc fc::send {S cmds} {
    set ch [dict get $S chan]; set lg [dict get $S log]
    puts $ch $cmds
    puts $ch "echo @@END@@"
    flush $ch
    set out {}
    while {1} {
        if {[gets $ch line] < 0} {
            puts $lg [join $out \n]; flush $lg
            error "fast: ngspice session ended unexpectedly ([dict get $S dir]/session.log)"
        }
        if {[string trim $line] eq "@@END@@"} break
        lappend out $line
    }
    set txt [join $out \n]
    puts $lg $txt; flush $lg
    foreach pat {{Could not find} {[Ee]rror[: ]} {ERROR \*\*} {not read successfully} {simulation interrupted} {Timestep too small} {no such vector} {not found} {failed}} {
        if {[regexp -line "^.*$pat.*\$" $txt line]} {
            error "fast: ngspice failed ([dict get $S dir]/session.log): $line"
        }
    }
    return $txt
}

proc fc::close_session {S} {
    set ch [dict get $S chan]
    catch { puts $ch quit; flush $ch }
    catch { close $ch }
    close [dict get $S log]
}

# One trial in the session: its deck's sources replace the session's
# (shifted by ts), the transient runs from ts to the last sample; -> bit errors
proc fc::trial {sessvar deck times cycles T bits vdd} {
    upvar 1 $sessvar S
    variable stats
    set ts [dict get $S ts]
    set cur [dict get $S sources]
    set cmds {}
    dict for {n v} [fc::sources $deck] {
        set pts [fc::shift [lindex $v 1] $ts]
        set old [lindex [dict get $cur $n] 1]
        if {$pts ne $old} {
            if {[llength $pts] != [llength $old]} {
                error "fast: source V$n has [llength $pts] PWL values in this trial, [llength $old] in the session"
            }
            lappend cmds "alter @v[string tolower $n]\[pwl\] = \[ [fc::fmt $pts] \]"
            dict set cur $n [list [lindex $v 0] $pts]
        }
    }
    dict set S sources $cur
    set C [fc::checks $cycles $times $T $bits]
    if {![llength $C]} { error "fast: the trial checks no DOUT bit" }
    set tend [expr {[tcl::mathfunc::max {*}[lmap x $C {lindex $x 2}]] - $ts + 0.05e-9}]
    # from the stored voltages: an operating point with every stored node held at its
    # value (.ic without uic) makes the devices' internal nodes agree with them; 'uic'
    # (internal nodes from 0 V) moved a DIN setup figure of the extracted rf8x32 at ss
    # by 65 ps. From the power-up (ts = 0): uic, as the whole deck.
    lappend cmds [format "tran 20p %.12g 0 40p%s" $tend [expr {$ts > 0 ? "" : " uic"}]]
    lappend cmds "rusage totiter"
    foreach x $C {
        lassign $x nm node t
        lappend cmds [format "meas tran %s FIND v(%s) AT=%.12g" $nm $node [expr {$t - $ts}]]
    }
    lappend cmds "destroy all"
    set txt [fc::send $S [join $cmds \n]]
    set nerr 0
    foreach x $C {
        lassign $x nm node t want
        if {![regexp -line "^\\s*$nm\\s*=\\s*(\[-+0-9.eE\]+)" $txt -> v]} { error "fast: no sample $nm in the session output" }
        if {$want ? $v < 0.8 * $vdd : $v > 0.2 * $vdd} { incr nerr }
    }
    dict incr stats trials
    dict set stats sim_ns [expr {[dict get $stats sim_ns] + $tend * 1e9}]
    # ngspice's count is the session's running total
    if {[regexp -line {Total iterations\s*=\s*(\d+)} $txt -> it]} {
        set seen [expr {[dict exists $S iter] ? [dict get $S iter] : 0}]
        dict set stats iterations [expr {[dict get $stats iterations] + $it - $seen}]
        dict set S iter $it
    }
    return $nerr
}

# Prepare a bisection: trial decks at the window's ends and middle give t_s;
# the prefix runs to t_s and writes the node voltages; the session reads the
# circuit with them. decks: {deck times vdd} triples.
proc fc::start {p dut c dir decks} {
    variable margin; variable quiet
    variable stats
    set first [fc::first_diff [lmap d $decks {lindex $d 0}]]
    if {$first eq ""} { error "fast: the trials of this bisection do not differ" }
    # start where nothing moves: not inside a clock or input ramp, 0.3 ns after the last one
    set ts [fc::quiet_start [lindex $decks 0 0] $first $quiet $margin]
    # nothing to share before the supply is up and the first cycle has begun
    if {$ts < 1.0e-9} { set ts 0.0 }
    set deck [lindex $decks 0 0]
    if {[file normalize [file dirname [lindex $dut 0]]] ne [file normalize $dir]} { file copy -force [lindex $dut 0] $dir }
    set extra ""
    set save "v(clk)"
    for {set b 0} {$b < [dict get $p bits]} {incr b} { append save " v(dout$b)" }
    if {$ts > 0} {
        # the prefix: the deck up to ts, then every node voltage
        set pre [fc::netlist $deck 0 ""]
        set pre [string range $pre 0 end-5]
        append pre ".control\nsave $save\n[format {tran 20p %.12g 0 40p uic} $ts]\nwrnodev prefix_state.ic\nquit\n.endc\n.end\n"
        fc::write [file join $dir prefix.cir] $pre
        sim::run [file join $dir prefix.cir]
        if {![file exists [file join $dir prefix_state.ic]]} { error "fast: the prefix wrote no state ($dir)" }
        set extra ".include prefix_state.ic\n"
        dict set stats sim_ns [expr {[dict get $stats sim_ns] + $ts * 1e9}]
    }
    append extra ".save $save\n"
    set net [fc::netlist $deck $ts $extra]
    set S [fc::open_session $dir $net]
    dict set S ts $ts
    set src {}
    dict for {n v} [fc::sources $deck] { dict set src $n [list [lindex $v 0] [fc::shift [lindex $v 1] $ts]] }
    dict set S sources $src
    dict incr stats sessions
    return $S
}

# tm::measure with the session: same tests, windows and bisection -> {relation value_s}
proc fc::measure {p c dir what T res {lo ""} {hi ""}} {
    set dut [rfb::dut extracted $p $dir]
    set bits [dict get $p bits]
    set vdd [sim::vdd $c]
    switch -- $what {
        period - mpwh - mpwl {
            set cyc [rw::patterns $p worst]
            set mk [list apply {{p dut c what T cyc t} {
                if {$what eq "period"} { return [linsert [fc::deck $p $dut $c $cyc $t {}] end $t] }
                set T2 [expr {$T / 2.0}]
                set per [expr {$t + $T2}]
                set keep $rfb::deck_override
                dict set rfb::deck_override -thigh [expr {$what eq "mpwh" ? $t : $T2}]
                dict set rfb::deck_override -setup [expr {0.45 * $T / $per}]
                set rc [catch {fc::deck $p $dut $c $cyc $per {}} d]
                set rfb::deck_override $keep
                if {$rc} { error $d }
                return [linsert $d end $per]
            }} $p $dut $c $what $T $cyc]
        }
        default {
            set mk [list apply {{p dut c what T t} {
                lassign [tm::trial $what $p $t $T] cyc when
                return [linsert [fc::deck $p $dut $c [tm::subst $cyc $p] $T $when] end $T]
            }} $p $dut $c $what $T]
        }
    }
    set win [tm::window $what $T]
    if {$lo eq ""} { set lo [lindex $win 0] }
    if {$hi eq ""} { set hi [lindex $win 1] }
    set cycles [expr {$what in {period mpwh mpwl} ? [rw::patterns $p worst] : [tm::subst [lindex [tm::trial $what $p 0 $T] 0] $p]}]
    set decks [lmap t [list $lo [expr {($lo + $hi) / 2.0}] $hi] {{*}$mk $t}]
    set S [fc::start $p $dut $c $dir $decks]
    set rc [catch {
        set fn [list apply {{mk cycles bits vdd t} {
            upvar #0 fc::cur S
            lassign [{*}$mk $t] deck times - per
            return [expr {[fc::trial S $deck $times $cycles $per $bits $vdd] == 0}]
        }} $mk $cycles $bits $vdd]
        set ::fc::cur $S
        tm::bisect $fn $lo $hi $res
    } r]
    catch { fc::close_session $::fc::cur }
    if {$rc} { error $r $::errorInfo }
    return $r
}
