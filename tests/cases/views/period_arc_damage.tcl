# tests/cases/views/period_arc_damage.tcl -- damaged copies of a variant's committed
# Liberty (default the ss one) for the planted cases of benches/rf/period_arc_check.tcl
# (tests/checks/views.gen.tcl, views-<name>-period-arc-*). The views are read, never
# written; the copy goes under build/ and is read back.
#
#   tclsh tests/cases/views/period_arc_damage.tcl -what period|cell_rise ?-params {..}?
#        ?-corner ss? ?-record FILE? -out FILE
#
#   period     the minimum_period of CLK (rise and fall constraint) x 0.95: 5 % too short
#   cell_rise  the CLK->DOUT cell_rise entry at the record's CLK slew and DOUT load
#              (grid points) set to 0.9 x the record's measured latest rising
#              clock-to-out (-record: a record of benches/rf/period_arc_check.tcl):
#              10 % too small
source [file join [file dirname [file normalize [info script]]] damage.tcl]
namespace eval pad {}

proc pad::main {argv} {
    set o [param::merge [dict create -what "" -params {} -corner ss -record "" -out ""] $argv]
    set what [dict get $o -what]
    if {$what ni {period cell_rise}} { error "option '-what' = '$what' not allowed (one of: period, cell_rise)" }
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    set out [dict get $o -out]
    if {$out eq ""} { error "option '-out' is required" }
    set out [file normalize $out]
    if {![string match "[file normalize [file join $::cetaf_root build]]/*" $out]} { error "option '-out': a damaged copy goes under build/, not to $out" }
    set src [file join $::cetaf_root views $n [lv::file_name $n $c]]
    if {![file exists $src]} { error "$src missing" }
    set txt [dmg::slurp $src]
    set lines [split $txt \n]
    switch -- $what {
        period {
            set old [dict get [lib::clk_figures [lib::group [lib::group [lib::parse $src] cell $n] pin CLK]] period]
            set new [format %.4f [expr {0.95 * $old}]]
            set t [lsearch -regexp $lines {^\s*timing_type : minimum_period;}]
            if {$t < 0} { error "no minimum_period timing in $src" }
            foreach tb {rise_constraint fall_constraint} {
                set i [lsearch -start $t -regexp $lines "^\\s*$tb \\(scalar\\) \\{ values \\(\"\[^\"\]*\"\\); \\}"]
                if {$i < 0 || $i > $t + 3} { error "no scalar $tb under the minimum_period timing of $src" }
                regsub {values \("[^"]*"\)} [lindex $lines $i] "values (\"$new\")" l
                lset lines $i $l
            }
            dmg::write $out [join $lines \n]
            set got [dict get [lib::clk_figures [lib::group [lib::group [lib::parse $out] cell $n] pin CLK]] period]
            if {abs($got - $new) > 1e-6 || abs($got - $old) < 1e-6} { error "the copy's minimum period is $got: not changed from $old to $new" }
            puts "damaged copy $out: minimum_period $old -> $new ns (x 0.95)"
        }
        cell_rise {
            set rec [dict get $o -record]
            if {$rec eq "" || ![file exists $rec]} { error "-what cell_rise needs -record (a record of benches/rf/period_arc_check.tcl): '$rec' missing" }
            set M [lc::read_kv $rec]
            foreach k {name corner slew load cell_rise} { if {![dict exists $M $k]} { error "$rec has no '$k'" } }
            if {[dict get $M name] ne $n || [dict get $M corner] ne $c} { error "$rec is of [dict get $M name] [dict get $M corner], not $n $c" }
            lassign [dmg::cell_table $src $n cell_rise] i1 i2 rows
            set si [dmg::axis_index $i1 [dict get $M slew] "CLK slew"]
            set li [dmg::axis_index $i2 [dict get $M load] "load"]
            set old [lindex $rows $si $li]
            set new [format %.4f [expr {0.9 * [dict get $M cell_rise]}]]
            lassign [dmg::set_entry $lines 0 {^\s*cell_rise \(} $si $li $new] lines
            dmg::write $out [join $lines \n]
            set got [lindex [dmg::cell_table $out $n cell_rise] 2 $si $li]
            if {abs($got - $new) > 1e-6 || abs($got - $old) < 1e-6} { error "the copy's cell_rise entry is $got: not changed from $old to $new" }
            puts "damaged copy $out: cell_rise at CLK slew [dict get $M slew] ns, load [dict get $M load] pF: $old -> $new ns (the record's [format %.4f [dict get $M cell_rise]] ns x 0.9)"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pad::main $::argv} err]} { puts stderr "period_arc_damage: $err"; exit 1 }
}
