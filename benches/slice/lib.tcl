# benches/slice/lib.tcl -- shared by the slice benches: the device under test
# in either view, the bench's sources, the measurement file and the report.
#
# Every bench takes:  -view schematic|extracted   -netlist FILE (default: the
# view's netlist under build/slice)   -meas DIR (default build/spec/meas)
#                     -corners "tt ss ff"   -tag NAME (work folder suffix)
# and reads FORM=short|full from the environment.
source [file join [file dirname [file normalize [info script]]] .. .. tools sim.tcl]
source [file join $::cetaf_root cells slice devices.tcl]
namespace eval sb {}

# The Monte Carlo seed of a bench at a corner: base + a number fixed per corner name
# (never by the corner's place in -corners, so a run of one corner repeats that
# corner of a run of several: slice-mc-repro)
proc sb::seed {base corner} {
    set k [dict create tt 1 ss 2 ff 3 sf 4 fs 5 ffh 6]
    if {![dict exists $k $corner]} { error "parameter 'corner' = '$corner' has no Monte Carlo seed (one of: [join [dict keys $k] {, }])" }
    return [expr {$base + [dict get $k $corner]}]
}

proc sb::form {} {
    set f [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    if {$f ni {short full}} { error "FORM = '$f' not allowed (one of: short, full)" }
    return $f
}

proc sb::opts {bench defcorners argv} {
    set o [dict create -view schematic -netlist "" -meas [file join $::cetaf_root build spec meas] \
        -corners $defcorners -tag "" -params {}]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "$bench: unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    if {[dict get $o -view] ni {schematic extracted}} {
        error "$bench: parameter '-view' = '[dict get $o -view]' not allowed (one of: schematic, extracted)"
    }
    if {[dict get $o -netlist] ne ""} { dict set o -netlist [file normalize [dict get $o -netlist]] }
    if {[dict get $o -netlist] eq ""} {
        dict set o -netlist [sb::default_netlist [dict get $o -view] $bench]
    }
    if {![file readable [dict get $o -netlist]]} {
        error "$bench: netlist '[dict get $o -netlist]' missing: run 'make slice-netlist' (schematic) or 'make slice-extract' (extracted) first"
    }
    dict set o -p [slice::params {*}[dict get $o -params]]
    set dir [file join $::cetaf_root build slice bench $bench.[dict get $o -view][dict get $o -tag]]
    file mkdir $dir
    dict set o -dir $dir
    return $o
}

# The extracted view: R and C for the benches whose figures move with wire R
# (delay, tri-level and power: transients through the latches), C only for the
# static current benches (current, compliance, current mismatch), where R moves
# the half-cell current by -0.3 % but H against L and the compliance by less
# than 0.02 % (benches/slice/rc.tcl, make slice-rc, reports/slice_rc.md).
namespace eval sb { variable rc_benches {delay trilevel power} }
proc sb::default_netlist {view bench} {
    if {$view eq "schematic"} { return [file join $::cetaf_root build slice main slice.spice] }
    if {$bench in $::sb::rc_benches} { return [file join $::cetaf_root build slice main slice_ext_rc.spice] }
    return [file join $::cetaf_root build slice main slice_ext.spice]
}

# Pin order of ".subckt slice ..." in a netlist (the extracted one has its own order).
proc sb::pins {netlist} {
    set f [open $netlist]; set txt [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $txt " " txt
    if {![regexp -line {^\.subckt\s+slice\s+(.*)$} $txt -> pins]} {
        error "no '.subckt slice' in $netlist"
    }
    return [lsearch -all -inline -not -regexp [string trim $pins] {=}]
}

# X line for the DUT; conn maps pin -> bench node (default: the pin name,
# GND -> 0). Every pin of the netlist must be one of the slice's pins.
proc sb::xline {netlist conn} {
    set nodes {}
    foreach pin [sb::pins $netlist] {
        if {[dict exists $conn $pin]} { lappend nodes [dict get $conn $pin] } \
        elseif {$pin eq "GND"} { lappend nodes 0 } \
        elseif {$pin in [slice::pins]} { lappend nodes $pin } \
        else { error "netlist pin '$pin' is not a slice pin" }
    }
    foreach pin [slice::pins] {
        if {$pin ni [sb::pins $netlist]} { error "slice pin '$pin' missing from $netlist" }
    }
    return "XDUT [join $nodes] slice"
}

# Bias sources of every bench: supply, reference current, cascode-bias current.
# Bias currents of one DUT copy (suffix k for the k-th copy of a Monte Carlo deck).
proc sb::bias {p {k ""}} {
    return [format "IREF$k VDD IREF$k %gu\nICAS$k VDD ICAS$k %gu" \
        [dict get $p i_half] [dict get $p i_cas]]
}

proc sb::deck {dir name text} {
    set path [file join $dir $name]
    set f [open $path w]; puts $f $text; close $f
    return $path
}

# Write the measurements and a short Markdown report of the run.
proc sb::finish {o bench records report} {
    set view [dict get $o -view]
    meas::write [file join [dict get $o -meas] slice.$bench.$view.tsv] $records
    set path [file join [dict get $o -dir] report.md]
    set f [open $path.tmp w]; puts $f $report; close $f
    file rename -force $path.tmp $path
    puts $report
}

proc sb::rec {p view corner value unit src} {
    return [list slice $p $view $corner $value $unit "$src FORM=[sb::form]"]
}

proc sb::mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }
proc sb::sigma {xs} {
    set m [sb::mean $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)*($x-$m)}] }
    expr {sqrt($s / ([llength $xs] - 1))}
}
# The worst of several error figures (compliance of H and L, RMS of the rise
# and fall edge, tri-level error of each state): an error is worse the larger
# it is, so the worst is the largest.
proc sb::worst_err {args} { return [tcl::mathfunc::max {*}$args] }
proc sb::rms {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x*$x}] }
    expr {sqrt($s / [llength $xs])}
}
# All "tag = value" numbers of a log in order.
proc sb::values {log tag} {
    set out {}
    foreach {- v} [regexp -all -inline -line "^\\s*$tag\\s*=\\s*(\[-+0-9.eE\]+)" $log] { lappend out $v }
    return $out
}

# The static benches (current, compliance, current mismatch) hold LO low. The
# latches are bistable, and a plain operating point is free to land on a
# latch's metastable point, which leaves both switches half on (seen at ss:
# the half cell's current 1.7 % low); .nodeset does not hold once ngspice
# falls back to gmin or source stepping. So each static point is the start of
# a short transient: its operating point is solved with the latch nodes held
# (.ic) in the state that clocking TAF_H = 1, TAF_L = 0 in would give, then
# released for t_op; the currents are read at t_op. sb::statecheck fails the
# bench unless every switch gate is at a full logic level there.
namespace eval sb { variable t_op 0.2 }
proc sb::ic {vdd} {
    set ic {}
    foreach x {H L} b {1 0} {
        foreach {n v} [list m $b mb [expr {1-$b}] sl $b slb [expr {1-$b}]] {
            lappend ic "v(XDUT.${n}_$x)=[expr {$v * $vdd}]"
        }
    }
    return ".ic [join $ic]"
}
# Supply row S1: every bench measures, after every analysis of its deck, the
# voltage of the node the slice's VDD pin is on (tools/sim.tcl sim::supply_ctl)
# and records its least and its greatest value over the corner's run (two records,
# each judged by row S1).
proc sb::supply_ctl {} { return [sim::supply_ctl VDD] }
proc sb::supply_recs {view corner log src} {
    lassign [sim::supply_range [list $log]] lo hi
    return [list [sb::rec supply $view $corner $lo V "$src least V(VDD pin) over the run"] \
                 [sb::rec supply $view $corner $hi V "$src greatest V(VDD pin) over the run"]]
}
# control lines: the static point; "meas" of the source currents listed
# (name source ...) and of the switch gates, echoed as r_<name> = value;
# the supply measure (sb::supply_ctl)
proc sb::static {currents} {
    set t $::sb::t_op
    set l [list "tran 10p [expr {1.2 * $t}]n"]
    foreach {nm src} $currents {
        lappend l "meas tran $nm find i($src) at=${t}n" "echo r_$nm = \$&$nm"
    }
    foreach n {q_H qb_H q_L qb_L} {
        lappend l "meas tran $n find v(XDUT.$n) at=${t}n" "echo r_$n = \$&$n"
    }
    return [concat $l [sb::supply_ctl]]
}
proc sb::statecheck {log vdd} {
    foreach n {q_H qb_H q_L qb_L} want {1 0 0 1} {
        set k 0
        foreach v [sb::values $log r_$n] {
            incr k
            if {abs($v - $want * $vdd) > 0.05 * $vdd} {
                error "latch state not set (point $k): $n = $v V, expected [expr {$want * $vdd}] V"
            }
        }
        if {!$k} { error "latch state not printed ($n)" }
    }
}
