# benches/rf/halfselect.tcl -- the word lines of the other bank during a write
# (column mux, issue 13). With mux 2 each cell row carries both banks' write
# word lines on neighbouring Metal3 tracks (0.21 um apart over the whole row):
# when the addressed bank's word line rises, the other bank's, held low by its
# driver, is pulled up through the coupling. Its cells share the write bitlines
# that are being driven, so the bump must stay well below the access devices'
# threshold. One short transient: write bank 0 and bank 1 of row 0 (words 0
# and 1) with opposite data, then read both back.
#   - wwl_selected_peak: the addressed bank's word line (V, should reach VDD)
#   - wwl_other_peak: the other bank's word line in the same cycle (mV), worst
#     of the two writes
#   - bit errors of the read-back (must be 0)
#
#   tclsh benches/rf/halfselect.tcl ?-view extracted|schematic? ?-corners "ff tt"?
#        ?-params {words 32 bits 8 mux 2}?
# Results: build/rf/<name>/halfselect/results.tsv (not a spec row).
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]
namespace eval hs {}

proc hs::run {p view corner dir} {
    set dut [rfb::dut $view $p $dir]
    set bits [dict get $p bits]
    set mux [dict get $p mux]
    if {$mux < 2} { error "halfselect: parameter 'mux' = '$mux': the bench needs mux >= 2" }
    set ones [expr {(1 << $bits) - 1}]
    set a [expr {0x5555 & $ones}]; set b [expr {0xAAAA & $ones}]
    # we wa wd re ra expect: idle, write word 0 (bank 0), write word 1 (bank 1),
    # read word 0, read word 1, idle
    set cycles [list {0 - - 0 - -} [list 1 0 $a 0 - -] [list 1 1 $b 0 - -] \
                     [list 0 - - 1 0 $a] [list 0 - - 1 1 $b] {0 - - 0 - -}]
    set T [dict get $rw::period $corner]
    set vdd [sim::vdd $corner]
    set so [dict create -corner $corner -period $T -setup 0.45 -tr 50e-12 \
        -cl 10e-15 -tail 0.5e-9 -step 20e-12 -tmax 40e-12 -when {}]
    lassign [rfb::deck $p $dut $cycles $so ""] - times
    set ctl "let nerr = 0\n"
    foreach k {3 4} {
        set ex [lindex $cycles $k 5]
        set ts [format %.6e [expr {[lindex $times $k] + 0.98 * $T}]]
        for {set i 0} {$i < $bits} {incr i} {
            set want [expr {($ex >> $i) & 1}]
            append ctl "meas tran s_${k}_$i FIND v(dout$i) AT=$ts\n"
            append ctl [expr {$want ? "if s_${k}_$i < [expr {0.8 * $vdd}]\n" : "if s_${k}_$i > [expr {0.2 * $vdd}]\n"}]
            append ctl "let nerr = nerr + 1\nend\n"
        }
    }
    append ctl "echo bit_errors = \$&nerr\n"
    # the word lines of row 0 in the two write cycles
    foreach k {1 2} sel {0 1} oth {1 0} {
        set t0 [format %.6e [lindex $times $k]]; set t1 [format %.6e [expr {[lindex $times $k] + $T}]]
        append ctl "meas tran sel_$k MAX v(xdut.wwl${sel}_0) FROM=$t0 TO=$t1\n"
        append ctl "meas tran oth_$k MAX v(xdut.wwl${oth}_0) FROM=$t0 TO=$t1\n"
        append ctl "echo sel_$k = \$&sel_$k\necho oth_$k = \$&oth_$k\n"
    }
    lassign [rfb::deck $p $dut $cycles $so $ctl] deck
    set deck [string map [list "save v(clk)" "save v(xdut.wwl0_0) v(xdut.wwl1_0) v(clk)"] $deck]
    set dk [file join $dir hs_$corner.cir]
    set f [open $dk w]; puts $f $deck; close $f
    if {[file normalize [file dirname [lindex $dut 0]]] ne [file normalize $dir]} {
        file copy -force [lindex $dut 0] $dir
    }
    set t0 [clock seconds]
    set log [sim::run $dk]
    set r [dict create corner $corner view $view \
        bit_errors [expr {int([sim::value $log bit_errors])}] \
        wwl_selected_peak_V [format %.3f [expr {min([sim::value $log sel_1], [sim::value $log sel_2])}]] \
        wwl_other_peak_mV [format %.1f [expr {1000 * max([sim::value $log oth_1], [sim::value $log oth_2])}]] \
        vdd $vdd sim_s [expr {[clock seconds] - $t0}]]
    return $r
}

proc hs::main {argv} {
    set o [rfb::opts $argv [dict create -view extracted -corners {ff tt} -params {words 32 bits 8 mux 2}]]
    set p [rf::params {*}[dict get $o -params]]
    set dir [file join [rfb::builddir $p] halfselect_[dict get $o -view]]
    file mkdir $dir
    set rows {}; set bad 0
    foreach c [dict get $o -corners] {
        set r [hs::run $p [dict get $o -view] $c $dir]
        puts [format "%-3s %-10s selected word line peak %.3f V (VDD %s), other bank's %.1f mV, read-back bit errors %d (sim %d s)" \
            $c [dict get $o -view] [dict get $r wwl_selected_peak_V] [dict get $r vdd] \
            [dict get $r wwl_other_peak_mV] [dict get $r bit_errors] [dict get $r sim_s]]
        if {[dict get $r bit_errors]} { set bad 1 }
        lappend rows $r
    }
    set keys {corner view vdd wwl_selected_peak_V wwl_other_peak_mV bit_errors sim_s}
    set f [open [file join $dir results.tsv].tmp w]
    puts $f [join $keys \t]
    foreach r $rows { puts $f [join [lmap k $keys {dict get $r $k}] \t] }
    close $f
    file rename -force [file join $dir results.tsv].tmp [file join $dir results.tsv]
    if {$bad} { error "halfselect: read-back bit errors" }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "halfselect.tcl"} {
    if {[catch {hs::main $::argv} err]} { puts stderr "halfselect: $err"; exit 1 }
}
