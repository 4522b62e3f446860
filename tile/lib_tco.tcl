# tile/lib_tco.tcl -- the clock-to-out of a register-file macro read from its Liberty file
# (plain Tcl, no OpenSTA), for the tile's RTL bench (tile/rtl_check.tcl). Sourcing this file
# runs nothing; tests/cases/tile/rtl_tco.tcl tests it alone.
#   libtco::clk_to_out FILE   -> dict {rise R fall F tco T}: R, F the largest entry of the
#                                cell_rise / cell_fall table of the CLK->DOUT arc (timing_type
#                                rising_edge, related_pin CLK, in the bus or pin DOUT), T the
#                                larger of the two (libtco::latest)
# A file that is not there, without a cell, without DOUT, without that arc, or whose arc lacks
# cell_rise or cell_fall or a number in its values is an error naming what is missing: never a
# default figure.
namespace eval libtco {}

# the groups 'type (name) { body }' directly inside text (nested groups are left in
# their parent's body): a flat list {name body name body ...}
proc libtco::groups {text type} {
    set out {}
    set i 0
    set n [string length $text]
    set depth 0
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\{"} { incr depth; incr i; continue }
        if {$c eq "\}"} { incr depth -1; incr i; continue }
        if {$depth == 0 && [regexp -start $i -indices {\A\s*([A-Za-z_]+)\s*\(([^)]*)\)\s*\{} $text m mt mn]} {
            lassign $m m0 m1
            set t [string range $text {*}$mt]
            set name [string trim [string range $text {*}$mn] " \""]
            # the body: up to the brace that closes this group
            set d 1; set j [expr {$m1 + 1}]
            while {$j < $n && $d > 0} {
                set cj [string index $text $j]
                if {$cj eq "\{"} { incr d } elseif {$cj eq "\}"} { incr d -1 }
                incr j
            }
            if {$d > 0} { error "group $t ($name) is not closed" }
            if {$t eq $type} { lappend out $name [string range $text [expr {$m1 + 1}] [expr {$j - 2}]] }
            set i $j
            continue
        }
        incr i
    }
    return $out
}

# the attribute 'key : value ;' of a group body at its own level (not inside a nested group)
proc libtco::attr {body key} {
    set flat $body
    # drop the nested groups' bodies
    while {[regsub -all {\{[^{}]*\}} $flat {} flat2] && $flat2 ne $flat} { set flat $flat2 }
    if {[regexp "(?:^|\[;\\s\])$key\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $flat -> v]} { return [string trim $v] }
    return ""
}

# the numbers of a table group's values ( "a, b", \ "c, d" ); error without one
proc libtco::values {body what} {
    if {![regexp {values\s*\(([^)]*)\)} $body -> v]} { error "$what has no values" }
    set nums {}
    foreach x [split [string map {\" " " \\ " " \n " "} $v] ", "] {
        if {$x eq ""} continue
        if {![string is double -strict $x]} { error "$what: '$x' in its values is not a number" }
        lappend nums $x
    }
    if {![llength $nums]} { error "$what has no values" }
    return $nums
}

# the LATEST of several clock-to-out figures (ns): the LARGEST
proc libtco::latest {vals} {
    if {![llength $vals]} { error "no clock-to-out figure" }
    return [tcl::mathfunc::max {*}$vals]
}

proc libtco::clk_to_out {file} {
    if {![file readable $file]} { error "$file: no such Liberty file" }
    set f [open $file]; set t [read $f]; close $f
    # drop comments
    regsub -all {/\*.*?\*/} $t {} t
    set lib [libtco::groups $t library]
    if {![llength $lib]} { error "$file: no library group" }
    set cells [libtco::groups [lindex $lib 1] cell]
    if {![llength $cells]} { error "$file: no cell" }
    set cbody [lindex $cells 1]
    set douts {}
    foreach {nm b} [libtco::groups $cbody bus] { if {$nm eq "DOUT"} { lappend douts $b } }
    foreach {nm b} [libtco::groups $cbody pin] { if {[string match DOUT* $nm]} { lappend douts $b } }
    if {![llength $douts]} { error "$file: cell [lindex $cells 0] has no DOUT bus or pin" }
    set r {}; set f {}
    foreach db $douts {
        foreach {- tb} [libtco::groups $db timing] {
            if {[libtco::attr $tb related_pin] ne "CLK" || [libtco::attr $tb timing_type] ne "rising_edge"} continue
            foreach {k lst} {cell_rise r cell_fall f} {
                set g [libtco::groups $tb $k]
                if {![llength $g]} { error "$file: the CLK->DOUT arc (rising_edge) has no $k table" }
                lappend $lst {*}[libtco::values [lindex $g 1] "$file: $k of CLK->DOUT"]
            }
        }
    }
    if {![llength $r] || ![llength $f]} {
        error "$file: no CLK->DOUT arc (a timing group of DOUT with related_pin CLK, timing_type rising_edge)"
    }
    set rise [libtco::latest $r]; set fall [libtco::latest $f]
    return [dict create rise $rise fall $fall tco [libtco::latest [list $rise $fall]]]
}
