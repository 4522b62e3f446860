# benches/rf/lib.tcl -- shared code of the register-file benches: device under
# test (schematic or extracted view), cycle-based stimulus, waveform reading.
#
#   rfb::opts argv defaults          -> dict of -options (error names the option)
#   rfb::dut view p dir              -> {netlist subckt}; schematic: generated here,
#                                       extracted: build/rf/<name>/ext/<name>.spice
#   rfb::read_pattern file bits      -> list of cycles {we wa wd re ra expect}
#   rfb::deck ...                    -> ngspice deck text (see below)
#   rfb::waves file                  -> dict vector -> list of values (wrdata file)
#
# Timing of a cycle k (period T): CLK rises (50 %) at t(k) = t0 + k*T and falls
# at t(k)+T/2; the inputs of cycle k change at t(k) - setup (default 0.45 T),
# i.e. early in the low phase after the previous falling edge.
set rfb_dir [file dirname [file normalize [info script]]]
source [file join $rfb_dir .. .. tools sim.tcl]
source [file join $rfb_dir .. .. cells rf netlist.tcl]
namespace eval rfb {
    # another extracted netlist of the block (benches/rf/stages.tcl -ext), "" = the published one
    variable ext_override ""
    # options overriding every deck's (-trclk, -thigh, -setup), see rfb::deck
    variable deck_override {}
    # the supply's power-up ramp, 0 to VDD in this many seconds (every deck starts so)
    variable supply_up 0.5e-9
}

proc rfb::opts {argv defaults} {
    if {[llength $argv] % 2} { error "options must be -name value pairs: '$argv'" }
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} {
            error "unknown option '$k' (allowed: [join [dict keys $defaults] {, }])"
        }
        dict set o $k $v
    }
    if {[dict exists $o -view] && [dict get $o -view] ni {schematic extracted}} {
        error "option '-view' = '[dict get $o -view]' not allowed (one of: schematic, extracted)"
    }
    return $o
}

proc rfb::form {} {
    set f [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    if {$f ni {short full}} { error "FORM = '$f' not allowed (one of: short, full)" }
    return $f
}

proc rfb::builddir {p} { return [file join $::cetaf_root build rf [dict get $p name]] }

# device under test: {netlist-path subckt-name pin-list}
proc rfb::dut {view p dir} {
    set n [dict get $p name]
    if {$view eq "schematic"} {
        set path [file join $dir ${n}_sch.spice]
        rf::netlist $path {*}[dict get $p given]
    } else {
        variable ext_override
        set path [file join [rfb::builddir $p] ext $n.spice]
        if {$ext_override ne ""} { set path $ext_override }
        if {![file exists $path]} {
            error "extracted netlist $path missing: run 'make rf-extract' (or make $n) first"
        }
    }
    # the subcircuit's own pin order (an extracted netlist may order pins differently)
    set f [open $path]; set txt [read $f]; close $f
    set txt [string map {"\n+" " "} $txt]
    if {![regexp -line -nocase "^\\.subckt\\s+$n\\s+(.*)\$" $txt -> pins]} {
        error "$path has no .subckt $n"
    }
    set want [lsort [rf::pins $p]]
    if {[lsort $pins] ne $want} {
        error "$path: pins of $n are '$pins', want the set '[rf::pins $p]'"
    }
    return [list $path $n $pins]
}

# bench node of a DUT pin: WADDR[3] -> wa3, DIN[0] -> din0, DOUT[5] -> dout5
proc rfb::node {pin} {
    if {[regexp {^(WADDR|RADDR|DIN|DOUT)\[(\d+)\]$} $pin -> bus i]} {
        return [string map {WADDR wa RADDR ra DIN din DOUT dout} $bus]$i
    }
    if {$pin eq "VSS"} { return 0 }
    return [string tolower $pin]
}

proc rfb::read_pattern {file bits} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set cyc {}
    set ln 0
    foreach line $lines {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} { error "$file:$ln: want 6 fields (we waddr din re raddr expect)" }
        lassign $line we wa wd re ra ex
        foreach {k v} [list we $we re $re] {
            if {$v ni {0 1}} { error "$file:$ln: $k must be 0 or 1" }
        }
        foreach x [list $wd $ex] {
            if {$x ne "-" && ![regexp {^[0-9A-Fa-f]+$} $x]} { error "$file:$ln: bad hex '$x'" }
        }
        lappend cyc [list $we $wa [expr {$wd eq "-" ? "-" : "0x$wd"}] \
                          $re $ra [expr {$ex eq "-" ? "-" : "0x$ex"}]]
    }
    return $cyc
}

# Behavioural model: checks that the expectations of a cycle list follow
# from its writes (a wrong pattern file must not pass or fail a circuit).
proc rfb::check_expect {cycles words} {
    set mem {}
    set k 0
    foreach c $cycles {
        lassign $c we wa wd re ra ex
        if {$re && $ex ne "-"} {
            if {![dict exists $mem $ra]} { error "cycle $k reads word $ra before it is written" }
            if {[dict get $mem $ra] != $ex} {
                error "cycle $k: pattern expects [format %X $ex] at word $ra, model holds [format %X [dict get $mem $ra]]"
            }
        }
        if {$we && $re && $wa == $ra} { error "cycle $k writes and reads word $wa (undefined)" }
        # RE low with an expectation: DOUT holds the word of the last read
        if {!$re && $ex ne "-"} {
            if {![info exists last]} { error "cycle $k expects DOUT to hold a word before any read" }
            if {$last != $ex} { error "cycle $k: pattern expects DOUT to hold [format %X $ex], the last read gave [format %X $last]" }
        }
        if {$re && $ex ne "-"} { set last $ex }
        if {$we} {
            if {$wa < 0 || $wa >= $words} { error "cycle $k: address $wa out of range" }
            dict set mem $wa $wd
        }
        incr k
    }
}

# PWL text for a signal given its values per cycle (0/1), change times.
# when: dict k -> time of the change into cycle k's value, relative to the
# clock edge of cycle k (default -setup)
proc rfb::pwl {name node vals t0 T setup tr vdd {when {}}} {
    set pts [list 0 [expr {[lindex $vals 0] ? $vdd : 0}]]
    set prev [lindex $vals 0]
    set k 0
    foreach v $vals {
        if {$v != $prev} {
            set off [expr {[dict exists $when $k] ? [dict get $when $k] : -$setup}]
            set tc [expr {$t0 + $k * $T + $off}]
            lappend pts [format %.12g [expr {$tc - $tr / 2}]] [expr {$prev ? $vdd : 0}]
            lappend pts [format %.12g [expr {$tc + $tr / 2}]] [expr {$v ? $vdd : 0}]
            set prev $v
        }
        incr k
    }
    return "V$name $node 0 PWL([join $pts { }])\n"
}

# Deck for a cycle list. o: -corner -period (s) -setup (fraction of T) -tr
# -cl -tail (s after the last cycle, clock stopped low) -step -tmax, optionally
# -save "v(node) ..." (more vectors to keep), and
# optionally -when {sig {k offset ...}} (sig: we re wa ra din) to move the
# change into cycle k of one input group to t(k)+offset; ctl: control lines
# run after 'tran'. Returns {deck times vdd} with times = list of t(k).
# -cl: one load for every DOUT bit, or a list with one load per bit.
# Clock edge and high time (Liberty characterisation, benches/rf/liberty.tcl):
# -trclk (0-100 % ramp of CLK, default -tr) and -thigh (default T/2).
# rfb::deck_override (a dict of options, set by a caller around calls that
# build the deck for it, e.g. rw::simulate) overrides the options given.
proc rfb::deck {p dut cycles o ctl} {
    variable deck_override
    set o [dict merge $o $deck_override]
    lassign $dut path sub pins
    set corner [dict get $o -corner]
    set vdd [sim::vdd $corner]
    set T [dict get $o -period]; set tr [dict get $o -tr]
    set trc [expr {[dict exists $o -trclk] ? [dict get $o -trclk] : $tr}]
    set th [expr {[dict exists $o -thigh] ? [dict get $o -thigh] : $T / 2}]
    if {$trc >= $th || $trc >= $T - $th} {
        error "deck: clock edge [format %g $trc] s does not fit the high time [format %g $th] s / period [format %g $T] s"
    }
    set setup [expr {[dict get $o -setup] * $T}]
    set t0 [expr {1.5e-9 + $setup}]
    set when [expr {[dict exists $o -when] ? [dict get $o -when] : {}}]
    foreach {sg w} $when {
        foreach {k off} $w { if {$t0 + $k * $T + $off < 1e-9} { error "deck: change of $sg into cycle $k before the supply is up" } }
    }
    set abits [dict get $p abits]; set bits [dict get $p bits]
    set n [llength $cycles]
    set d "* register-file bench [dict get $p name], corner $corner, T=[format %g $T]\n"
    append d [sim::header $corner]
    # KLU: the extracted netlist's coupling capacitors make the matrix dense
    # enough that Sparse 1.3 spends most of the run factoring it
    append d ".options klu\n"
    append d ".include [file tail $path]\n"
    # supply ramps up from 0 (power-up with 'uic': no operating point of the
    # bistable array is needed; the cells and latches settle on their own)
    append d "Vdd vdd 0 PWL(0 0 [format %g [expr {$rfb::supply_up * 1e9}]]n $vdd)\n"
    # clock: cycles 0..n-1, then low for the tail
    set pts {0 0}
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $T}]
        lappend pts [format %.12g [expr {$tk - $trc/2}]] 0 [format %.12g [expr {$tk + $trc/2}]] $vdd
        lappend pts [format %.12g [expr {$tk + $th - $trc/2}]] $vdd [format %.12g [expr {$tk + $th + $trc/2}]] 0
    }
    append d "Vclk clk 0 PWL([join $pts { }])\n"
    # data inputs
    foreach sig {we re} idx {0 3} {
        set vals {}
        foreach c $cycles { lappend vals [lindex $c $idx] }
        append d [rfb::pwl $sig $sig $vals $t0 $T $setup $tr $vdd [expr {[dict exists $when $sig] ? [dict get $when $sig] : {}}]]
    }
    foreach pf {wa ra} ai {1 4} {
        for {set b 0} {$b < $abits} {incr b} {
            set vals {}; set last 0
            foreach c $cycles {
                # an address given ("-" = none) is driven, else the last one held
                if {[lindex $c $ai] ne "-"} { set last [expr {([lindex $c $ai] >> $b) & 1}] }
                lappend vals $last
            }
            append d [rfb::pwl $pf$b $pf$b $vals $t0 $T $setup $tr $vdd [expr {[dict exists $when $pf] ? [dict get $when $pf] : {}}]]
        }
    }
    for {set b 0} {$b < $bits} {incr b} {
        set vals {}; set last 0
        foreach c $cycles {
            if {[lindex $c 2] ne "-"} { set last [expr {([lindex $c 2] >> $b) & 1}] }
            lappend vals $last
        }
        append d [rfb::pwl din$b din$b $vals $t0 $T $setup $tr $vdd [expr {[dict exists $when din] ? [dict get $when din] : {}}]]
    }
    set nodes {}
    foreach pin $pins { lappend nodes [rfb::node $pin] }
    append d "XDUT [join $nodes] $sub\n"
    set cls [dict get $o -cl]
    if {[llength $cls] != 1 && [llength $cls] != $bits} {
        error "deck: -cl has [llength $cls] loads, want 1 or $bits (one per DOUT bit)"
    }
    for {set b 0} {$b < $bits} {incr b} {
        append d "CL$b dout$b 0 [lindex $cls [expr {[llength $cls] == 1 ? 0 : $b}]]\n"
    }
    set tend [expr {$t0 + $n * $T + [dict get $o -tail]}]
    set times {}
    for {set k 0} {$k < $n} {incr k} { lappend times [expr {$t0 + $k * $T}] }
    append d ".control\n"
    set sv "v(clk)"
    for {set b 0} {$b < $bits} {incr b} { append sv " v(dout$b)" }
    # -save: more vectors to keep (probes of internal nodes)
    if {[dict exists $o -save]} { append sv " [dict get $o -save]" }
    # v(vdd): the block's VDD pin, for the supply measure of spec row R1 (readwrite.tcl)
    append d "save $sv v(vdd) i(vdd)\n"
    append d [format "tran %g %g 0 %g uic\n" [dict get $o -step] $tend [dict get $o -tmax]]
    append d $ctl
    append d "quit\n.endc\n.end\n"
    return [list $d $times $vdd]
}

# wrdata file (time value pairs per vector) -> dict name -> values, plus "time"
proc rfb::waves {file names} {
    set f [open $file]; set txt [read $f]; close $f
    set t {}; set cols {}
    foreach nm $names { dict set cols $nm {} }
    set nn [llength $names]
    foreach line [split $txt \n] {
        if {[string trim $line] eq ""} continue
        set fl [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $fl 0]]} continue
        lappend t [lindex $fl 0]
        for {set i 0} {$i < $nn} {incr i} {
            dict lappend cols [lindex $names $i] [lindex $fl [expr {2 * $i + 1}]]
        }
    }
    dict set cols time $t
    return $cols
}

# last crossing of level v in (ta, tb] of a waveform, "" if none
proc rfb::last_cross {tl vl v ta tb} {
    set last ""
    set n [llength $tl]
    set pt [lindex $tl 0]; set pv [lindex $vl 0]
    for {set i 1} {$i < $n} {incr i} {
        set ct [lindex $tl $i]; set cv [lindex $vl $i]
        if {$ct > $tb} break
        if {$ct > $ta && (($pv - $v) * ($cv - $v) < 0 || ($cv == $v && $pv != $v))} {
            set last [expr {$pt + ($v - $pv) * ($ct - $pt) / ($cv - $pv)}]
        }
        set pt $ct; set pv $cv
    }
    return $last
}

# value of a waveform at time t (linear interpolation)
proc rfb::at {tl vl t} {
    set n [llength $tl]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $tl $i] >= $t} {
            set t0 [lindex $tl $i-1]; set t1 [lindex $tl $i]
            set v0 [lindex $vl $i-1]; set v1 [lindex $vl $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $vl end]
}
