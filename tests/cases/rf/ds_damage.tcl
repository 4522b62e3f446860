# tests/cases/rf/ds_damage.tcl -- damaged copies of the inputs of the datasheet comparison
# (tests/cases/rf/ds_compare.tcl), for its cases that must fail (and the two that must pass
# at its tolerance's edges). Test data only: nothing of the product is changed.
#
#   tclsh tests/cases/rf/ds_damage.tcl -name <variant> -what <case> -ds FILE -out DIR ?-report FILE?
#
#   -ds      the datasheet the copies are made from (the gate's short-form one); -report the
#            spec report (default build/spec/report-<name>.tsv)
#   -what    lib-high | lib-low      views/<name>/ copied to DIR/views, the slow Liberty's minimum
#                                    period (rise and fall) set to the datasheet's printed ss figure
#                                    + / - (its tolerance, half a unit of the last printed digit,
#                                    + 0.0001, one unit of the Liberty's last digit): just past
#            lib-edge-high | lib-edge-low   the same at + / - the tolerance exactly: must pass
#            report-high | report-low   the report copied to DIR/report.tsv, the extracted ss
#                                    clock-to-out (R2) set to the datasheet specification table's
#                                    figure + / - (its tolerance + 0.00001): just past
#            one      the datasheet copied to DIR/<name>.md with one figure of one corner off by one
#                     unit of its last digit, away from the Liberty's figure: the ss minimum CLK
#                     high of the views table
#            garbled  the datasheet copied with the ss minimum period of the views table no number
#            cut      the datasheet copied with the minimum CLK low row of the views table one cell short
#            no-lib   views/<name>/ copied to DIR/views without the slow corner's Liberty
# Prints what it wrote. A bad option, or a datasheet or source without the figure: exit 2, no copy.
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
namespace eval dd {}

proc dd::slurp {path} {
    if {![file readable $path]} { error "$path missing" }
    set f [open $path]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    return $t
}
proc dd::write {path txt} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]; fconfigure $f -encoding utf-8; puts -nonewline $f $txt; close $f
    file rename -force $path.tmp $path
}
# the views table's row of a label -> {line number, cells}
proc dd::row {lines lab} {
    set i 0
    foreach l $lines {
        if {[string match "| $lab |*" $l]} {
            return [list $i [lmap c [split [string range $l 1 end-1] |] {string trim $c}]]
        }
        incr i
    }
    error "the datasheet has no row '$lab'"
}
proc dd::tol {s} {
    set d [expr {[regexp {\.([0-9]+)$} $s -> f] ? [string length $f] : 0}]
    return [expr {0.5 * 10.0 ** (-$d)}]
}
proc dd::copy_views {n out {drop ""}} {
    set src [file join $::cetaf_root views $n]
    set dst [file join $out views]
    file delete -force $dst
    file mkdir $dst
    foreach c {tt ss ff} {
        set fn [lv::file_name $n $c]
        if {![file exists [file join $src $fn]]} { error "[file join $src $fn] missing" }
        if {$c ne $drop} { file copy -force [file join $src $fn] [file join $dst $fn] }
    }
    return $dst
}

set o [param::merge {-name "" -what "" -ds "" -out "" -report ""} $argv]
if {[catch {
    set n [dict get $o -name]
    if {![regexp {^rf[0-9]+x[0-9]+(m[0-9]+)?(d[0-9]+)?$} $n]} { error "parameter '-name' = '$n' is not a variant name" }
    set what [dict get $o -what]
    set cases {lib-high lib-low lib-edge-high lib-edge-low report-high report-low one garbled cut no-lib}
    if {$what ni $cases} { error "parameter '-what' = '$what' not allowed (one of: [join $cases {, }])" }
    set out [dict get $o -out]
    if {$out eq ""} { error "parameter '-out' missing (the folder of the copies)" }
    set ds [dd::slurp [dict get $o -ds]]
    set lines [split $ds \n]
    switch -- $what {
        lib-high - lib-low - lib-edge-high - lib-edge-low {
            lassign [dd::row $lines "minimum period (ns, 50 % duty)"] - cells
            set x [lindex $cells 2]
            if {![string is double -strict $x]} { error "the datasheet's ss minimum period '$x' is not a number" }
            set t [dd::tol $x]
            set step [expr {[string match lib-edge-* $what] ? $t : $t + 0.0001}]
            set v [format %.4f [expr {[string match *high $what] ? $x + $step : $x - $step}]]
            set dst [dd::copy_views $n $out]
            set lib [file join $dst [lv::file_name $n ss]]
            set txt [dd::slurp $lib]
            set re {(timing_type : minimum_period;\s*rise_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \}\s*fall_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \})}
            if {[regsub $re $txt "\\1$v\\2$v\\3" txt] != 1} { error "$lib: no minimum_period entry" }
            dd::write $lib $txt
            puts "ds_damage: $lib: minimum period $v ns (the datasheet prints $x, tolerance $t: [format %+.4f [expr {$v - $x}]])"
        }
        report-high - report-low {
            set rep [dict get $o -report]
            if {$rep eq ""} { set rep [file join $::cetaf_root build spec report-$n.tsv] }
            set x ""
            foreach l $lines {
                if {[regexp {^\| R2 \| clk_to_out \| extracted \| ss \| (\S+) ns \|} $l -> x]} break
            }
            if {![string is double -strict $x]} { error "the datasheet's specification table has no extracted ss clock-to-out" }
            set t [dd::tol $x]
            set v [format %.5f [expr {[string match *high $what] ? $x + $t + 0.00001 : $x - $t - 0.00001}]]
            set rl [split [string trimright [dd::slurp $rep] \n] \n]
            set hit 0
            set rl [lmap l $rl {
                set c [split $l \t]
                if {[lrange $c 0 3] eq [list $n clk_to_out extracted ss]} { lset c 4 $v; incr hit }
                join $c \t
            }]
            if {$hit != 1} { error "$rep has $hit rows of $n clk_to_out extracted ss, want 1" }
            dd::write [file join $out report.tsv] "[join $rl \n]\n"
            puts "ds_damage: [file join $out report.tsv]: $n clk_to_out extracted ss $v ns (the datasheet prints $x, tolerance $t)"
        }
        one - garbled - cut {
            set lab [dict get {one "minimum CLK high (ns)" garbled "minimum period (ns, 50 % duty)" cut "minimum CLK low (ns)"} $what]
            lassign [dd::row $lines $lab] i cells
            set x [lindex $cells 2]
            switch -- $what {
                one {
                    # one unit of the last printed digit AWAY from the Liberty's own figure (the ss
                    # CLK high, min_pulse_width rise_constraint): off by more than the half-unit
                    # tolerance whichever way the datasheet rounded (a figure such as 1.3375, printed
                    # 1.337, is only half a unit from 1.338)
                    if {![string is double -strict $x]} { error "the datasheet's ss minimum CLK high '$x' is not a number" }
                    set lib [file join $::cetaf_root views $n [lv::file_name $n ss]]
                    if {![regexp {timing_type : min_pulse_width;\s*rise_constraint \(scalar\) \{ values \("([-0-9.]+)"\); \}} [dd::slurp $lib] -> lf]} {
                        error "$lib: no min_pulse_width entry"
                    }
                    regexp {\.([0-9]+)$} $x -> fr
                    set u [expr {2 * [dd::tol $x]}]
                    lset cells 2 [format %.[string length $fr]f [expr {$lf > $x ? $x - $u : $x + $u}]]
                }
                garbled { lset cells 2 [string replace $x 1 1 x] }
                cut { set cells [lrange $cells 0 end-1] }
            }
            lset lines $i "| [join $cells { | }] |"
            dd::write [file join $out $n.md] [join $lines \n]
            puts "ds_damage: [file join $out $n.md]: row '$lab' now '[lindex $lines $i]'"
        }
        no-lib {
            set dst [dd::copy_views $n $out ss]
            puts "ds_damage: $dst: the Liberty files of $n without [lv::file_name $n ss]"
        }
    }
} err]} { puts stderr "ds_damage: $err"; exit 2 }
