# tests/cases/views/damage.tcl -- writes a damaged copy of one committed view of
# a register-file variant (views/<name>/) for a planted-fault line of the gate:
# the product's own check is then run on the copy and must fail with its own
# verdict (tests/foundation/expect_fail.sh). The views are read, never written.
#
#   tclsh tests/cases/views/damage.tcl -what WHAT ?-params {..}? ?-corner tt|ss|ff?
#        ?-record FILE? -out FILE
#
#   rows        a Liberty (-corner): the last row of the CLK->DOUT cell_rise table
#               left out (OpenSTA warns; tests/cases/views/sta_check.tcl -lib)
#   cut         a Liberty (-corner) cut short: its first half only, ending inside
#               a group (tests/cases/views/sta_check.tcl -lib must fail)
#   cell_rise   a Liberty (the corner of -record, a measurement record written by
#               benches/rf/lib_check.tcl): the cell_rise entry at the record's CLK
#               slew and load set to 1.1 x the record's cell_rise, twice the 5 %
#               tolerance (judged by tests/cases/views/lib_judge.tcl)
#   constraint  a Liberty (the corner of -record, whose test has trials): the
#               constraint the trials tested (rise and fall, first CLK slew) moved
#               up by 4 x its tolerance lk::tol, so the trial that passed at the old
#               figure + tol lies at or below the new figure - tol (the figure is
#               now too large; tests/cases/views/lib_judge.tcl)
#   wbit0       the Verilog model: bit 0 of every write inverted
#               (benches/rf/model_check.tcl -model)
#   specparam   the Verilog model: the RADDR setup specparam 50 ps larger
#               (tests/cases/views/spec_consistency.tcl -model)
#
# The copy is read back and the damaged figure compared: a damage that finds
# nothing to change, or changes nothing, fails here. -out must lie under build/.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf lib_check.tcl]
namespace eval dmg {}

proc dmg::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

proc dmg::cell_table {path n tb} {
    set cell [lib::group [lib::parse $path] cell $n]
    return [lib::table [lib::group [lib::timing [lib::group $cell bus DOUT] CLK rising_edge] $tb]]
}

# the index of x in a Liberty axis (a grid point), or an error
proc dmg::axis_index {axis x what} {
    set i 0
    foreach a $axis {
        if {abs($a - $x) < 1e-9} { return $i }
        incr i
    }
    error "the record's $what $x is not a point of the Liberty's axis ($axis)"
}

# set entry col of row row (0-based) of the values of the first table opened by
# a line matching start (a regexp; from line from on) in lines -> {lines' lineno}
proc dmg::set_entry {lines from start row col new} {
    set i $from; set N [llength $lines]
    while {$i < $N && ![regexp $start [lindex $lines $i]]} { incr i }
    if {$i >= $N} { error "no table matching '$start'" }
    set r -1
    for {incr i} {$i < $N} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*values \(} $l] || ($r >= 0 && [regexp {^\s*"} $l])} {
            incr r
            if {$r == $row} {
                if {![regexp {"([^"]*)"} $l -> vals]} { error "line [expr {$i + 1}]: no quoted row" }
                set vl [split [string map {" " ""} $vals] ,]
                if {$col >= [llength $vl]} { error "line [expr {$i + 1}]: row has [llength $vl] entries, no entry $col" }
                lset vl $col $new
                lset lines $i [string map [list "\"$vals\"" "\"[join $vl {, }]\""] $l]
                return [list $lines $i]
            }
        } elseif {$r >= 0 || [regexp {\}} $l]} {
            break
        }
    }
    error "no row $row in the table matching '$start'"
}

proc dmg::write {out txt} {
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $out.tmp $out
}

proc dmg::main {argv} {
    set o [param::merge [dict create -what "" -params {} -corner "" -record "" -out ""] $argv]
    set what [dict get $o -what]
    set whats {rows cut cell_rise constraint wbit0 specparam}
    if {$what ni $whats} { error "option '-what' = '$what' not allowed (one of: [join $whats {, }])" }
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set out [dict get $o -out]
    if {$out eq ""} { error "option '-out' is required" }
    set out [file normalize $out]
    if {![string match "[file normalize [file join $::cetaf_root build]]/*" $out]} { error "option '-out': a damaged copy goes under build/, not to $out" }
    set views [file join $::cetaf_root views $n]
    set c [dict get $o -corner]
    set M {}
    if {[dict get $o -record] ne ""} {
        set rec [dict get $o -record]
        if {![file exists $rec]} { error "measurement record $rec missing (run benches/rf/lib_check.tcl first)" }
        set M [lc::read_kv $rec]
        foreach k {name corner test slew load cell_rise} {
            if {![dict exists $M $k]} { error "$rec has no '$k'" }
        }
        if {[dict get $M name] ne $n} { error "$rec is of [dict get $M name], not $n" }
        if {$c eq ""} { set c [dict get $M corner] }
        if {$c ne [dict get $M corner]} { error "$rec is of corner [dict get $M corner], not $c" }
    }
    if {$what in {rows cut cell_rise constraint}} {
        if {$what ni {rows cut} && $M eq ""} { error "-what $what needs -record (a measurement record of benches/rf/lib_check.tcl)" }
        if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
        set src [file join $views [lv::file_name $n $c]]
    } else {
        set src [file join $views $n.v]
    }
    if {![file exists $src]} { error "$src missing" }
    set txt [dmg::slurp $src]
    switch -- $what {
        cut {
            set k [expr {[string length $txt] / 2}]
            dmg::write $out [string range $txt 0 $k]
            set got [string length [dmg::slurp $out]]
            if {$got >= [string length $txt]} { error "the copy is not shorter than the view" }
            puts "damaged copy $out: the first $got of [string length $txt] characters of [file tail $src]"
        }
        rows {
            # drop the last row of the cell_rise table
            if {![regexp {(cell_rise \([^)]*\) \{[^\}]*?)(, \\\n\s*"[^"]*")(\);)} $txt -> a b e]} { error "no cell_rise table in $src" }
            set txt [string map [list "$a$b$e" "$a$e"] $txt]
            dmg::write $out $txt
            set r0 [llength [lindex [dmg::cell_table $src $n cell_rise] 2]]
            set r1 [llength [lindex [dmg::cell_table $out $n cell_rise] 2]]
            if {$r1 != $r0 - 1} { error "the copy's cell_rise table has $r1 rows, the view's $r0: not one row less" }
            puts "damaged copy $out: the cell_rise table has $r1 rows, its CLK-slew axis [llength [lindex [dmg::cell_table $out $n cell_rise] 0]] points"
        }
        cell_rise {
            lassign [dmg::cell_table $src $n cell_rise] i1 i2 rows
            set si [dmg::axis_index $i1 [dict get $M slew] "CLK slew"]
            set li [dmg::axis_index $i2 [dict get $M load] "load"]
            set old [lindex $rows $si $li]
            set new [format %.4f [expr {1.1 * [dict get $M cell_rise]}]]
            lassign [dmg::set_entry [split $txt \n] 0 {^\s*cell_rise \(} $si $li $new] lines
            dmg::write $out [join $lines \n]
            set got [lindex [dmg::cell_table $out $n cell_rise] 2 $si $li]
            if {abs($got - $new) > 1e-6 || abs($got - $old) < 1e-6} { error "the copy's cell_rise entry is $got: not changed from $old to $new" }
            puts "damaged copy $out: cell_rise at CLK slew [dict get $M slew] ns, load [dict get $M load] pF: $old -> $new ns (the record's [format %.4f [dict get $M cell_rise]] ns x 1.1)"
        }
        constraint {
            set test [dict get $M test]
            if {$test eq "none"} { error "the record [dict get $o -record] has no constraint test (-test none)" }
            lassign [dict get $lv::tests $test] pin kind
            set v [dict get [lk::lib_point $src $n $test] cons]
            set new [format %.4f [expr {$v + 4 * [lk::tol $v]}]]
            set lines [split $txt \n]
            set g [lsearch -regexp $lines "^\\s*(pin|bus) \\($pin\\) \\\{"]
            if {$g < 0} { error "no pin or bus $pin in $src" }
            set t [lsearch -start $g -regexp $lines "^\\s*timing_type : ${kind}_rising;"]
            if {$t < 0} { error "no ${kind}_rising timing of $pin in $src" }
            foreach tb {rise_constraint fall_constraint} {
                lassign [dmg::set_entry $lines $t "^\\s*$tb \\(" 0 0 $new] lines
            }
            dmg::write $out [join $lines \n]
            set got [dict get [lk::lib_point $out $n $test] cons]
            set cell [lib::group [lib::parse $out] cell $n]
            set gr [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
            set gotf [lindex [lib::table [lib::group [lib::timing $gr CLK ${kind}_rising] fall_constraint]] 2 0 0]
            if {abs($got - $new) > 1e-6 || abs($gotf - $new) > 1e-6} { error "the copy's $kind of $pin is $got (rise) / $gotf (fall), not $new" }
            puts "damaged copy $out: $test ($kind of $pin) at the first CLK slew: $v -> $new ns (+ 4 x tol [format %.4f [lk::tol $v]] ns)"
        }
        wbit0 {
            set bb [dict get $p bits]
            set k "      else mem\[WADDR\] = DIN;"
            if {[regexp -all -- [string map {\[ \\\[ \] \\\]} $k] $txt] != 1} { error "$src: not one line '[string trim $k]'" }
            set txt [string map [list $k "      else mem\[WADDR\] = DIN ^ ${bb}'d1;"] $txt]
            dmg::write $out "// DAMAGED COPY of $n.v (tests/cases/views/damage.tcl -what wbit0): bit 0 of every write inverted\n$txt"
            if {![string match "*mem\\\[WADDR\\\] = DIN ^ ${bb}'d1;*" [dmg::slurp $out]]} { error "$out: the write was not changed" }
            puts "damaged copy $out: every write stores DIN ^ ${bb}'d1"
        }
        specparam {
            if {![regexp {specparam tSU_RADDR = (\S+);} $txt -> v]} { error "no tSU_RADDR in $src" }
            set new [format %.4f [expr {$v + 0.05}]]
            set txt [string map [list "specparam tSU_RADDR = $v;" "specparam tSU_RADDR = $new;"] $txt]
            dmg::write $out $txt
            if {![regexp {specparam tSU_RADDR = (\S+);} [dmg::slurp $out] -> got] || abs($got - $v - 0.05) > 1e-6} { error "$out: tSU_RADDR not moved by 50 ps" }
            puts "damaged copy $out: tSU_RADDR $v -> $new ns"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dmg::main $::argv} err]} { puts stderr "damage: $err"; exit 1 }
}
