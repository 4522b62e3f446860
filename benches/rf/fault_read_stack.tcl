# benches/rf/fault_read_stack.tcl -- issue 6 planted fault: the read-stack
# nmos width halved (both devices of the 8T cell's read stack, ra and rg),
# DRAWN in the layout of a fault copy of the block.
#
#   tclsh benches/rf/fault_read_stack.tcl ?-params {name value ...}? ?-judge block?
#        ?-how layout|override? ?-period T? ?-signoff 1|0?
#
# -params: the variant under test (any rf::params variant; default rf16x16).
# The fault copy is that variant with name <name>_frs and the cell's rg_w and
# ra_w halved (0.30 -> 0.15 um: a dog-bone strip, cells/bitcell/layout.tcl;
# drive 2's 0.60 -> 0.30). It is generated under build/rf/<name>/fault_read_stack/:
# layout with the halved cell (cells/rf/flow.tcl layout), the kit's KLayout
# deck and Magic DRC (zero errors), netgen LVS (match, sizes), C extraction.
# A fault copy that does not pass DRC and LVS is not a legal layout: the
# bench stops (the fault must be caught by R2, not by sign-off).
# -how override: the older form of the fault, both read-stack devices of the
# published extracted netlist overridden to w/2 (junctions unchanged), no layout.
#
# The intended check: the read clock-to-out at ss held against the
# clk_to_out row of the spec table (R2 for rf16x16) by the project's spec
# report, measured by the same bench code as the real block
# (benches/rf/readwrite.tcl, pattern "tight", extracted view). The clock
# period is stretched (-period, default 8 ns at ss) so that a slow read is
# measured as a slow clock-to-out and not turned into bit errors by the output
# latch closing. -judge: the spec block whose row judges the figure (default:
# the variant's name; the table holds clk_to_out rows for rf16x16 only today).
# Exit 0 only if the row FAILs at ss (caught); exit 1 if it passes or another
# check (bit errors) caught it; exit 2 on a bench failure.
#
# -check liberty: the intended check is instead the CI re-measure of the
# block's committed slow-corner Liberty (benches/rf/lib_check.tcl, the gate's
# views-<name>-lib-ss): the fault copy's worst rising and falling DOUT edge
# at ss, at the bench's CLK edge and load (grid points of the tables), against
# cell_rise / cell_fall of views/<name>/<name>_slow_1p08V_125C.lib; caught
# when either differs by more than the check's 5 %. This is how the fault is
# caught on the 16x16, whose R2 margin (13 %) is larger than the fault's
# effect (spec/unmet.tsv U1, reports/rf_read_stack.md).
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]
source [file join $::cetaf_root tools spec_report.tcl]
source [file join [file dirname [file normalize [info script]]] lib_check.tcl]
namespace eval frs {}

# -check liberty: the fault copy's run (results.tsv of readwrite) against the
# unfaulted block's committed Liberty at corner c, as lib_check compares the
# real block: {caught message}
proc frs::judge_liberty {p c results} {
    set n [dict get $p name]
    set lib [file join $::cetaf_root views $n [lv::file_name $n $c]]
    if {![file exists $lib]} { error "Liberty $lib missing: -check liberty needs the block's committed views" }
    set rows {}
    foreach l [split [string trim [lc::slurp $results]] \n] { if {[string index $l 0] ne "#"} { lappend rows [split $l \t] } }
    set M {}
    foreach k [lindex $rows 0] v [lindex $rows 1] { dict set M $k $v }
    set M [dict create slew [dict get $M clk_slew_ns] load [dict get $M dout_load_pF] \
        cell_rise [dict get $M clk_to_out_rise_ns] cell_fall [dict get $M clk_to_out_fall_ns]]
    lassign [lk::rw_point $M] si li
    set want [lk::lib_point $lib $n none $si $li]
    set caught 0; set msg {}
    foreach k {cell_rise cell_fall} {
        set m [dict get $M $k]; set l [dict get $want $k]
        set dev [expr {($l - $m) / $m * 100}]
        set bad [expr {abs($dev) > $lk::tol_rel * 100}]
        if {$bad} { set caught 1 }
        lappend msg [format "%s Liberty %.4f ns, fault copy %.4f ns (%+.2f %%%s)" $k $l $m $dev [expr {$bad ? ", beyond 5 %" : ""}]]
    }
    return [list $caught "[file tail $lib] at CLK slew [dict get $want slew] ns, load [dict get $want load] pF: [join $msg {; }]"]
}

# copy of the extracted netlist with the bitcell's read stack at w*factor;
# returns the number of devices changed (must be 2)
proc frs::override {src dst factor} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set out {}; set in 0; set cell {}
    foreach l $lines {
        if {[regexp {^\.subckt rf_bitcell (.*)$} $l]} { set in 1 }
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

# the fault copy's parameters: same variant, name <name>_frs, read stack / 2
proc frs::fault_params {params} {
    set p [rf::params {*}$params]
    set cp [bitcell::params {*}[dict get $p cell]]
    set cell [dict get $p cell]
    foreach k {rg_w ra_w} { dict set cell $k [format %g [expr {[dict get $cp $k] / 2.0}]] }
    set fp [dict merge $params [dict create name [dict get $p name]_frs cell $cell]]
    rf::params {*}$fp
    return $fp
}

# one step of the block flow in its own process; output to the log
proc frs::flow {step params dir} {
    set t0 [clock seconds]
    set rc [catch {exec tclsh [file join $::cetaf_root cells rf flow.tcl] $step \
        -params $params -dir $dir 2>@1} out]
    foreach l [split $out \n] { if {[string match "$step:*" $l] || [string match "lvs:*" $l] || [string match "drc:*" $l]} { puts "fault: $l" } }
    if {$rc} {
        set why [lsearch -all -inline -regexp [split $out \n] {^rf flow|error|failed}]
        error "the fault copy failed $step: [join [lrange $why 0 2] {; }]"
    }
    return [expr {[clock seconds] - $t0}]
}

# The LVS that passed the fault copy must compare device sizes: the same
# layout against the schematic of the unfaulted cell (same name, other read
# stack) has to fail on property errors.
proc frs::lvs_sizes {params fp ld dir} {
    set fn [dict get [rf::params {*}$fp] name]
    set wp [dict merge $params [dict create name $fn]]
    file mkdir $dir
    file copy -force [file join $ld $fn.lvs.spice] $dir
    rf::netlist [file join $dir sch.spice] {*}$wp
    set rc [catch {exec tclsh [file join $::cetaf_root cells rf flow.tcl] lvs -params $wp -dir $dir 2>@1} out]
    if {!$rc || ![regexp {property errors} $out]} {
        error "LVS passed the fault copy against the schematic of the unfaulted cell: it does not compare the read-stack sizes ($out)"
    }
    puts "fault: LVS of the fault copy against the unfaulted schematic fails on property errors (sizes are compared)"
}

proc frs::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -judge "" -how layout -period 8e-9 -signoff 1 -check r2]]
    if {[dict get $o -how] ni {layout override}} {
        error "option '-how' = '[dict get $o -how]' not allowed (one of: layout, override)"
    }
    if {[dict get $o -check] ni {r2 liberty}} {
        error "option '-check' = '[dict get $o -check]' not allowed (one of: r2, liberty)"
    }
    set params [dict get $o -params]
    set p [rf::params {*}$params]
    set n [dict get $p name]
    set judge [expr {[dict get $o -judge] eq "" ? $n : [dict get $o -judge]}]
    # the row that judges: must exist before anything runs
    set row ""
    foreach r [spec::read_spec [file join $::cetaf_root spec spec.tsv] [spec::read_corners]] {
        if {[dict get $r block] eq $judge && [dict get $r parameter] eq "clk_to_out"} { set row $r }
    }
    if {$row eq ""} {
        error "spec table has no clk_to_out row for block '$judge' (option -judge names the block whose row holds the figure, e.g. rf16x16)"
    }
    set dir [file join [rfb::builddir $p] fault_read_stack]
    file delete -force $dir
    file mkdir [file join $dir meas]
    set t0 [clock seconds]
    if {[dict get $o -how] eq "override"} {
        set fp $params
        set src [file join [rfb::builddir $p] ext $n.spice]
        if {![file exists $src]} { error "$src missing: build and publish $n first (make rf-publish)" }
        set ext [file join $dir $n.spice]
        if {[frs::override $src $ext 0.5] != 2} { error "expected 2 read-stack devices in rf_bitcell" }
    } else {
        set fp [frs::fault_params $params]
        set fn [dict get [rf::params {*}$fp] name]
        puts "fault: $fn = $n with cell {[dict get $fp cell]}"
        set ld [file join $dir layout]
        set tl [frs::flow layout $fp $ld]
        set td 0; set tv 0
        if {[dict get $o -signoff]} {
            set td [frs::flow drc $fp $ld]
            set tv [frs::flow lvs $fp $ld]
            frs::lvs_sizes $params $fp $ld [file join $dir lvs_sizes]
        }
        puts "fault: layout $tl s, DRC $td s, LVS $tv s"
        set ext [file join $ld $fn.spice]
    }
    set meas [file join $dir meas $n.readwrite.extracted.tsv]
    set caught_by ""
    set ts [clock seconds]
    if {[catch {rw::main [list -params $fp -view extracted -corners ss -patterns tight -ext $ext \
                              -period [list ss [dict get $o -period]] -tag fault_read_stack/run -out $meas.raw]} err]} {
        puts "fault: the bench stopped: $err"
        if {[string match "*bit errors*" $err]} { set caught_by "pattern test (bit errors)" } else { error $err }
    }
    puts "fault: readwrite ss [expr {[clock seconds] - $ts}] s"
    set status ""
    if {[file exists $meas.raw]} {
        # the fault copy's records, under the name of the block whose row judges them
        set recs {}
        foreach r [spec::read_tsv $meas.raw] { lset r 0 $judge; lappend recs $r }
        meas::write $meas $recs
        file delete $meas.raw
        spec::report -meas [file join $dir meas] -blocks $judge -out [file join $dir spec.tsv]
        foreach r [spec::read_tsv [file join $dir spec.tsv]] {
            lassign $r block parameter view corner value unit limit brief st id
            if {$parameter eq "clk_to_out" && $view eq "extracted" && $corner eq "ss"} {
                set status $st
                puts "fault: $id clk_to_out extracted ss = $value ns (limit $limit): $st"
            }
        }
    }
    puts "fault: total [expr {[clock seconds] - $t0}] s"
    if {[dict get $o -check] eq "liberty" && $caught_by eq ""} {
        set fn [dict get [rf::params {*}$fp] name]
        lassign [frs::judge_liberty $p ss [file join [rfb::builddir [rf::params {*}$fp]] fault_read_stack run results.tsv]] caught msg
        puts "fault: $msg"
        puts "fault: R2 meanwhile: $status"
        if {$caught} {
            puts "fault-rf-read-stack: CAUGHT by the CI re-measure of the committed Liberty at ss ($n: $fn is slower than its views)"
            return 0
        }
        puts "fault-rf-read-stack: NOT caught: the fault copy agrees with $n's Liberty within 5 % at ss"
        return 1
    }
    if {$status eq "FAIL" && $caught_by eq ""} {
        puts "fault-rf-read-stack: CAUGHT by the read clock-to-out at ss ([dict get $row id] FAIL, extracted, $n)"
        return 0
    }
    if {$caught_by ne ""} {
        puts "fault-rf-read-stack: NOT caught by the intended check; caught by the $caught_by instead ($n)"
    } else {
        puts "fault-rf-read-stack: NOT caught: [dict get $row id] at ss still passes with the read stack halved ($n)"
    }
    return 1
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fault_read_stack.tcl"} {
    if {[catch {set rc [frs::main $::argv]} err]} { puts stderr "fault_read_stack: $err"; exit 2 }
    exit $rc
}
