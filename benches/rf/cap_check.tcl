# benches/rf/cap_check.tcl -- the Liberty's input pin capacitance against a
# short bench of its own on the extracted netlist (its own deck, not the
# characteriser's): each pin under test in turn driven by an ideal source with a
# 100 ps 0-100 % ramp up, then down, every other input held low (CLK low,
# WE = RE = 0), each DOUT loaded with 10 fF; the charge the source delivers over
# the edge and 0.7 ns after it (ngspice INTEG of its current) / VDD gives the
# rising and the falling capacitance. They must agree with the Liberty's
# rise_capacitance and fall_capacitance within 5 %: a factor of 2, another pin's
# figure or rise and fall exchanged where they differ fail.
#
# The pins are measured in the order given: by default DIN[0], then one pin of
# each other input kind (WE, WADDR[0], RE, RADDR[0]), CLK last. Every edge is
# 1.8 ns after the one before (0.2 ns after the window of the falling edge before
# it). The bench also measures how far the block's own latch clocks (ck, and
# ckl / cklb of the write-data latches) move inside each window: a pin's charge
# taken while a clock net beside its wire switches is not the pin's capacitance
# alone (reports/rf_pin_cap.md: with CLK first, the write-data latches reopening
# after the CLK pulse put DIN[0]'s rising window 7-45 % off the Liberty, the
# bench of commit 288caba). A window of a pin other than CLK in which a latch
# clock moves by more than 2 % of VDD cannot be judged (exit 2).
#
#   tclsh benches/rf/cap_check.tcl -params {..} -corner tt|ss|ff
#        ?-pins "DIN[0] WE WADDR[0] RE RADDR[0] CLK"? ?-tag T? ?-waves 0|1?
#        ?-lib FILE? ?-record FILE? ?-only "rise/DIN[0] .."? ?-except "rise/DIN[0] .."?
# Without -record: simulates, writes the record build/rf/<name>/cap_check/<corner>.tsv
# (<corner>.<T>.tsv with -tag T; the run folder beside it without .tsv), then
# judges. With -record: judges that record against -lib without simulating.
# -waves 1: the run folder also gets waves.txt (ngspice wrdata: time and value pairs of
# each measured pin's source current and voltage, then v(ck), v(ckl), v(cklb) inside the
# block); the figures and the verdict are the same.
# -only / -except: the figures judged (keys rise/<pin>, fall/<pin>); a figure
# left out by -except is printed as not judged, one left out by -only is not
# printed. Several records at once (one check judging one figure over every
# variant and corner, the listed miss of U40):
#   tclsh benches/rf/cap_check.tcl -records "build/rf/rf16x16/cap_check/tt.tsv .." -only "rise/DIN[0]"
# (each record judged against the committed Liberty of its variant and corner).
# Exit 0: agrees; 1: differs; 2: cannot be judged (an option, the netlist, a
# record, the Liberty or an entry missing, ngspice failed).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval capc {
    variable tol 0.05
    variable ramp 100e-12
    variable settle 0.7e-9
    variable gap 0.2e-9
    variable t0 1.5e-9
    variable pins_default {DIN[0] WE WADDR[0] RE RADDR[0] CLK}
    # the block's latch clocks whose movement inside a window is printed
    variable clocks {ck ckl cklb}
}

# the record: name, corner, vdd, ramp_ps, rise/<pin>, fall/<pin> (pF),
# swing/<rise|fall>/<pin>/<clock> (V, max - min of that clock net in the window)
proc capc::measure {p c pins out {waves 0}} {
    variable ramp; variable settle; variable gap; variable t0; variable clocks
    set n [dict get $p name]
    set dir [file rootname $out]
    file delete -force $dir; file mkdir $dir
    lassign [rfb::dut extracted $p $dir] path sub allpins
    file copy -force $path $dir
    set vdd [sim::vdd $c]
    foreach pin $pins {
        if {$pin ni $allpins} { error "pin '$pin' is not a pin of $n ([join $allpins { }])" }
        if {$pin in {VDD VSS} || [string match DOUT* $pin]} { error "pin '$pin' is not an input" }
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} { error "a pin is named twice in '$pins'" }
    set dt [expr {2 * ($ramp + $settle) + $gap}]
    set d "* pin capacitance of [join $pins { }] ($n, corner $c): benches/rf/cap_check.tcl\n[sim::header $c].options klu\n.include [file tail $path]\n"
    append d "Vdd vdd 0 PWL(0 0 0.5n $vdd)\n"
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
        foreach e {u d} a [list $tu $td] b [list [expr {$td - 1e-12}] [expr {$td + $ramp + $settle}]] {
            append d [format "meas tran q%s_%d INTEG i(v%s) FROM=%.12g TO=%.12g\n" $e $k $nd $a $b]
            foreach ck $clocks {
                foreach m {MAX MIN} {
                    append d [format "meas tran %s%s_%s_%d %s v(xdut.%s) FROM=%.12g TO=%.12g\n" [string tolower $m] $e $ck $k $m $ck $a $b]
                }
            }
        }
        incr k
    }
    if {$waves} {
        set vecs {}
        foreach pin $pins { set nd [rfb::node $pin]; lappend vecs "i(v$nd)" "v($nd)" }
        foreach ck $clocks { lappend vecs "v(xdut.$ck)" }
        append d "wrdata waves.txt [join $vecs]\n"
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
        foreach e {u d} dir {rise fall} {
            foreach ck $clocks {
                set sw [expr {[sim::value $log max${e}_${ck}_$k] - [sim::value $log min${e}_${ck}_$k]}]
                dict set rec swing/$dir/$pin/$ck [format %.4f $sw]
            }
        }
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
    foreach r [spec::read_tsv $path] {
        if {[llength $r] != 2} { error "$path: a line that is not key<TAB>value: '[join $r { | }]'" }
        dict set d [lindex $r 0] [lindex $r 1]
    }
    foreach k {name corner vdd} { if {![dict exists $d $k]} { error "$path has no '$k'" } }
    dict for {k v} $d {
        if {[regexp {^(rise|fall)/} $k] && (![string is double -strict $v] || $v <= 0)} { error "$path: $k = '$v' is not a positive number" }
    }
    return $d
}

# the Liberty's rise/fall capacitance of a pin (a pin of a bus too)
proc capc::lib_cap {lib n pin} {
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set cell [lib::group [lib::parse $lib] cell $n]
    if {[regexp {^(\w+)\[(\d+)\]$} $pin -> bus i]} {
        set g [lib::group [lib::group $cell bus $bus] pin $pin]
    } else {
        set g [lib::group $cell pin $pin]
    }
    set r [lib::attr $g rise_capacitance ""]; set f [lib::attr $g fall_capacitance ""]
    if {![string is double -strict $r] || ![string is double -strict $f]} { error "[file tail $lib]: pin $pin has no rise_capacitance / fall_capacitance" }
    return [list $r $f]
}

# the latch clocks that moved by more than 2 % of VDD in a window, as text ("" if none)
proc capc::moved {rec dir pin} {
    variable clocks
    set vdd [dict get $rec vdd]
    set l {}
    foreach ck $clocks {
        set k swing/$dir/$pin/$ck
        if {[dict exists $rec $k] && [dict get $rec $k] > 0.02 * $vdd} { lappend l [format "%s %.2f V" $ck [dict get $rec $k]] }
    }
    return [join $l {, }]
}

# -> {bad judged}: reasons against the Liberty (none: it agrees) and the number of
# figures judged; prints one line per figure of the record
proc capc::judge {rec lib only except} {
    variable tol
    set n [dict get $rec name]
    set bad {}; set seen 0; set judged 0
    dict for {k m} $rec {
        if {![regexp {^(rise|fall)/(.+)$} $k -> dir pin]} continue
        incr seen
        lassign [capc::lib_cap $lib $n $pin] lr lf
        set l [expr {$dir eq "rise" ? $lr : $lf}]
        set dev [expr {($l - $m) / $m}]
        set take [expr {(![llength $only] || $k in $only) && $k ni $except}]
        set mv [capc::moved $rec $dir $pin]
        # with -only, the figures left out are not printed (one figure over many records)
        if {!$take && [llength $only]} continue
        puts [format "%-8s %-3s %-9s %-4s Liberty %.5f pF, this bench %.5f pF (%+.2f %%)%s%s" $n [dict get $rec corner] $pin $dir $l $m [expr {100 * $dev}] \
            [expr {$take ? "" : "  (not judged by this run)"}] [expr {$mv eq "" ? "" : "  latch clocks moving in the window: $mv"}]]
        if {!$take} continue
        if {$pin ne "CLK" && $mv ne ""} { error "$n [dict get $rec corner] $pin $dir: latch clocks moving in the window ($mv): not the pin's capacitance alone" }
        incr judged
        if {abs($dev) > $tol} { lappend bad [format "%s %s %s %s_capacitance %.5f pF differs from the measurement %.5f pF by %+.1f %%" $n [dict get $rec corner] $pin $dir $l $m [expr {100 * $dev}]] }
    }
    if {!$seen} { error "the record holds no pin capacitance" }
    foreach k $only { if {![dict exists $rec $k]} { error "the record of $n at [dict get $rec corner] holds no '$k'" } }
    return [list $bad $judged]
}

# -> exit status (0 agrees, 1 differs); an error is "cannot be judged"
proc capc::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner tt -pins $capc::pins_default -lib "" -record "" -records "" \
                                -only {} -except {} -tag "" -waves 0]]
    foreach k {-only -except} {
        foreach x [dict get $o $k] { if {![regexp {^(rise|fall)/\S+$} $x]} { error "option '$k': '$x' is not rise/<pin> or fall/<pin>" } }
    }
    set only [dict get $o -only]; set except [dict get $o -except]
    set bad {}; set judged 0
    if {[dict get $o -records] ne ""} {
        # several records, each against its own variant's committed Liberty
        foreach r [dict get $o -records] {
            set rec [capc::read_record $r]
            set n [dict get $rec name]; set c [dict get $rec corner]
            if {$c ni {tt ss ff}} { error "$r: corner '$c' is not tt, ss or ff" }
            lassign [capc::judge $rec [file join $::cetaf_root views $n [lv::file_name $n $c]] $only $except] b j
            lappend bad {*}$b; incr judged $j
        }
    } else {
        set p [rf::params {*}[dict get $o -params]]
        set n [dict get $p name]; set c [dict get $o -corner]
        if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
        set lib [dict get $o -lib]
        if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
        if {[dict get $o -record] ne ""} {
            set rec [capc::read_record [dict get $o -record]]
            if {[dict get $rec name] ne $n || [dict get $rec corner] ne $c} { error "the record is of [dict get $rec name] at [dict get $rec corner], not $n at $c" }
        } else {
            set tag [dict get $o -tag]
            if {$tag ne "" && ![regexp {^[a-z0-9_]+$} $tag]} { error "option '-tag' = '$tag': letters, digits and _ only" }
            set base [expr {$tag eq "" ? $c : "$c.$tag"}]
            if {[dict get $o -waves] ni {0 1}} { error "option '-waves' = '[dict get $o -waves]' not allowed (0 or 1)" }
            set rec [capc::measure $p $c [dict get $o -pins] [file join [rfb::builddir $p] cap_check $base.tsv] [dict get $o -waves]]
        }
        lassign [capc::judge $rec $lib $only $except] bad judged
    }
    if {!$judged} { error "no figure was judged (-only / -except leave none)" }
    if {[llength $bad]} { puts "cap_check: differs from the measurement: [join $bad {; }]"; return 1 }
    puts "cap_check: $judged figure[expr {$judged == 1 ? "" : "s"}] agree[expr {$judged == 1 ? "s" : ""}] with this bench within 5 %"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "cap_check.tcl"} {
    if {[catch {capc::main $::argv} rc]} { puts "cap_check: cannot judge: $rc"; exit 2 }
    exit $rc
}
