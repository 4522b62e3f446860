# tests/cases/bitcell/units.tcl -- unit checks of the bitcell helpers (no simulator):
# the SNM geometry on curves with a known answer, the write-trip parser, the
# loop-cutting transform, parameter errors (named, with range, no output written)
# and the layout pitch/pin interface. Exit 1 on the first failure.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches bitcell write_margin.tcl]
source [file join $::cetaf_root cells bitcell layout.tcl]

set nfail 0
proc check {name cond {detail ""}} {
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name $detail"; incr ::nfail }
}
proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} err]} { check $name 0 "(no error)"; return }
    check $name [string match $pattern $err] "(got: $err)"
}

# 1. SNM of ideal step inverters switching at VDD/2 is VDD/2.
set vdd 1.2
set xs {}; set qs {}; set qbs {}
for {set i 0} {$i <= 1200} {incr i} {
    set x [expr {$i / 1000.0}]
    lappend xs $x
    set o [expr {$x < 0.6 ? $vdd : 0.0}]
    lappend qs $o; lappend qbs $o
}
set s [bc::snm $xs $qs $qbs]
check "snm ideal inverters = VDD/2" [expr {abs($s - 0.6) < 0.005}] "(got $s)"
# 2. Inverter 1 trips at 0.4 V, inverter 2 at 0.7 V: the largest squares are
#    0.4 V (Q high lobe) and 0.7 V (Q low lobe); the SNM is the smaller.
set qs {}; set qbs {}
foreach x $xs {
    lappend qs [expr {$x < 0.4 ? $vdd : 0.0}]
    lappend qbs [expr {$x < 0.7 ? $vdd : 0.0}]
}
set s [bc::snm $xs $qs $qbs]
check "snm takes the smaller lobe (0.4 V vs 0.7 V)" [expr {abs($s - 0.4) < 0.005}] "(got $s)"
set s2 [bc::snm $xs $qbs $qs]
check "snm symmetric in the two curves" [expr {abs($s - $s2) < 1e-6}] "($s vs $s2)"
# 3. Linear inverters with gain 1 (no bistability): SNM 0.
set qs {}
foreach x $xs { lappend qs [expr {$vdd - $x}] }
set s [bc::snm $xs $qs $qs]
check "snm of a monostable pair is 0" [expr {$s < 0.005}] "(got $s)"

# 4. Write-trip parser: flip between two points is interpolated; a cell that does
#    not start in the right state or never flips is an error, not a number.
set tmp [file join $::cetaf_root build bitcell units]
file mkdir $tmp
set f [open $tmp/trip.dat w]
puts $f "1.0 1.0 1.0 0.0\n0.5 0.9 0.5 0.1\n0.4 0.1 0.4 0.9\n0.0 0.0 0.0 1.0"
close $f
set t [lindex [write_margin::trips $tmp/trip.dat q 4] 0]
check "write trip interpolated" [expr {abs($t - 0.45) < 1e-9}] "(got $t)"
expect_error "write trip: wrong start state" {write_margin::trips $tmp/trip.dat qb 4} "*did not start*"
set f [open $tmp/trip.dat w]; puts $f "1.0 1.0 1.0 0.0\n0.0 0.9 0.0 0.1"; close $f
expect_error "write trip: never flips" {write_margin::trips $tmp/trip.dat q 2} "*never flipped*"

# 5. Loop cut: five gates move; a netlist without Q/QB nets is refused.
set net [bitcell::netlist $tmp/cell.spice]
set open [bc::openloop $net $tmp/open.spice]
set f [open $open]; set txt [read $f]; close $f
set nqi 0; set nqbi 0
foreach l [split $txt \n] {
    if {[string match X* $l]} {
        if {[lindex $l 2] eq "QI"} { incr nqi }
        if {[lindex $l 2] eq "QBI"} { incr nqbi }
    }
}
check "openloop moves 3 gates to QI, 2 to QBI" [expr {$nqi == 3 && $nqbi == 2}] "($nqi, $nqbi)"
set f [open $tmp/bad.spice w]; puts $f [string map {" Q " " N1 "} [bitcell::netlist_text]]; close $f
expect_error "openloop refuses unnamed storage nets" {bc::openloop $tmp/bad.spice $tmp/x.spice} "*expected 5 gates*"

# committed copy of the schematic (read by the register file) is the generator's output
set f [open [file join $::cetaf_root cells bitcell rf_bitcell.spice]]; set committed [read $f]; close $f
check "cells/bitcell/rf_bitcell.spice is up to date (tclsh cells/bitcell/netlist.tcl cells/bitcell/rf_bitcell.spice)" \
    [expr {$committed eq [bitcell::netlist_text]}]

# 6. Parameter errors name the parameter and the range; no file is left behind.
file delete -force $tmp/p.spice
expect_error "netlist: W below range" {bitcell::netlist $tmp/p.spice pu_w 0.01} "parameter 'pu_w' = '0.01' out of range (allowed 0.15 .. 10)"
check "netlist: nothing written on error" [expr {![file exists $tmp/p.spice] && ![file exists $tmp/p.spice.tmp]}]
expect_error "netlist: unknown parameter" {bitcell::netlist $tmp/p.spice foo 1} "unknown parameter 'foo'*"
expect_error "layout: W below contactable" {bitcell::geom pu_w 0.2} "parameter 'pu_w' = '0.2' out of range (allowed 0.30 .. 2.0)"
expect_error "layout: strips" {bitcell::geom ax_w 0.5} "parameter 'ax_w' = '0.5' must equal pd_w*"
expect_error "layout: inverter gate line" {bitcell::geom pu_l 0.18} "parameter 'pu_l' = '0.18' must equal pd_l*"
expect_error "layout: grid" {bitcell::geom pd_l 0.1333} "parameter 'pd_l' = '0.1333' is off the 0.005 um layout grid"
expect_error "layout: no 'fault' parameter (planted faults are patches, tests/faults/)" {bitcell::geom fault short} "unknown parameter 'fault'*"
expect_error "array: rows" {bitcell::array_netlist_text 0 4} "parameter 'rows' = '0' out of range*"

# 7. Layout interface: pins inside the abutment box, bitlines full height, word
#    lines full width, supply rails on the edges; a larger device grows the pitch.
lassign [bitcell::pitch] w h
set ok 1
dict for {n r} [bitcell::pins] {
    lassign $r ly x0 y0 x1 y1
    if {$x0 < 0 || $y0 < 0 || $x1 > $w + 1e-9 || $y1 > $h + 1e-9} { set ok 0 }
    if {$n in {WBL WBLB RBL} && ($y0 != 0 || abs($y1 - $h) > 1e-9 || $ly ne "metal2")} { set ok 0 }
    if {$n in {WWL RWL} && ($x0 != 0 || abs($x1 - $w) > 1e-9 || $ly ne "metal3")} { set ok 0 }
}
check "pins inside the pitch, bitlines/word lines span the cell" $ok
check "VSS at the bottom edge, VDD at the top edge" \
    [expr {[lindex [dict get [bitcell::pins] VSS] 2] == 0 && abs([lindex [dict get [bitcell::pins] VDD] 4] - $h) < 1e-9}]
lassign [bitcell::pitch pd_w 0.6 ax_w 0.6] w2 h2
check "wider pull-down grows the cell height" [expr {$h2 > $h && $w2 == $w}] "($w2 x $h2 vs $w x $h)"
set g [bitcell::geom]
set ok 1
foreach s [dict get $g shapes] {
    lassign $s ly x0 y0 x1 y1
    if {$x0 < -1e-9 || $y0 < -1e-9 || $x1 > $w + 1e-9 || $y1 > $h + 1e-9 || $x1 <= $x0 || $y1 <= $y0} { set ok 0; puts "  shape out of box: $s" }
}
check "every shape inside the abutment box" $ok

puts [expr {$nfail ? "$nfail unit check(s) FAILED" : "all bitcell unit checks passed"}]
exit [expr {$nfail > 0}]
