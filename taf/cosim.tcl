# cosim.tcl -- Verilator builds of the counter, the two muxes and the
# modulator as ngspice d_cosim libraries, and one ngspice smoke run each.
#
# tclsh taf/cosim.tcl -top taf_counter|taf_muxpair|dsm_ef ?-out build/taf/cosim?
#   1. 'ngspice -- vlnggen --build-jobs 2 <rtl files>' in <out>/<top>/ -> <top>.so
#      (fails if the library is not made);
#   2. the port order is read from <top>_obj_dir/inputs.h and outputs.h, every
#      port must be 32 bits or narrower; a d_source file plays the clock and
#      the inputs (bus bits MSB first, as the shim maps them);
#   3. ngspice runs the deck through tools/sim.tcl (which fails on any error
#      line) and this script fails loudly if "d_cosim failed to load" appears
#      or if the library is not named in the log;
#   4. every cycle's outputs (eprint) are compared with the reference: the
#      counter's walk, the pattern bits of tests/cases/taf/long2w.tri.hex, or
#      the Tcl model of the modulator.
set here [file dirname [file normalize [info script]]]
source [file join $here dsm_model.tcl]
source [file join $here pattern.tcl]
source [file join $here rng.tcl]
source [file join $::cetaf_root tools sim.tcl]
namespace eval cosim {
    variable T 10      ;# clock period, ns
    variable ncyc 160
}

# --- the three designs: files, verilator options, stimulus, reference ------
proc cosim::design {top} {
    switch -- $top {
        taf_counter { return [dict create files {rtl/taf_counter.v} vopts {-GWORDS=2}] }
        taf_muxpair { return [dict create files {rtl/taf_muxpair.v rtl/taf_mux64.v} vopts {}] }
        dsm_ef      { return [dict create files {rtl/dsm_ef.v rtl/dsm_amul.v} vopts {}] }
        default { error "parameter 'top' = '$top' not allowed (one of: taf_counter, taf_muxpair, dsm_ef)" }
    }
}

# per-cycle input values (dict port -> value) and expected outputs
proc cosim::vectors {top n} {
    set ins {}; set exp {}
    switch -- $top {
        taf_counter {
            # WORDS=2, last=1: pos 0..63 in word 0, then word 1, then wrap
            set pos 0; set word 0
            for {set c 0} {$c < $n} {incr c} {
                set rst [expr {$c < 2 ? 0 : 1}]
                lappend ins [dict create rst_n $rst en 1 last 1]
                if {!$rst} { set pos 0; set word 0 } else {
                    if {$pos == 63} { set word [expr {($word+1) % 2}] }
                    set pos [expr {($pos+1) % 64}]
                }
                lappend exp [dict create pos $pos word $word wrap [expr {$pos == 63 && $word == 1}]]
            }
        }
        taf_muxpair {
            set words [pattern::load [file join $::cetaf_root tests cases taf long2w.tri.hex]]
            set u [pattern::unpack $words]
            for {set c 0} {$c < $n} {incr c} {
                set w [expr {($c / 64) % 2}]; set s [expr {$c % 64}]
                set v [expr {"0x[lindex $words $w]"}]
                lappend ins [dict create h_hi [expr {($v >> 96) & 0xffffffff}] h_lo [expr {($v >> 64) & 0xffffffff}] \
                    l_hi [expr {($v >> 32) & 0xffffffff}] l_lo [expr {$v & 0xffffffff}] sel $s]
                lappend exp [dict create taf_h [lindex [dict get $u H] [expr {64*$w+$s}]] \
                    taf_l [lindex [dict get $u L] [expr {64*$w+$s}]]]
            }
        }
        dsm_ef {
            # bp order 2, A = 10 (paper parameters P=13 K=10 N=4 F=5)
            set p [dsm::params mode bp order 2 A 10]
            rng::seed 5
            set xs {}
            for {set c 0} {$c < $n} {incr c} { lappend xs [rng::int 0 8191] }
            # two reset cycles (state 0, output 0) then the model
            set run [dsm::run $p [lrange $xs 2 end]]
            for {set c 0} {$c < $n} {incr c} {
                lappend ins [dict create rst_n [expr {$c >= 2}] x [lindex $xs $c] mode 2 order 2 a 10]
                if {$c < 2} { lappend exp [dict create d 0 ovf 0] } else {
                    lassign [lindex $run [expr {$c-2}]] d o
                    lappend exp [dict create d $d ovf $o]
                }
            }
        }
    }
    return [list $ins $exp]
}

# VL_DATA(size,name,msb,lsb) lines -> list of {name msb lsb}
proc cosim::ports {file} {
    set f [open $file]; set txt [read $f]; close $f
    set out {}
    foreach {- name msb lsb} [regexp -all -inline {VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)} $txt] {
        if {$msb - $lsb + 1 > 32} { error "cosim: port '$name' is [expr {$msb-$lsb+1}] bits wide: d_cosim takes at most 32" }
        lappend out [list $name $msb $lsb]
    }
    if {![llength $out]} { error "cosim: no ports in $file" }
    return $out
}

proc cosim::nodes {ports} {
    set l {}
    foreach p $ports {
        lassign $p name msb lsb
        if {$msb == 0 && $lsb == 0} { lappend l $name; continue }
        for {set b $msb} {$b >= $lsb} {incr b -1} { lappend l ${name}_$b }
    }
    return $l
}

proc cosim::bits {ports vals clk} {
    set l {}
    foreach p $ports {
        lassign $p name msb lsb
        set v [expr {$name eq "clk" ? $clk : [dict get $vals $name]}]
        for {set b $msb} {$b >= $lsb} {incr b -1} { lappend l [expr {($v >> $b) & 1}]s }
    }
    return $l
}

proc cosim::main {argv} {
    set o [param::merge {-top "" -out build/taf/cosim} $argv]
    set top [dict get $o -top]
    set d [cosim::design $top]
    set dir [file normalize [file join [dict get $o -out] $top]]
    file delete -force $dir
    file mkdir $dir
    set so [file join $dir $top.so]
    # 1. build
    set files [lmap f [dict get $d files] { file join $::cetaf_root $f }]
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -- vlnggen --build-jobs 2 {*}$files {*}[dict get $d vopts] >& build.log} err]
    cd $here
    if {![file exists $so]} { error "cosim: Verilator/vlnggen did not make $so (see [file join $dir build.log])" }
    puts "cosim: built $so"
    # 2. ports, stimulus
    set ins  [cosim::ports [file join $dir ${top}_obj_dir inputs.h]]
    set outs [cosim::ports [file join $dir ${top}_obj_dir outputs.h]]
    puts "cosim: inputs  [lmap p $ins {format %s\[%d:%d\] {*}$p}]"
    puts "cosim: outputs [lmap p $outs {format %s\[%d:%d\] {*}$p}]"
    lassign [cosim::vectors $top $cosim::ncyc] vin vexp
    set T $cosim::T
    set f [open [file join $dir stim.txt] w]
    puts $f "* time, then the nodes of the adut input list, in order"
    set c 0
    foreach v $vin {
        puts $f "[expr {$c*$T}]n [join [cosim::bits $ins $v 0] { }]"
        puts $f "[expr {$c*$T + $T/2.0}]n [join [cosim::bits $ins $v 1] { }]"
        incr c
    }
    close $f
    set onodes [cosim::nodes $outs]
    set f [open [file join $dir smoke.cir] w]
    puts $f "* d_cosim smoke run of $top (generated by taf/cosim.tcl)"
    puts $f "asrc \[[cosim::nodes $ins]\] stim"
    puts $f ".model stim d_source(input_file=\"stim.txt\")"
    puts $f "adut \[[cosim::nodes $ins]\] \[$onodes\] dut"
    puts $f ".model dut d_cosim(simulation=\"./$top.so\")"
    puts $f ".control\ntran 1n [expr {$c*$T}]n\neprint $onodes\nquit\n.endc\n.end"
    close $f
    # 3. run
    set log [sim::run [file join $dir smoke.cir]]
    if {[regexp {d_cosim failed to load} $log]} { error "cosim: d_cosim failed to load $top.so" }
    # XSPICE code models report as "ERROR **" (not caught by sim.tcl's patterns)
    if {[regexp -line {^.*(ERROR|not read successfully|differ).*$} $log line]} {
        error "cosim: ngspice reported a code-model error: [string trim $line] (see [file join $dir smoke.log])"
    }
    # 4. parse the event table: time then one state per output node
    set events {}
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == [llength $onodes] + 1 && [string is double -strict [lindex $w 0]] \
            && [regexp {^[01UZ][srzu]$} [lindex $w 1]]} { lappend events $w }
    }
    if {[llength $events] == 0} { error "cosim: no output events in the ngspice log: the library did not run" }
    set nerr 0; set first ""
    set c 0
    foreach e $vexp {
        # outputs just before the next falling clock edge (one cycle after the rising edge)
        set ts [expr {($c+1)*$T*1e-9 - 0.5e-9}]
        set st {}
        foreach ev $events { if {[lindex $ev 0] <= $ts} { set st [lrange $ev 1 end] } else break }
        set got {}
        set i 0
        foreach p $outs {
            lassign $p name msb lsb
            set v 0
            for {set b $msb} {$b >= $lsb} {incr b -1} {
                set v [expr {($v << 1) | ([string index [lindex $st $i] 0] eq "1")}]
                incr i
            }
            dict set got $name $v
        }
        foreach k [dict keys $e] {
            if {[dict get $got $k] != [dict get $e $k]} {
                if {!$nerr} { set first "cycle $c: $k = [dict get $got $k], want [dict get $e $k]" }
                incr nerr
            }
        }
        incr c
    }
    puts "cosim: $top: [llength $vexp] cycles, [llength $events] output events, $nerr wrong values $first"
    return [expr {$nerr > 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {cosim::main $::argv} n]} { puts stderr "cosim: ERROR $n"; exit 2 }
    exit $n
}
