# benches/rf/cap_check.tcl -- the Liberty's input pin capacitance against a
# short bench of its own on the extracted netlist (its own deck, not the
# characteriser's): the pin under test driven by an ideal source with a
# 100 ps 0-100 % ramp up, then down, every other input held low (CLK low,
# WE = RE = 0, latches transparent), each DOUT loaded with 10 fF; the charge
# the source delivers over the edge and 0.7 ns after it (ngspice INTEG of its
# current) / VDD gives the rising and the falling capacitance. They must agree
# with the Liberty's rise_capacitance and fall_capacitance within 5 %: a factor
# of 2, another pin's figure or rise and fall exchanged where they differ fail.
#
#   tclsh benches/rf/cap_check.tcl -params {..} -corner tt|ss|ff ?-pins "CLK DIN[0]"?
#        ?-lib FILE? ?-record FILE?
# Without -record: simulates, writes build/rf/<name>/cap_check/<corner>.tsv (the
# record), then judges. With -record: judges that record against -lib without
# simulating (tests/cases/views/cap_edges.tcl). Exit 0 agrees; 1 differs or
# cannot be judged.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval capc {
    variable tol 0.05
    variable ramp 100e-12
    variable settle 0.7e-9
}

# the record: dict pin -> {rise_pF fall_pF}, plus name, corner
proc capc::measure {p c pins out} {
    variable ramp; variable settle
    set n [dict get $p name]
    set dir [file join [rfb::builddir $p] cap_check $c]
    file delete -force $dir; file mkdir $dir
    lassign [rfb::dut extracted $p $dir] path sub allpins
    file copy -force $path $dir
    set vdd [sim::vdd $c]
    foreach pin $pins { if {$pin ni $allpins} { error "pin '$pin' is not a pin of $n ([join $allpins { }])" } }
    set t0 1.5e-9; set dt [expr {2 * ($ramp + $settle) + 0.2e-9}]
    set d "* pin capacitance of [join $pins { }] ($n, corner $c): benches/rf/cap_check.tcl\n[sim::header $c].options klu\n.include [file tail $path]\n"
    append d "Vdd vdd 0 PWL(0 0 0.5n $vdd)\n"
    set i 0
    foreach pin $allpins {
        set nd [rfb::node $pin]
        if {$nd in {vdd 0} || [string match dout* $nd]} continue
        set k [lsearch -exact $pins $pin]
        if {$k < 0} { append d "V$nd $nd 0 0\n"; continue }
        set tu [expr {$t0 + $k * $dt}]; set td [expr {$tu + $ramp + $settle}]
        append d [format "V%s %s 0 PWL(0 0 %.12g 0 %.12g %s %.12g %s %.12g 0)\n" $nd $nd $tu [expr {$tu + $ramp}] $vdd $td $vdd [expr {$td + $ramp}]]
    }
    set nodes [lmap pin $allpins {rfb::node $pin}]
    append d "XDUT [join $nodes] $sub\n"
    for {set b 0} {$b < [dict get $p bits]} {incr b} { append d "CL$b dout$b 0 10f\n" }
    append d ".control\ntran 5p [format %.12g [expr {$t0 + [llength $pins] * $dt}]] 0 10p uic\n"
    set k 0
    foreach pin $pins {
        set nd [rfb::node $pin]
        set tu [expr {$t0 + $k * $dt}]; set td [expr {$tu + $ramp + $settle}]
        append d [format "meas tran qu_%d INTEG i(v%s) FROM=%.12g TO=%.12g\n" $k $nd $tu [expr {$td - 1e-12}]]
        append d [format "meas tran qd_%d INTEG i(v%s) FROM=%.12g TO=%.12g\n" $k $nd $td [expr {$td + $ramp + $settle}]]
        incr k
    }
    append d "quit\n.endc\n.end\n"
    set dk [file join $dir cap.cir]
    set f [open $dk w]; puts $f $d; close $f
    set log [sim::run $dk]
    set rec [dict create name $n corner $c vdd $vdd ramp_ps [expr {round($ramp * 1e12)}]]
    set k 0
    foreach pin $pins {
        # the source's current flows out of its + node: charge into the pin = -INTEG
        set cu [expr {-[sim::value $log qu_$k] / $vdd * 1e12}]
        set cd [expr {[sim::value $log qd_$k] / $vdd * 1e12}]
        if {$cu <= 0 || $cd <= 0} { error "pin $pin: a non-positive charge ($cu / $cd pF)" }
        dict set rec rise/$pin [format %.6f $cu]
        dict set rec fall/$pin [format %.6f $cd]
        incr k
    }
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts $f "# pin capacitance (pF) of $n at $c, benches/rf/cap_check.tcl"
    dict for {k v} $rec { puts $f "$k\t$v" }
    close $f
    file rename -force $out.tmp $out
    return $rec
}

proc capc::read_record {path} {
    if {![file exists $path]} { error "record $path missing (run benches/rf/cap_check.tcl without -record first)" }
    set d {}
    foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lindex $r 1] }
    foreach k {name corner} { if {![dict exists $d $k]} { error "$path has no '$k'" } }
    return $d
}

# the Liberty's rise/fall capacitance of a pin (a pin of a bus too)
proc capc::lib_cap {lib n pin} {
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set cell [lib::group [lib::parse $lib] cell $n]
    set g ""
    if {[regexp {^(\w+)\[(\d+)\]$} $pin -> bus i]} {
        set b [lib::group $cell bus $bus]
        set g [lib::group $b pin $pin]
    } else {
        set g [lib::group $cell pin $pin]
    }
    set r [lib::attr $g rise_capacitance ""]; set f [lib::attr $g fall_capacitance ""]
    if {![string is double -strict $r] || ![string is double -strict $f]} { error "[file tail $lib]: pin $pin has no rise_capacitance / fall_capacitance" }
    return [list $r $f]
}

# -> list of reasons against the Liberty (none: it agrees); prints one line per figure
proc capc::judge {rec lib} {
    variable tol
    set n [dict get $rec name]
    set bad {}; set seen 0
    dict for {k m} $rec {
        if {![regexp {^(rise|fall)/(.+)$} $k -> dir pin]} continue
        incr seen
        lassign [capc::lib_cap $lib $n $pin] lr lf
        set l [expr {$dir eq "rise" ? $lr : $lf}]
        set dev [expr {($l - $m) / $m}]
        puts [format "%-3s %-8s %-4s Liberty %.5f pF, this bench %.5f pF (%+.2f %%)" [dict get $rec corner] $pin $dir $l $m [expr {100 * $dev}]]
        if {abs($dev) > $tol} { lappend bad [format "%s %s_capacitance %.5f pF differs from the measurement %.5f pF by %+.1f %%" $pin $dir $l $m [expr {100 * $dev}]] }
    }
    if {!$seen} { error "the record holds no pin capacitance" }
    return $bad
}

proc capc::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner tt -pins {CLK DIN[0]} -lib "" -record ""]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    if {[dict get $o -record] ne ""} {
        set rec [capc::read_record [dict get $o -record]]
        if {[dict get $rec name] ne $n || [dict get $rec corner] ne $c} { error "the record is of [dict get $rec name] at [dict get $rec corner], not $n at $c" }
    } else {
        set rec [capc::measure $p $c [dict get $o -pins] [file join [rfb::builddir $p] cap_check $c.tsv]]
    }
    set bad [capc::judge $rec $lib]
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    puts "cap_check: [file tail $lib] agrees with this bench within 5 %"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "cap_check.tcl"} {
    if {[catch {capc::main $::argv} err]} { puts "cap_check: $err"; exit 1 }
}
