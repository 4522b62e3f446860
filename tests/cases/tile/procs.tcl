# tests/cases/tile/procs.tcl -- the extremes the tile's timing and RTL checks take, on unequal
# inputs in both orders, and the Liberty reader of the RTL check (tile/lib_tco.tcl) on small
# crafted files (written to build/tile/procs/):
#   tchk::worst (tile/check_procs.tcl)  the worst of several slacks: the SMALLEST
#   libtco::latest                      the latest clock-to-out: the LARGEST
#   libtco::clk_to_out                  the largest entry of cell_rise and of cell_fall, the
#                                       larger of the two, wherever it sits in the table; a
#                                       file without cell_fall, without the arc, without a
#                                       number in its values or not there is an error
#   tclsh tests/cases/tile/procs.tcl    prints one line per case; exit 1 on any wrong answer
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tile check_procs.tcl]
source [file join $root tile lib_tco.tcl]
set d [file join $root build tile procs]
file delete -force $d
file mkdir $d
set bad 0
proc same {what got want} {
    global bad
    if {$got eq $want} { puts "ok    $what = $got"; return }
    puts "WRONG $what = $got, want $want"; incr bad
}
proc fails {what script pat} {
    global bad
    if {![catch {uplevel 1 $script} err]} { puts "WRONG $what: no error"; incr bad; return }
    if {![regexp -- $pat $err]} { puts "WRONG $what: error '$err', want /$pat/"; incr bad; return }
    puts "ok    $what: error '$err'"
}
same "tchk::worst {0.3 -0.1}" [tchk::worst {0.3 -0.1}] -0.1
same "tchk::worst {-0.1 0.3}" [tchk::worst {-0.1 0.3}] -0.1
same "libtco::latest {2.1 2.7}" [libtco::latest {2.1 2.7}] 2.7
same "libtco::latest {2.7 2.1}" [libtco::latest {2.7 2.1}] 2.7
fails "libtco::latest {}" {libtco::latest {}} {no clock-to-out figure}
# a Liberty file: cell x, bus DOUT with one CLK->DOUT arc whose tables are given
proc lib {name rise fall {extra ""}} {
    global d
    set t "library (t) \{\n  cell (x) \{\n    pin (CLK) \{ direction : input; clock : true; \}\n    bus (DOUT) \{\n      direction : output;\n"
    append t "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n$extra"
    if {$rise ne ""} { append t "        cell_rise (tpl) \{ index_1 (\"0.01, 0.5\"); values (\"$rise\"); \}\n" }
    if {$fall ne ""} { append t "        cell_fall (tpl) \{ index_1 (\"0.01, 0.5\"); values (\"$fall\"); \}\n" }
    append t "      \}\n    \}\n  \}\n\}\n"
    set f [open [file join $d $name.lib] w]; puts $f $t; close $f
    return [file join $d $name.lib]
}
set r [libtco::clk_to_out [lib first "2.9, 2.1" "1.0, 1.5"]]
same "clk_to_out, largest rise first" "[dict get $r rise] [dict get $r fall] [dict get $r tco]" "2.9 1.5 2.9"
set r [libtco::clk_to_out [lib last "2.1, 2.2" "1.0, 3.1"]]
same "clk_to_out, largest fall last" "[dict get $r rise] [dict get $r fall] [dict get $r tco]" "2.2 3.1 3.1"
fails "clk_to_out without cell_fall" {libtco::clk_to_out [lib nofall "2.1, 2.2" ""]} {has no cell_fall table}
fails "clk_to_out with a word in its values" {libtco::clk_to_out [lib word "2.1, x" "1.0, 1.1"]} {'x' in its values is not a number}
set f [open [file join $d noarc.lib] w]
puts $f "library (t) \{\n  cell (x) \{\n    bus (DOUT) \{\n      direction : output;\n      timing () \{\n        related_pin : \"CLK\";\n        timing_type : falling_edge;\n        cell_rise (tpl) \{ values (\"1.0\"); \}\n        cell_fall (tpl) \{ values (\"1.0\"); \}\n      \}\n    \}\n  \}\n\}"
close $f
fails "clk_to_out with a falling_edge arc only" {libtco::clk_to_out [file join $d noarc.lib]} {no CLK->DOUT arc}
fails "clk_to_out of a file not there" {libtco::clk_to_out [file join $d absent.lib]} {no such Liberty file}
if {$bad} { puts "tile procs: $bad WRONG"; exit 1 }
puts "tile procs: all cases right"
