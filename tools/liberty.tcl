# tools/liberty.tcl -- a small reader of Liberty (.lib) files: enough to take
# figures back out of the Liberty the project writes (Verilog specify block,
# CI re-measure, datasheet). Not a validator: OpenSTA is that.
#
#   lib::parse path            -> root group node (the 'library' group)
#   node = {type args attrs groups}; attrs: list of {simple name value} and
#          {complex name {arg ...}}
#   lib::groups node type ?arg?  -> child groups of that type (first argument = arg)
#   lib::group node type ?arg?   -> the single such child (error if not exactly one)
#   lib::attr node name ?default?-> a simple attribute's value
#   lib::complex node name       -> a complex attribute's argument list
#   lib::find node path          -> path = list of {type ?arg?}, each one level down
#   lib::timing node related type-> the timing group of that related_pin and timing_type
#   lib::table node              -> {index_1 index_2 values} of a table group,
#                                   values as a list of rows of numbers
#   lib::lookup table x ?y?      -> bilinear interpolation in a table (1-D: x only)
#   lib::clk_figures clknode     -> dict period mpwh mpwl of a clock pin (minimum_period,
#                                   min_pulse_width rise = high, fall = low)
namespace eval lib {}

proc lib::tokens {text} {
    # comments and line continuations out
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    # a simple attribute may end at the line end without ';'
    regsub -all -line {^(\s*\w+\s*:[^;{}]*[^;{}\s])\s*$} $text {\1 ;} text
    # a word may hold a bus range with a colon: DOUT[15:0]
    return [regexp -all -inline {"[^"]*"|[{}():;,]|(?:[^\s{}():;,"\[]|\[[^\]]*\])+} $text]
}

proc lib::parse {path} {
    set f [open $path]; set text [read $f]; close $f
    set toks [lib::tokens $text]
    set i 0
    set n [lib::_stmt $toks i $path]
    if {[lindex $n 0] ne "library"} { error "$path: no library group at the top" }
    return $n
}

proc lib::_unq {t} {
    if {[string index $t 0] eq "\"" && [string index $t end] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# one statement at toks(i): a group (returned as a node), a simple attribute
# {simple name value} or a complex attribute {complex name args}
proc lib::_stmt {toks iv path} {
    upvar $iv i
    set name [lindex $toks $i]; incr i
    set t [lindex $toks $i]
    if {$t eq ":"} {
        incr i
        set v {}
        while {$i < [llength $toks] && [lindex $toks $i] ni {; \}}} { lappend v [lib::_unq [lindex $toks $i]]; incr i }
        if {[lindex $toks $i] eq ";"} { incr i }
        return [list simple $name [join $v " "]]
    }
    if {$t ne "("} { error "$path: unexpected '$t' after '$name'" }
    incr i
    set args {}
    while {[lindex $toks $i] ne ")"} {
        if {$i >= [llength $toks]} { error "$path: unclosed '(' after '$name'" }
        set a [lindex $toks $i]
        if {$a ne ","} { lappend args [lib::_unq $a] }
        incr i
    }
    incr i
    if {[lindex $toks $i] eq "\{"} {
        incr i
        set attrs {}; set groups {}
        while {[lindex $toks $i] ne "\}"} {
            if {$i >= [llength $toks]} { error "$path: unclosed group '$name ($args)'" }
            set s [lib::_stmt $toks i $path]
            if {![lib::_isnode $s]} {
                lappend attrs $s
            } else {
                lappend groups $s
            }
        }
        incr i
        return [list $name $args $attrs $groups]
    }
    if {[lindex $toks $i] eq ";"} { incr i }
    return [list complex $name $args]
}
# nodes have 4 elements, attributes 3
proc lib::_isnode {s} { return [expr {[llength $s] == 4}] }

proc lib::groups {node type {arg ""}} {
    set out {}
    foreach g [lindex $node 3] {
        if {[lindex $g 0] ne $type} continue
        if {$arg ne "" && [lindex $g 1 0] ne $arg} continue
        lappend out $g
    }
    return $out
}
proc lib::group {node type {arg ""}} {
    set g [lib::groups $node $type $arg]
    if {[llength $g] != 1} { error "liberty: [llength $g] groups '${type}($arg)' under '[lindex $node 0]([lindex $node 1])', want 1" }
    return [lindex $g 0]
}
proc lib::find {node path} {
    foreach step $path { set node [lib::group $node {*}$step] }
    return $node
}
proc lib::attr {node name {default "\x00"}} {
    foreach a [lindex $node 2] {
        if {[lindex $a 0] eq "simple" && [lindex $a 1] eq $name} { return [lindex $a 2] }
    }
    if {$default ne "\x00"} { return $default }
    error "liberty: no attribute '$name' in '[lindex $node 0]([lindex $node 1])'"
}
proc lib::complex {node name} {
    foreach a [lindex $node 2] {
        if {[lindex $a 0] eq "complex" && [lindex $a 1] eq $name} { return [lindex $a 2] }
    }
    error "liberty: no complex attribute '$name' in '[lindex $node 0]([lindex $node 1])'"
}
proc lib::timing {node related type} {
    set out {}
    foreach g [lib::groups $node timing] {
        if {[lib::attr $g related_pin ""] eq $related && [lib::attr $g timing_type ""] eq $type} { lappend out $g }
    }
    if {[llength $out] != 1} { error "liberty: [llength $out] timing groups ($related, $type) in '[lindex $node 0]([lindex $node 1])', want 1" }
    return [lindex $out 0]
}
proc lib::clk_figures {clk} {
    set mp [lib::timing $clk [lib::_unq [lindex $clk 1 0]] min_pulse_width]
    set pe [lib::timing $clk [lib::_unq [lindex $clk 1 0]] minimum_period]
    return [dict create \
        period [lindex [lib::table [lib::group $pe rise_constraint]] 2 0 0] \
        mpwh [lindex [lib::table [lib::group $mp rise_constraint]] 2 0 0] \
        mpwl [lindex [lib::table [lib::group $mp fall_constraint]] 2 0 0]]
}
proc lib::_nums {s} { return [regexp -all -inline {[-+0-9.eE]+} $s] }
proc lib::table {tnode} {
    set i1 {}; set i2 {}
    catch { set i1 [lib::_nums [join [lib::complex $tnode index_1]]] }
    catch { set i2 [lib::_nums [join [lib::complex $tnode index_2]]] }
    set rows {}
    foreach r [lib::complex $tnode values] { lappend rows [lib::_nums $r] }
    return [list $i1 $i2 $rows]
}

# linear interpolation (extrapolation at the ends) in a sorted axis -> {i frac}
proc lib::_seg {axis x} {
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis $i+1]} { incr i }
    set a [lindex $axis $i]; set b [lindex $axis $i+1]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}
proc lib::lookup {tab x {y ""}} {
    lassign $tab i1 i2 rows
    lassign [lib::_seg $i1 $x] i fx
    if {[llength $rows] == 1 && [llength $i2] == 0} {
        # 1-D table: values in one row over index_1
        set r [lindex $rows 0]
        if {[llength $r] == 1} { return [lindex $r 0] }
        return [expr {[lindex $r $i] + $fx * ([lindex $r $i+1] - [lindex $r $i])}]
    }
    lassign [lib::_seg $i2 $y] j fy
    set r0 [lindex $rows $i]; set r1 [lindex $rows [expr {min($i + 1, [llength $rows] - 1)}]]
    set v00 [lindex $r0 $j]; set v01 [lindex $r0 [expr {min($j + 1, [llength $r0] - 1)}]]
    set v10 [lindex $r1 $j]; set v11 [lindex $r1 [expr {min($j + 1, [llength $r1] - 1)}]]
    set a [expr {$v00 + $fy * ($v01 - $v00)}]
    set b [expr {$v10 + $fy * ($v11 - $v10)}]
    return [expr {$a + $fx * ($b - $a)}]
}
