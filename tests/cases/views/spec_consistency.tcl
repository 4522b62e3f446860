# tests/cases/views/spec_consistency.tcl -- every timing number of the Verilog
# model (specify block: slow corner; core delays per corner) equals the figure
# of the Liberty views it claims to come from (read again with tools/liberty.tcl
# through cells/rf/verilog.tcl's vm::figures), to the model's 1 ps.
#
#   tclsh tests/cases/views/spec_consistency.tcl ?-params {..}? ?-dir views/<name>? ?-model file.v?
# -model: the model to check (default views/<name>/<name>.v; a damaged copy
# written by tests/cases/views/damage.tcl -what specparam must fail).
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf verilog.tcl]
namespace eval scc {}

proc scc::run {argv} {
    set o [param::merge [dict create -params {} -dir "" -model ""] $argv]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root views $n] }
    set model [dict get $o -model]
    if {$model eq ""} { set model [file join $dir $n.v] }
    set f [open $model]; set txt [read $f]; close $f
    set F [vm::figures $p $dir]
    set S [dict get $F ss]
    # specify block: slow corner
    set want [dict create tCQr [dict get $S cq_rise] tCQf [dict get $S cq_fall] \
        tWH [dict get $S mpwh] tWL [dict get $S mpwl] tPER [dict get $S period]]
    foreach pin {WADDR DIN WE RADDR RE} {
        dict set want tSU_$pin [dict get $S setup_$pin]
        dict set want tH_$pin [dict get $S hold_$pin]
    }
    set bad {}; set n_ok 0
    dict for {k v} $want {
        if {![regexp "specparam $k = (\[-0-9.\]+);" $txt -> got]} { lappend bad "specparam $k missing"; continue }
        if {abs($got - $v) > 0.0005} { lappend bad "specparam $k = $got, Liberty (slow) [format %.4f $v]" } else { incr n_ok }
    }
    # core delays per corner, in the `ifdef blocks
    foreach {c pat} {tt {`ifdef RF_CORNER_TYP(.*?)`elsif} ff {`elsif RF_CORNER_FAST(.*?)`else} ss {`else\s*\n\s*// [^\n]*slow[^\n]*(.*?)`endif}} {
        if {![regexp $pat $txt -> blk]} { lappend bad "no core-delay block of corner $c"; continue }
        set f [dict get $F $c]
        foreach {k v} [list T_HOLD [expr {min([dict get $f cq_rise], [dict get $f cq_fall])}] T_CQ [expr {max([dict get $f cq_rise], [dict get $f cq_fall])}]] {
            if {![regexp "localparam real $k = (\[-0-9.\]+);" $blk -> got]} { lappend bad "$c: $k missing"; continue }
            if {abs($got - $v) > 0.0005} { lappend bad "$c: $k = $got, Liberty [format %.4f $v]" } else { incr n_ok }
        }
    }
    if {[llength $bad]} { error "model [file tail $model] disagrees with its Liberty views: [join $bad {; }]" }
    puts "spec_consistency: [file tail $model]: $n_ok timing numbers equal to the Liberty figures (specify: slow corner; core delays: tt ss ff)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {scc::run $::argv} err]} { puts stderr "spec_consistency: $err"; exit 1 }
}
