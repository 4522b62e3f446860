# tests/cases/limits/damage.tcl -- damaged copies of a SPICE netlist (text in, text out),
# for the LVS cases of tests/cases/limits/lvs_limits.tcl. Continuation lines ('+') are
# joined first. Every proc raises an error when what it is told to damage is not there
# exactly once: a damage that did not happen must never reach netgen as a "pass".
#
#   dmg::scale text cell dev key factor   device dev of .subckt cell: its key (w or l)
#                                         times factor
#   dmg::swap_ports text cell a b         ports a and b exchange their places on the
#                                         .subckt line of cell
#   dmg::swap_nets text cell a b          nets a and b exchange their names in the body
#                                         of cell (its .subckt line unchanged)
#   dmg::pick text cell type pin          the devices of cell whose drain or source is net pin,
#                                         of type (nmos, pmos): their names, in file order
namespace eval dmg {}

proc dmg::lines {text} {
    regsub -all {\n\+} $text " " text
    return [split $text \n]
}

# first and last line index of .subckt cell (its .ends)
proc dmg::block {lines cell} {
    set i0 [lsearch -all -regexp -nocase $lines "^\\.subckt\\s+[dmg::re $cell]\\s"]
    if {[llength $i0] != 1} { error "netlist has [llength $i0] '.subckt $cell' lines, not one" }
    set i0 [lindex $i0 0]
    for {set i $i0} {$i < [llength $lines]} {incr i} {
        if {[regexp -nocase {^\.ends\M} [lindex $lines $i]]} { return [list $i0 $i] }
    }
    error ".subckt $cell has no .ends"
}

proc dmg::re {s} { return [regsub -all {[][\\.*+?^${}()|]} $s {\\&}] }

proc dmg::scale {text cell dev key factor} {
    set L [dmg::lines $text]
    lassign [dmg::block $L $cell] i0 i1
    set hit {}
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i} {
        if {[string equal -nocase [lindex [lindex $L $i] 0] $dev]} { lappend hit $i }
    }
    if {[llength $hit] != 1} { error "device $dev: [llength $hit] lines in .subckt $cell, not one" }
    set i [lindex $hit 0]
    set l [lindex $L $i]
    # the number, then an optional scale letter (4u, 420.00n, 4e-06)
    if {![regexp -nocase -indices "\\s$key=(\[0-9.\]+(?:\[eE\]\[+-\]?\[0-9\]+)?)(\[a-z\]?)(\\s|\$)" $l -> vi ui]} {
        error "device $dev has no $key=<number> ($l)"
    }
    set v [string range $l {*}$vi]
    set new [format %.6g [expr {$v * $factor}]]
    if {$new == $v} { error "device $dev: $key=$v times $factor gives the same value at 6 digits" }
    lset L $i [string replace $l {*}$vi $new]
    return [join $L \n]
}

proc dmg::swap_ports {text cell a b} {
    set L [dmg::lines $text]
    lassign [dmg::block $L $cell] i0 i1
    set w [regexp -all -inline {\S+} [lindex $L $i0]]
    set ia [lsearch -exact $w $a]; set ib [lsearch -exact $w $b]
    if {$ia < 2 || $ib < 2 || $a eq $b} { error "ports $a and $b are not two ports of .subckt $cell ([lrange $w 2 end])" }
    lset w $ia $b; lset w $ib $a
    lset L $i0 [join $w]
    return [join $L \n]
}

proc dmg::swap_nets {text cell a b} {
    set L [dmg::lines $text]
    lassign [dmg::block $L $cell] i0 i1
    set na 0; set nb 0
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i} {
        set l [lindex $L $i]
        if {[string match {[*]*} $l] || [string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        # the instance's connections: every word but its name, its model (the last
        # word without '=') and the parameters
        set out [list [lindex $w 0]]
        foreach x [lrange $w 1 end] {
            if {$x eq $a} { lappend out $b; incr na } elseif {$x eq $b} { lappend out $a; incr nb } else { lappend out $x }
        }
        lset L $i [join $out]
    }
    if {!$na || !$nb} { error "nets $a ($na uses) and $b ($nb uses) are not both in the body of $cell" }
    return [join $L \n]
}

proc dmg::pick {text cell type pin} {
    set L [dmg::lines $text]
    lassign [dmg::block $L $cell] i0 i1
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    set hit {}
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i} {
        set w [regexp -all -inline {\S+} [lindex $L $i]]
        if {[lindex $w 5] ne $model} continue
        if {[lindex $w 1] eq $pin || [lindex $w 3] eq $pin} { lappend hit [lindex $w 0] }
    }
    return $hit
}

# the names of the .subckt cells of a netlist
proc dmg::cells {text} {
    set out {}
    foreach l [dmg::lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c]} { lappend out $c }
    }
    return $out
}

# the devices of cell as {name model d g s b l}
proc dmg::devices {text cell} {
    set L [dmg::lines $text]
    lassign [dmg::block $L $cell] i0 i1
    set out {}
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i} {
        set w [regexp -all -inline {\S+} [lindex $L $i]]
        if {[lindex $w 5] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set l ""
        regexp -nocase {\sl=([0-9.eE+-]+u?)} [lindex $L $i] -> l
        lappend out [list [lindex $w 0] [lindex $w 5] [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] $l]
    }
    return $out
}

# groups (two or more names) of devices of cell that netgen would merge: the same
# model, gate, bulk and L, and the same two diffusion nets in either order
proc dmg::parallel {text cell} {
    set g {}
    foreach d [dmg::devices $text $cell] {
        lassign $d n m dr gt s b l
        dict lappend g [list $m $gt $b $l [lsort [list $dr $s]]] $n
    }
    set out {}
    dict for {k v} $g { if {[llength $v] > 1} { lappend out $v } }
    return $out
}

# the group of devices in parallel with dev (itself included)
proc dmg::parallel_of {text cell dev} {
    foreach grp [dmg::parallel $text $cell] {
        if {[lsearch -exact -nocase $grp $dev] >= 0} { return $grp }
    }
    return [list $dev]
}

# the cells that the instances (X lines) of a netlist call: the last word without '='
proc dmg::called {text} {
    set out {}
    foreach l [dmg::lines $text] {
        if {![regexp -nocase {^x} $l]} continue
        set w [lsearch -all -inline -not [regexp -all -inline {\S+} $l] *=*]
        if {[llength $w] > 1} { dict set out [lindex $w end] 1 }
    }
    return [dict keys $out]
}
