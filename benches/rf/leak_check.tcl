# benches/rf/leak_check.tcl -- the Liberty's cell_leakage_power against a figure
# of another run: the standby DC operating point that the gate's extracted
# pattern transient ends with (benches/rf/readwrite.tcl, rw::leakage: clock low,
# ports idle, the words the pattern left; spec row R3), whole block,
# I(VDD) x VDD, at the Liberty's corner. The characterisation
# (benches/rf/liberty.tcl 'power') takes the DC point of another state, the
# one its power run leaves; the two differ by the stored words (1-3 % on the
# variants with views, 2026-12-18). They must agree within 10 %: a factor of
# 2, another corner's figure or a unit slip fails.
#
#   tclsh benches/rf/leak_check.tcl -params {..} -corner tt|ss|ff ?-lib FILE? ?-results FILE?
#
# -lib: the Liberty judged (default views/<name>/<name>_<corner>.lib);
# -results: the pattern run's results (default
# build/rf/<name>/readwrite_extracted/<corner>/results.tsv). Exit 0: agrees;
# 1: differs, or cannot be judged (a file, a field or the corner missing).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
namespace eval lkg {
    variable tol 0.10
}

# the one cell_leakage_power of a Liberty file (nW), or an error
proc lkg::lib_leak {lib} {
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set f [open $lib]; set t [read $f]; close $f
    set v [regexp -all -inline -line {^\s*cell_leakage_power\s*:\s*([-0-9.eE+]+)\s*;} $t]
    if {[llength $v] != 2} { error "[file tail $lib]: [expr {[llength $v] / 2}] cell_leakage_power entries, want 1" }
    if {![regexp -line {^\s*leakage_power_unit\s*:\s*"1nW"\s*;} $t]} { error "[file tail $lib]: leakage_power_unit is not \"1nW\"" }
    return [lindex $v 1]
}

# the pattern run's standby power (nW) at corner c from its results.tsv
proc lkg::run_leak {results c} {
    if {![file exists $results]} { error "pattern run results $results missing (the gate's extracted run of corner $c)" }
    set rows [spec::read_tsv $results]
    set hdr [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        set d {}
        foreach k $hdr v $r { dict set d $k $v }
        if {![dict exists $d corner] || [dict get $d corner] ne $c} continue
        foreach k {ileak_uA vdd} {
            if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { error "$results: no number '$k' for corner $c" }
        }
        return [expr {[dict get $d ileak_uA] * [dict get $d vdd] * 1e3}]
    }
    error "$results holds no row of corner $c"
}

# -> {ok message}
proc lkg::judge {lib_nw run_nw} {
    variable tol
    if {$run_nw <= 0} { return [list 0 "the pattern run's standby power [format %.4f $run_nw] nW is not positive"] }
    set dev [expr {($lib_nw - $run_nw) / $run_nw}]
    set ok [expr {abs($dev) <= $tol}]
    return [list $ok [format "cell_leakage_power %.4f nW, standby DC of the pattern run %.4f nW (%+.2f %%, %g %% allowed)" $lib_nw $run_nw [expr {100 * $dev}] [expr {100 * $tol}]]]
}

proc lkg::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -results ""]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    set res [dict get $o -results]
    if {$res eq ""} { set res [file join [rfb::builddir $p] readwrite_extracted $c results.tsv] }
    lassign [lkg::judge [lkg::lib_leak $lib] [lkg::run_leak $res $c]] ok msg
    if {!$ok} { error "[file tail $lib] differs from the measurement: $msg" }
    puts "leak_check: [file tail $lib] agrees: $msg"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "leak_check.tcl"} {
    if {[catch {lkg::main $::argv} err]} { puts "leak_check: $err"; exit 1 }
}
