# benches/rf/fault_read_stack.tcl -- issue 6 planted fault: the read-stack
# nmos width halved (both devices of the 8T cell's read stack, ra and rg).
#
# Where it is applied: the limit of spec row R2 (clock-to-out <= 2.5 ns) is
# held at ss 1.08 V 125 C on the EXTRACTED view; the schematic view has more
# than 2x margin there (wire capacitance roughly doubles the read path), so
# a fault that only slows the bitline can only be judged on the extracted
# block. The cell's read stack is already at the layout's narrowest device
# (0.30 um, cells/bitcell/layout.tcl), so half of it cannot be drawn: the
# fault is applied as an override to a COPY of the extracted 16x16 netlist
# in build/rf/rf16x16/fault_read_stack/: in the rf_bitcell subcircuit the
# RWL-gated device (ra) and the storage-gated device in series with it (rg)
# get w/2. Nothing else changes (wire capacitance and junctions stay), and no
# source file is touched.
#
# The intended check: the read clock-to-out at ss held against spec row R2
# by the project's spec report, measured by the same bench code as the real
# block (benches/rf/readwrite.tcl, pattern "tight"). The clock period is
# stretched (-period ss 8 ns) so that a slow read is measured as a slow
# clock-to-out and not turned into bit errors by the output latch closing.
# The check passes only if R2 (extracted, ss) FAILs. Caught by another check
# (bit errors) or by none: it fails and says so.
#
#   tclsh benches/rf/fault_read_stack.tcl
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]
source [file join $::cetaf_root tools spec_report.tcl]
namespace eval frs {}

# copy of the extracted netlist with the bitcell's read stack at w*factor;
# returns the number of devices changed (must be 2)
proc frs::override {src dst factor} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set out {}; set in 0; set cell {}; set start 0
    foreach l $lines {
        if {[regexp {^\.subckt rf_bitcell (.*)$} $l]} { set in 1; set start [llength $out] }
        if {$in && [regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos } $l -> d g s]} {
            lappend cell [list [llength $out] $d $g $s]
        }
        if {$in && [string match .ends* $l]} { set in 0 }
        lappend out $l
    }
    # ra: gate RWL; rg: the device sharing ra's non-RBL terminal
    set mid ""; set idx {}
    foreach c $cell {
        lassign $c i d g s
        if {$g eq "RWL"} { lappend idx $i; set mid [expr {$d eq "RBL" ? $s : $d}] }
    }
    if {$mid eq ""} { error "no RWL-gated device in rf_bitcell of $src" }
    foreach c $cell {
        lassign $c i d g s
        if {$g ne "RWL" && ($d eq $mid || $s eq $mid)} { lappend idx $i }
    }
    foreach i $idx {
        set l [lindex $out $i]
        if {![regexp { w=([0-9.]+)u } $l -> w]} { error "no w= on '$l'" }
        lset out $i [regsub { w=[0-9.]+u } $l " w=[format %g [expr {$w * $factor}]]u "]
        puts "fault: [lindex [lindex $out $i] 0] w ${w}u -> [format %g [expr {$w * $factor}]]u"
    }
    set f [open $dst.tmp w]; puts -nonewline $f [join $out \n]; close $f
    file rename -force $dst.tmp $dst
    return [llength $idx]
}

proc frs::main {} {
    set p [rf::params]
    set n [dict get $p name]
    set src [file join [rfb::builddir $p] ext $n.spice]
    if {![file exists $src]} { error "$src missing: run 'make rf-publish' first" }
    set dir [file join [rfb::builddir $p] fault_read_stack]
    file delete -force $dir
    file mkdir [file join $dir meas]
    set ext [file join $dir $n.spice]
    if {[frs::override $src $ext 0.5] != 2} { error "expected 2 read-stack devices in rf_bitcell" }
    set meas [file join $dir meas $n.readwrite.extracted.tsv]
    set caught_by ""
    if {[catch {rw::main [list -view extracted -corners ss -patterns tight -ext $ext \
                              -period {ss 8e-9} -tag fault_read_stack/run -out $meas]} err]} {
        puts "fault: the bench stopped: $err"
        if {[string match "*bit errors*" $err]} { set caught_by "pattern test (bit errors)" }
    }
    set status ""
    if {[file exists $meas]} {
        spec::report -meas [file join $dir meas] -blocks $n -out [file join $dir spec.tsv]
        foreach r [spec::read_tsv [file join $dir spec.tsv]] {
            lassign $r block parameter view corner value unit limit brief st id
            if {$parameter eq "clk_to_out" && $view eq "extracted" && $corner eq "ss"} {
                set status $st
                puts "fault: R2 clk_to_out extracted ss = $value ns (limit $limit): $st"
            }
        }
    }
    if {$status eq "FAIL" && $caught_by eq ""} {
        puts "fault-rf-read-stack: CAUGHT by the read clock-to-out at ss (spec row R2 FAIL, extracted)"
        return 0
    }
    if {$caught_by ne ""} {
        puts "fault-rf-read-stack: NOT caught by the intended check; caught by the $caught_by instead"
    } else {
        puts "fault-rf-read-stack: NOT caught: R2 at ss still passes with the read stack halved"
    }
    return 1
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fault_read_stack.tcl"} {
    if {[catch {set rc [frs::main]} err]} { puts stderr "fault_read_stack: $err"; exit 2 }
    exit $rc
}
