# tests/cases/worst/lib.tcl -- the case helpers of the worst-value tests
# (blocks_worst.tcl, flow_worst.tcl). Counters ::nok and ::nfail.
set ::nok 0
set ::nfail 0
# case name got want: numbers (or lists of numbers) equal within 1e-9 relative
# (1e-12 absolute floor), words (a verdict) and empty strings exactly
proc case {name got want} {
    set ok [expr {[llength $got] == [llength $want]}]
    if {$ok} {
        foreach g $got w $want {
            if {[string is double -strict $w]} {
                if {![string is double -strict $g] || abs($g - $w) > 1e-12 + 1e-9 * abs($w)} { set ok 0 }
            } elseif {$g ne $w} { set ok 0 }
        }
    }
    if {$ok} { puts "ok   $name"; incr ::nok } else { puts "FAIL $name: got {$got}, want {$want}"; incr ::nfail }
}
# both name script_ab script_ba want: the same extreme whichever order the inputs come in
proc both {name ab ba want} {
    case "$name (order 1)" [uplevel 1 $ab] $want
    case "$name (order 2)" [uplevel 1 $ba] $want
}
