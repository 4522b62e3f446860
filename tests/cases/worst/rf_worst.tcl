# tests/cases/worst/rf_worst.tcl -- worst values, the
# register-file part: every proc that picks a worst, least or greatest value
# that is judged, reported or written to a Liberty view, on two UNEQUAL
# inputs in BOTH orders, so that a min/max swapped in the proc fails here.
# No simulation: the product files are sourced (their main code runs only from
# the command line) and the small procs called alone.
#
#   tclsh tests/cases/worst/rf_worst.tcl
# Prints 'ok <case>' or 'FAIL <case>: ...' per case; exit 1 on any FAIL.
#
# The sense of each worst, as a user's STA needs it:
#  - a CLK->DOUT delay (rise or fall), a DOUT transition, a clock-to-out: the
#    LATEST / LARGEST (the data is valid only after the slowest edge);
#  - the earliest DOUT change after CLK (output hold): the SMALLEST (the old
#    word may be counted on only until the first departure);
#  - a setup and a hold time: the LARGEST, negative holds too (-0.05 ns
#    asks more of the driver than -0.2 ns);
#  - a pin or bus capacitance: the LARGEST of rise / fall and of the bits
#    (the driving net's delay must not be under-estimated);
#  - max_transition / max_capacitance: the LARGEST point of the table axis;
#  - the re-measure tolerance of a constraint: the LARGER of 5 % and the
#    bisection resolution.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root benches rf lib_check.tcl]
source [file join $root benches rf stages.tcl]
source [file join $root cells rf verilog.tcl]
source [file join $root cells rf datasheet.tcl]

set nfail 0
set nok 0
# equal: same length; numbers equal to 1e-9 relative (seconds and farads are
# small: no absolute floor), other words as strings, sublists element-wise
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-9 * max(abs($x), abs($y))} { return 0 }
        } elseif {$x ne $y} {
            if {[llength $x] > 1 || [llength $y] > 1} {
                if {![same $x $y]} { return 0 }
            } else { return 0 }
        }
    }
    return 1
}
# one case: the command (a list, run as it is) must give want; an error fails the case
proc check {name cmd want} {
    if {[catch {uplevel #0 $cmd} got]} {
        puts "FAIL $name: error: $got"
        incr ::nfail
    } elseif {[same $got $want]} {
        puts "ok $name"
        incr ::nok
    } else {
        puts "FAIL $name: got {$got}, want {$want}"
        incr ::nfail
    }
}
# the same case on the inputs in both orders: cmd is a prefix, a b the two
# inputs (each one argument), rest the arguments after them
proc both {name want cmd a b args} {
    check "$name (order 1)" [concat $cmd [list $a $b] $args] $want
    check "$name (order 2)" [concat $cmd [list $b $a] $args] $want
}
proc listed {cmd a b args} { return [{*}$cmd [list $a $b] {*}$args] }

# ---- benches/rf/readwrite.tcl ---------------------------------------------------
# rw::latest_edge: the worst clock-to-out (spec row R2) is the LATEST DOUT
# edge after CLK, with its bit and word; per direction the latest of that
# direction only (the Liberty's cell_rise / cell_fall re-measure)
both "rw::latest_edge all edges: the latest (1.2 ns, bit 3, word 5)" {1.2e-9 3 5} \
    {listed rw::latest_edge} {1.2e-9 3 5 fall} {0.8e-9 7 2 rise}
both "rw::latest_edge rise: the latest rising edge" {1.2e-9 0 1} \
    {listed rw::latest_edge} {1.2e-9 0 1 rise} {0.8e-9 1 2 rise} rise
both "rw::latest_edge fall: the latest falling edge" {1.3e-9 4 6} \
    {listed rw::latest_edge} {0.7e-9 2 3 fall} {1.3e-9 4 6 fall} fall
# sense: the rising worst is the latest RISING edge, not a later falling one
both "rw::latest_edge rise ignores a later fall" {0.9e-9 1 0} \
    {listed rw::latest_edge} {1.5e-9 0 0 fall} {0.9e-9 1 0 rise} rise
both "rw::latest_edge fall ignores a later rise" {0.9e-9 1 0} \
    {listed rw::latest_edge} {1.5e-9 0 0 rise} {0.9e-9 1 0 fall} fall
check "rw::latest_edge without an edge: no figure, never 0" {rw::latest_edge {}} {{} -1 -1}
check "rw::latest_edge rise among falls only: no figure" {rw::latest_edge {{1.0e-9 0 1 fall}} rise} {{} -1 -1}
# rw::worst_clk: the CLK edge of the read whose DOUT edge is the LATEST (the datasheet's plot of
# the worst read), whatever the direction; none without an edge
both "rw::worst_clk: the cycle of the latest edge (CLK at 40 ns)" 40e-9 \
    {listed rw::worst_clk} {1.2e-9 3 5 fall 40e-9} {0.8e-9 7 2 rise 10e-9}
check "rw::worst_clk without an edge: none" {rw::worst_clk {}} {}
# rw::earliest_change: the output hold is the EARLIEST departure (smallest)
both "rw::earliest_change: the earliest (0.4 ns)" 0.4e-9 {listed rw::earliest_change} 0.6e-9 0.4e-9
check "rw::earliest_change without a change" {rw::earliest_change {}} 1.0
# rfb::last_cross (benches/rf/lib.tcl, the edge time of every DOUT bit): the
# clock-to-out is the LAST 50 % crossing of the read, not a glitch before it
check "rfb::last_cross: the last of three crossings" \
    {rfb::last_cross {0 1 2 3 4 5} {0 1.2 0 1.2 1.2 1.2} 0.6 0 5} 2.5

# ---- benches/rf/liberty.tcl ------------------------------------------------------
# lc::worst_edge: two edges of a bit and direction {delay trans}: the larger
# delay and the larger transition, each on its own
both "lc::worst_edge: larger delay and larger transition" {1.0 0.20} lc::worst_edge {1.0 0.10} {0.9 0.20}
# lc::worst_bit: cell_rise / cell_fall and the transitions of the 'ref' run are
# the worst bit's: the LARGEST over the bits, per direction
proc wbit {e0 e1 d} {
    return [lc::worst_bit [dict create rise [dict create 0 $e0 1 $e1] fall [dict create 0 {0.3 0.01} 1 {0.2 0.02}]] $d 2]
}
both "lc::worst_bit rise: largest delay, largest transition" {1.2 0.09} wbit {1.2 0.05} {0.8 0.09} rise
both "lc::worst_bit fall: the fall direction's own bits" {0.3 0.02} wbit {1.2 0.05} {0.8 0.09} fall
# lc::max_spread: cq_resid_ps is the widest spread (largest - smallest) of
# the load shifts of one load over the bits
proc spread1 {a b} { return [lc::max_spread [list [list $a $b]]] }
both "lc::max_spread: one list, largest - smallest" 0.02 spread1 0.01 0.03
both "lc::max_spread: the widest of two lists" 0.05 {listed lc::max_spread} {0 0.01} {0.05 0}
check "lc::max_spread without a list" {lc::max_spread {}} 0

# ---- cells/rf/liberty.tcl ----------------------------------------------------------
# lv::max_cap: a pin's capacitance is the larger of rise / fall, a bus's the
# largest of every bit's rise and fall
both "lv::max_cap: larger of rise / fall" 0.00474 {listed lv::max_cap} 0.00474 0.00471
check "lv::max_cap bus (largest of 4)" {lv::max_cap {0.0046 0.0049 0.0047 0.0045}} 0.0049
check "lv::max_cap bus (largest of 4, reversed)" {lv::max_cap {0.0045 0.0047 0.0049 0.0046}} 0.0049
# lv::cap_lines: the 'capacitance' line the Liberty states for a pin
proc capline {r f} { return [lindex [lv::cap_lines [dict create rise/P $r fall/P $f] P ""] 0] }
both "lv::cap_lines: capacitance = the larger figure" "capacitance : 0.00474;" capline 0.00474 0.00471
# lv::axis_max: max_transition / max_capacitance: the largest axis point
both "lv::axis_max: largest CLK transition" 0.5 {listed lv::axis_max} 0.01 0.5
both "lv::axis_max: largest DOUT load" 0.08 {listed lv::axis_max} 0.08 0.001

# ---- cells/rf/verilog.tcl ------------------------------------------------------------
# vm::worst_constraint: setup and hold are the LARGEST over the CLK-slew
# table and the rise / fall constraints
proc row1 {a b} { return [vm::worst_constraint [list [list $a $b]]] }
both "vm::worst_constraint setup: the largest over the slews (one row)" 0.3 row1 0.3 0.135
both "vm::worst_constraint: the largest over the rise / fall rows" 0.2 {listed vm::worst_constraint} {0.1} {0.2}
# sense: a negative hold's worst is the LARGEST (least negative)
both "vm::worst_constraint hold, negative: -0.045 (not -0.21)" -0.045 row1 -0.21 -0.045
check "vm::worst_constraint without a number" {vm::worst_constraint {}} ""
# vm::dout_window: T_HOLD = the earlier CLK->DOUT edge, T_CQ = the later
both "vm::dout_window: {T_HOLD T_CQ} = {earlier later}" {0.703 1.351} vm::dout_window 1.351 0.703

# ---- cells/rf/datasheet_views.tcl -------------------------------------------------------
both "ds::range: {best worst} of a table" {1.265 1.704} {listed ds::range} 1.704 1.265
both "ds::slower: the Liberty's slower CLK->DOUT edge" 1.351 ds::slower 1.351 0.703

# ---- benches/rf/stages.tcl ------------------------------------------------------------
both "stg::span: {smallest largest}" {0.8 1.2} {listed stg::span} 1.2 0.8
proc mm {a b} { return [stg::minmax {0 1} [list $a $b] 0 1] }
both "stg::minmax: RBL minimum (and maximum) in the window" {0.8 1.2} mm 1.2 0.8
# stg::worst: the worst read of a path is its LATEST DOUT crossing among toggling bits
proc rd {bit c2o {tog 1} {path discharge}} { return [dict create path $path toggled $tog clk 1e-9 dout [expr {1e-9 + $c2o}] bit $bit] }
proc sw {a b} { return [dict get [stg::worst [list $a $b] discharge] bit] }
both "stg::worst: the latest DOUT crossing (bit 3)" 3 sw [rd 3 1.2e-9] [rd 5 0.8e-9]
both "stg::worst: a later bit that does not toggle does not count" 5 sw [rd 3 1.2e-9 0] [rd 5 0.8e-9]
both "stg::worst: a later bit of the other path does not count" 5 sw [rd 3 1.2e-9 1 hold] [rd 5 0.8e-9]
both "stg::worst_path: the path of the largest clock-to-out" {discharge 1.2e-9} {listed stg::worst_path} {discharge 1.2e-9} {hold 0.8e-9}
# stg::largest_couplings: the RBL's largest couplings, the largest first
proc lcn {a b n} { return [stg::largest_couplings [concat $a $b] $n] }
both "stg::largest_couplings: the larger of two" {b 2e-15} lcn {a 1e-15} {b 2e-15} 1
both "stg::largest_couplings: the 3 largest of 4, largest first" {b 3e-15 c 2e-15 a 1e-15} lcn {a 1e-15 b 3e-15} {c 2e-15 d 0.5e-15} 3

# ---- benches/rf/lib_check.tcl ----------------------------------------------------------
# lk::tol: the LARGER of 5 % of |v| and the 20 ps resolution, both ways round
check "lk::tol: 5 % above the resolution (v 1.0 ns -> 0.05)" {lk::tol 1.0} 0.05
check "lk::tol: the resolution above 5 % (v 0.1 ns -> 0.02)" {lk::tol 0.1} 0.02
check "lk::tol: a negative figure (v -1.0 ns -> 0.05)" {lk::tol -1.0} 0.05

puts "rf_worst: $nok ok, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
