# benches/cosim/rfread.tcl -- first chained run of the co-simulation: the
# EXTRACTED register file is written through its write port by the bench
# (the write columns of tests/cases/rf/<W>x<B>/taf.pat, from taf/loader.tcl)
# and read through its read port by the digital side (rtl/taf_rfread.v under
# Verilator d_cosim: RE and RADDR come from it through dac_bridge), which
# captures DOUT through adc_bridge at the datasheet's sampling point and
# writes the captured pattern words (pattern.hex): the only hand-off to the
# second run (benches/cosim/datapath.tcl).
#
#   tclsh benches/cosim/rfread.tcl ?-variant rf16x16? ?-case default? ?-corner tt?
#        ?-dir build/cosim/<variant>/<tag>? ?-reuse_from "folder ..."?
# Exit 0 only when every captured bit equals the bit written (run alone);
# benches/cosim/cosim.tcl goes on to the second run with the captured words
# and judges both.
#
# Checks and figures of the run (results.tsv, printed):
#  - the digital side's reads (cycle, address) are exactly the pattern file's;
#  - captured bits against the pattern file's expectations (bit errors, and
#    which register-file word and bit: bit_errors_at, {word:bit ...});
#  - pattern.hex = the captured words gathered by the loader's address map;
#  - the analog DOUT at every strobe agrees with the captured logic value and
#    its distance from VDD/2 (margin); the clock-to-out seen in this run must
#    come before the strobe.
#
# The key of the simulation (rfread.key beside the results, written once
# ngspice has completed; tools/sim.tcl sim::key): the deck's text, the netlist
# it includes, the kit and ngspice (sim::key), and the digital side's sources
# and Verilator parameters and version (not its .so: a rebuilt library need not
# be byte-identical). -reuse_from names folders of earlier runs of this bench
# (read only, e.g. the gate's build/cosim/rf16x16/short/tt/rfread): when one
# holds a key file equal to this run's key and the simulation's outputs
# (rfread.log, waves.txt, capture.hex, pattern.hex), they are copied here
# instead of simulating, and everything after the simulation (the checks and
# figures above) is computed from them as usual. A different key, a missing or
# unreadable key file or missing outputs: simulated, and said why. Printed
# either way; results.tsv: sim_from (simulated, or the folder reused), sim_key.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval rr {
    # the digital side's sources; what a completed simulation leaves beside
    # its deck (taken by a reuse)
    variable rtl {rtl/taf_rfread.v}
    variable outputs {rfread.log waves.txt capture.hex pattern.hex}
}

proc rr::main {argv} {
    set o [cs::opts $argv [dict create -variant rf16x16 -case default -corner tt -dir "" -reuse_from {}]]
    set words [loader::case_words [dict get $o -case]]
    set nw [llength $words]
    lassign [cs::variant [dict get $o -variant] $nw] org p
    set name [dict get $org name]
    set corner [dict get $o -corner]
    set tim [cs::rf_timing $name $corner]
    set T [dict get $tim period]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root build cosim $name rfread_$corner] }
    set dir [file normalize $dir]
    file mkdir $dir
    # the key first: a run that does not complete leaves no key behind
    foreach f {rfread.key capture.hex pattern.hex waves.txt results.tsv} { file delete -force [file join $dir $f] }
    set bits [dict get $org bits]; set abits [dict get $org abits]
    set vdd [sim::vdd $corner]

    # the register-file pattern (writes and the read schedule): the loader's
    set patf [loader::pat_path $org]
    if {![file exists $patf]} { error "$patf missing (tclsh tests/cases/rf/gen_patterns.tcl -words [dict get $org words] -bits $bits)" }
    set f [open $patf]; set ptxt [read $f]; close $f
    if {$ptxt ne [loader::pat_text $org [dict get $o -case]]} { error "$patf is not the loader's output for case [dict get $o -case]" }
    set cycles [rfb::read_pattern $patf $bits]
    rfb::check_expect $cycles [dict get $org words]
    # the write port's columns (we waddr din) as the bench drives them; the
    # expectations stay those of the pattern file ($cycles)
    set drive $cycles

    # digital side
    set nread [dict get $org used]
    set vopts [rr::vopts $org $nw]
    set lib [cs::build taf_rfread $rr::rtl $vopts [file join $::cetaf_root build cosim lib rfread_$name]]
    lassign $lib so ins outs
    file copy -force $so $dir
    set want_in [list clk cap rst_n dout]
    if {[lsort [lmap x $ins {lindex $x 0}]] ne [lsort $want_in]} { error "taf_rfread ports: $ins" }

    # the deck: the clock cycles of the pattern; the run ends just after the
    # strobe of the last read (the digital side writes its files there)
    set n [llength $cycles]
    set tr 50e-12
    set setup [expr {0.45 * $T}]
    set t0 [expr {1.5e-9 + $setup}]
    set ts [dict get $tim sample]
    set dut [rfb::dut extracted $p $dir]
    lassign $dut npath sub pins
    if {[file normalize [file dirname $npath]] ne $dir} { file copy -force $npath $dir }
    set d "* cosim run 1: [dict get $org name] extracted, written by the bench, read by the digital side; corner $corner\n"
    append d [sim::header $corner]
    # KLU as in the register-file benches; xtrtol=7: ngspice lowers trtol to 1
    # when XSPICE devices are present, which cost 25 % more Newton iterations
    # here; 7 (its default) keeps the analog time-step control of the rf benches
    append d ".options klu xtrtol=7\n.include [file tail $npath]\n"
    append d "Vdd vdd 0 PWL(0 0 0.5n $vdd)\n"
    set ck {0 0}; set cp {0 0}
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $T}]
        lappend ck [format %.12g [expr {$tk - $tr/2}]] 0 [format %.12g [expr {$tk + $tr/2}]] $vdd \
                   [format %.12g [expr {$tk + $T/2 - $tr/2}]] $vdd [format %.12g [expr {$tk + $T/2 + $tr/2}]] 0
        # strobe: rises at the sampling point, high for a fifth of the period
        set tc [expr {$tk + $ts}]
        lappend cp [format %.12g [expr {$tc - $tr/2}]] 0 [format %.12g [expr {$tc + $tr/2}]] $vdd \
                   [format %.12g [expr {$tc + $T/5 - $tr/2}]] $vdd [format %.12g [expr {$tc + $T/5 + $tr/2}]] 0
    }
    append d "Vclk clk 0 PWL([join $ck { }])\n"
    append d "Vcap cap 0 PWL([join $cp { }])\n"
    append d "Vrst rst_n 0 PWL(0 0 1n 0 1.05n $vdd)\n"
    # write port from the pattern file (bench)
    set we {}; foreach c $drive { lappend we [lindex $c 0] }
    append d [rfb::pwl we we $we $t0 $T $setup $tr $vdd]
    for {set b 0} {$b < $abits} {incr b} {
        set vals {}; set last 0
        foreach c $drive { if {[lindex $c 1] ne "-"} { set last [expr {([lindex $c 1] >> $b) & 1}] }; lappend vals $last }
        append d [rfb::pwl wa$b wa$b $vals $t0 $T $setup $tr $vdd]
    }
    for {set b 0} {$b < $bits} {incr b} {
        set vals {}; set last 0
        foreach c $drive { if {[lindex $c 2] ne "-"} { set last [expr {([lindex $c 2] >> $b) & 1}] }; lappend vals $last }
        append d [rfb::pwl din$b din$b $vals $t0 $T $setup $tr $vdd]
    }
    # digital side: inputs through adc_bridge, RE/RADDR out through dac_bridge
    set ain {}; set din {}
    foreach pt $ins {
        lassign $pt pn msb lsb
        switch $pn {
            clk   { lappend ain clk; lappend din d_clk }
            cap   { lappend ain cap; lappend din d_cap }
            rst_n { lappend ain rst_n; lappend din d_rst }
            dout  { for {set b $msb} {$b >= $lsb} {incr b -1} { lappend ain dout$b; lappend din d_dout$b } }
        }
    }
    set dout_d {}; set aout {}
    foreach pt $outs {
        lassign $pt pn msb lsb
        switch $pn {
            re    { lappend dout_d d_re; lappend aout re }
            raddr { for {set b $msb} {$b >= $lsb} {incr b -1} { lappend dout_d d_ra$b; lappend aout ra$b } }
            default { error "taf_rfread: unexpected output port $pn" }
        }
    }
    append d [cs::adc in $ain $din $vdd]
    append d [cs::dut rd $din $dout_d $so]
    append d [cs::dac out $dout_d $aout $vdd $tr]
    set nodes {}
    foreach pin $pins { lappend nodes [rfb::node $pin] }
    append d "XDUT [join $nodes] $sub\n"
    for {set b 0} {$b < $bits} {incr b} { append d "CL$b dout$b 0 10f\n" }
    set tend [expr {$t0 + ($n - 1) * $T + $ts + 0.1e-9}]
    set sv "v(clk) v(cap) v(re)"
    for {set b 0} {$b < $abits} {incr b} { append sv " v(ra$b)" }
    for {set b 0} {$b < $bits} {incr b} { append sv " v(dout$b)" }
    # one thread: ngspice's default of two OpenMP threads doubles the CPU time
    # of these decks without shortening them (measured: run 2, 68 s wall either
    # way, 115 s against 67 s CPU)
    append d ".control\nset num_threads=1\nsave $sv\n"
    # 80 ps maximum step (the register-file benches take 40 ps for their
    # timing figures): 14 % fewer Newton iterations (3625 against 4224, tt),
    # the same captured bits; DOUT sits at a rail at every strobe
    append d [format "tran 20p %g 0 80p uic\n" $tend]
    append d "wrdata waves.txt $sv\nquit\n.endc\n.end\n"
    set dk [file join $dir rfread.cir]
    set f [open $dk w]; puts $f $d; close $f
    set key [rr::key $dk $vopts]
    set from [rr::reuse $dir $key [dict get $o -reuse_from] "rfread $name $corner"]
    set t1 [clock milliseconds]
    if {$from ne ""} {
        foreach f $rr::outputs { file copy -force [file join $from $f] $dir }
        set f [open [file join $dir rfread.log]]; set log [read $f]; close $f
    } else {
        set log [sim::run $dk]
    }
    set simt [expr {([clock milliseconds] - $t1) / 1000.0}]
    cs::check_log $log "run 1 ($dk)"
    set f [open [file join $dir rfread.key] w]; puts -nonewline $f $key; close $f

    # --- what the digital side did and captured
    set capf [file join $dir capture.hex]
    if {![file exists $capf]} { error "the digital side wrote no capture.hex: the library did not run or did not capture every word" }
    set got {}
    foreach x [cs::memh $capf] {
        set v [expr {"0x$x"}]
        lappend got [list [expr {$v >> 48}] [expr {($v >> 32) & 0xffff}] [expr {$v & 0xffffffff}]]
    }
    set want {}
    set k 0
    foreach c $cycles {
        lassign $c we wa wd re ra ex
        if {$re} { lappend want [list $k $ra $ex] }
        incr k
    }
    if {[llength $got] != [llength $want]} { error "the digital side captured [llength $got] reads, the pattern has [llength $want]" }
    set nerr 0; set ncmp 0; set errs {}; set errat {}
    foreach g $got w $want {
        if {[lrange $g 0 1] ne [lrange $w 0 1]} { error "the digital side read word [lindex $g 1] in cycle [lindex $g 0], the pattern reads word [lindex $w 1] in cycle [lindex $w 0]" }
        for {set b 0} {$b < $bits} {incr b} {
            incr ncmp
            if {(([lindex $g 2] >> $b) & 1) != (([lindex $w 2] >> $b) & 1)} {
                incr nerr
                lappend errat "[lindex $g 1]:$b"
                lappend errs "cycle [lindex $g 0] word [lindex $g 1] bit $b: captured [expr {([lindex $g 2] >> $b) & 1}], written [expr {([lindex $w 2] >> $b) & 1}]"
            }
        }
    }
    # the hand-off file and the loader's map
    set ph [file join $dir pattern.hex]
    if {![file exists $ph]} { error "the digital side wrote no pattern.hex" }
    set hw [lmap x [cs::memh $ph] { format %032s [string tolower $x] }]
    set rw {}
    foreach g [lsort -integer -index 1 $got] { lappend rw [lindex $g 2] }
    if {$hw ne [loader::gather $org $rw]} { error "pattern.hex ($hw) is not the captured words in the loader's map ([loader::gather $org $rw])" }
    set pslots 0
    set ustore [pattern::unpack $words]; set ucap [pattern::unpack $hw]
    foreach h {H L} { foreach a [dict get $ustore $h] b [dict get $ucap $h] { if {$a != $b} { incr pslots } } }

    # --- analog view at the strobes: margin, agreement, clock-to-out in this run
    set names [concat clk cap re [lmap b [ntf::seq $abits] {string cat ra $b}] [lmap b [ntf::seq $bits] {string cat dout $b}]]
    set W [cs::waves [file join $dir waves.txt] $names]
    set tl [dict get $W time]
    set dists {}; set disagree 0; set cos {}
    foreach g $got {
        lassign $g c a v
        set tk [expr {$t0 + $c * $T}]
        set tsk [expr {$tk + $ts}]
        for {set b 0} {$b < $bits} {incr b} {
            set vl [dict get $W dout$b]
            set i 1
            set va [cs::at $tl $vl $tsk i]
            lappend dists [cs::dist $va [list [expr {$vdd / 2}]]]
            if {($va > $vdd / 2) != (($v >> $b) & 1)} { incr disagree }
            set ia [rw::find $tl $tk]; set ib [rw::find $tl [expr {$tk + $T}]]
            set tc [rfb::last_cross [lrange $tl $ia $ib] [lrange $vl $ia $ib] [expr {$vdd / 2}] $tk [expr {$tk + $T}]]
            if {$tc ne ""} { lappend cos [expr {$tc - $tk}] }
        }
    }
    set margin [cs::closest $dists]
    set co_run [cs::latest $cos]
    set res [dict create variant $name corner $corner period_ns [expr {$T*1e9}] \
        co_datasheet_ns [expr {[dict get $tim co]*1e9}] hold_datasheet_ns [expr {[dict get $tim hold]*1e9}] \
        sample_ns [format %.4f [expr {$ts*1e9}]] co_run_ns [format %.4f [expr {$co_run*1e9}]] \
        reads [llength $got] bits_compared $ncmp bit_errors $nerr bit_errors_at [lsort -unique $errat] pattern_slots_differ $pslots \
        margin_pct [format %.1f [expr {100 * $margin / $vdd}]] analog_disagree $disagree sim_s $simt \
        sim_from [expr {$from eq "" ? "simulated" : $from}] sim_key [lindex [split [string trim $key] \n] end 0]]
    cs::write_tsv [file join $dir results.tsv] [dict keys $res] [list [dict values $res]]
    foreach e [lrange $errs 0 9] { puts "  $e" }
    puts [format "rfread %s %s: T %.2f ns, strobe %.3f ns after CLK (datasheet clock-to-out %.3f, hold %.3f; this run %.3f); %d reads, %d bits compared, %d bit errors; pattern slots differing %d; DOUT margin at the strobes %.1f %% of VDD, analog/logic disagreements %d; sim %.1f s" \
        $name $corner [expr {$T*1e9}] [expr {$ts*1e9}] [expr {[dict get $tim co]*1e9}] [expr {[dict get $tim hold]*1e9}] \
        [expr {$co_run*1e9}] [llength $got] $ncmp $nerr $pslots [expr {100*$margin/$vdd}] $disagree $simt]
    if {$disagree} { error "the captured logic values disagree with the analog DOUT at $disagree strobes" }
    if {$co_run >= $ts} { error "DOUT still moved [format %.3f [expr {$co_run*1e9}]] ns after CLK, after the strobe at [format %.3f [expr {$ts*1e9}]] ns" }
    return $res
}

# the digital side's Verilator parameters for a variant (loader organisation) and NW
proc rr::vopts {org nw} {
    return [list -GBITS=[dict get $org bits] -GAB=[dict get $org abits] -GNREAD=[dict get $org used] -GNW=$nw -GLAG=$loader::lag]
}

# the key of run 1's simulation (tools/sim.tcl): the deck and what it
# includes, the kit, ngspice; the digital side's sources (srcs: {label path}
# pairs, default the tree's), parameters and Verilator
proc rr::key {deck vopts {srcs ""}} {
    variable rtl
    if {$srcs eq ""} { set srcs [lmap f $rtl { list $f [file join $::cetaf_root $f] }] }
    return [sim::key $deck $srcs \
        [list [list "d_cosim taf_rfread parameters" $vopts] [list "verilator --version" [exec verilator --version]]]]
}

# the folder of dirs whose earlier run this one takes ("" to simulate), said
# either way; what: the run's name in the messages
proc rr::reuse {dir key dirs what} {
    variable outputs
    set notes {}
    foreach d $dirs {
        set d [file normalize $d]
        if {$d eq $dir} { lappend notes "$d: this run's own folder"; continue }
        lassign [sim::lookup $key rfread.key [list $d]] from more
        lappend notes {*}$more
        if {$from eq ""} continue
        set miss [lmap f $outputs { expr {[file isfile [file join $from $f]] ? [continue] : $f} }]
        if {[llength $miss]} { lappend notes "$from: equal key, but no [join $miss {, }]"; continue }
        foreach n $notes { puts "$what: not reused: $n" }
        puts "$what: simulation reused from $from (equal key [lindex [split [string trim $key] \n] end 0]: deck, netlist, kit, ngspice, digital side)"
        return $from
    }
    foreach n $notes { puts "$what: not reused: $n" }
    if {[llength $dirs]} { puts "$what: simulating (no earlier run with an equal key)" }
    return ""
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rr::main $::argv} res]} { puts stderr "rfread: ERROR $res"; exit 1 }
    if {[dict get $res bit_errors]} {
        puts "rfread: FAIL [dict get $res bit_errors] bit errors (word:bit [dict get $res bit_errors_at])"
        exit 1
    }
}
