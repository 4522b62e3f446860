# tests/cases/limits/lvs_limits_inputs.tcl -- the LVS-limits test's own inputs and its
# damage procs (no design needed, no netgen run):
#   - lvs_limits.tcl exits 2 ("cannot run") on an unknown design, an unknown option, a
#     bad -case, and inputs that are not there (-src pointing at an empty folder);
#   - damage.tcl changes exactly what it is told (W x 1.011 of one device, two ports on
#     one .subckt line, two nets in one body) and refuses what is not there exactly once.
# Works in build/limits/inputs_lvs/. Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. foundation lib.tcl]
source [file join $here damage.tcl]
set tmp [file join $::cetaf_root build limits inputs_lvs]
file delete -force $tmp
file mkdir $tmp
# cond: a value (already computed); detail: printed on a FAIL
proc check {what cond detail} {
    if {$cond} { puts "ok   $what" } else { puts "FAIL $what: [string range $detail 0 600]"; incr tl::nbad }
}
set script [file join $here lvs_limits.tcl]

# lvs_limits.tcl must exit 2 with a message matching re
proc cannot {name re args} {
    set rc [catch {exec tclsh $::script {*}$args 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    check "lvs_limits $name: exit 2, /$re/" [expr {$code == 2 && [regexp -- $re $out]}] "exit $code: $out"
}
file mkdir [file join $tmp empty]
cannot "unknown design" {'-design' = 'nokit' is not in designs.tsv} -design nokit -out [file join $tmp o1]
cannot "unknown option" {unknown option '-speed'} -design slice -speed 2
cannot "bad -case" {'-case' = 'some' not allowed} -design slice -case some
cannot "no -design" {is not in designs.tsv} -out [file join $tmp o2]
cannot "odd options" {name value pairs} -design
foreach d {slice bitcell rf16x16 tile} {
    cannot "inputs of $d missing" {missing: the design's sign-off} -design $d -src [file join $tmp empty] -out [file join $tmp o3]
}

# the verdict: a bitcell whose schematic read-stack device is already 2 % narrower than
# drawn (the sign-off's own netlists otherwise, build/bitcell/layout): W x 1.011 then
# lands 0.9 % from the layout and LVS passes it, which lvs_limits.tcl must call WRONG
# (exit 1), as it must the W x 1.009 and L x 1.009 copies, which then fail, and the W x 0.989 copy,
# which fails by 3.1 %, not by the 1.1 % the case is for, and the two copies with two
# ports exchanged on the top .subckt line (swap, top_swap), which fail on the pin order
# but also on the 2 % (a port swap must fail on the pin order alone)
set bl [file join $::cetaf_root build bitcell layout]
set src [file join $tmp narrow_src]
file mkdir [file join $src sch]
if {[catch {
    foreach f {rf_bitcell.lvs.spice rf_bitcell_4x4.lvs.spice sch/rf_bitcell_4x4.spice} { file copy [file join $bl $f] [file join $src $f] }
    set f [open [file join $bl sch rf_bitcell.spice]]; set t [read $f]; close $f
    set f [open [file join $src sch rf_bitcell.spice] w]; puts -nonewline $f [dmg::scale $t rf_bitcell XRG w 0.98]; close $f
} err]} {
    check "verdict on a 2 % narrower read stack: inputs (build/bitcell/layout, the bitcell check)" 0 $err
} else {
    set rc [catch {exec tclsh $script -design bitcell -src $src -out [file join $tmp narrow] 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    check "verdict on a 2 % narrower read stack: exit 1, w_up, w_down (3.1 %), w_in, l_in, swap and top_swap WRONG" \
        [expr {$code == 1 && [regexp {w_up: want fail, got pass WRONG} $out] && [regexp {w_in: want pass, got fail WRONG} $out]
               && [regexp {l_in: want pass, got fail WRONG} $out]
               && [regexp {w_down: want fail, got fail WRONG: wrong reason} $out] && [regexp {swap: want fail, got fail WRONG: not only the pin order: property errors} $out]
               && [regexp {top_swap: want fail, got fail WRONG: not only the pin order: property errors} $out]
               && [regexp -line {^lvs-limits bitcell: FAIL \(w_up, w_down, w_in, l_in, swap, top_swap\)$} $out]}] "exit $code: $out"
}

# the same for an LVS without a pin-order check: a bitcell layout netlist whose top
# .subckt line already has RBL and RWL exchanged (the sign-off's netlists otherwise): the
# swap copy (RBL and RWL exchanged on the schematic's line) then gives the layout's order
# and passes, which lvs_limits.tcl must call WRONG, as it must every copy of the real
# schematic (w_in, l_in, the sizes), which fail on the pin order
set src [file join $tmp order_src]
file mkdir [file join $src sch]
if {[catch {
    foreach f {rf_bitcell_4x4.lvs.spice sch/rf_bitcell.spice sch/rf_bitcell_4x4.spice} { file copy [file join $bl $f] [file join $src $f] }
    set f [open [file join $bl rf_bitcell.lvs.spice]]; set t [read $f]; close $f
    set f [open [file join $src rf_bitcell.lvs.spice] w]; puts -nonewline $f [dmg::swap_ports $t rf_bitcell RBL RWL]; close $f
} err]} {
    check "verdict with the layout's RBL and RWL exchanged: inputs (build/bitcell/layout, the bitcell check)" 0 $err
} else {
    set rc [catch {exec tclsh $script -design bitcell -src $src -out [file join $tmp order] 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    check "verdict with the layout's RBL and RWL exchanged: exit 1, swap passes and is WRONG, w_in fails on the pin order and is WRONG" \
        [expr {$code == 1 && [regexp {swap: want fail, got pass WRONG} $out]
               && [regexp {w_in: want pass, got fail WRONG: pin order of .subckt rf_bitcell differs} $out]
               && [regexp -line {^lvs-limits bitcell: FAIL \(w_up, w_down, l_up, l_down, w_in, l_in, swap\)$} $out]}] "exit $code: $out"
}

set net {* a test netlist
.subckt leaf A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u ng=1 m=1
.ends leaf
.subckt top IN OUT VDD VSS
X1 IN mid VDD VSS leaf
X2 mid OUT VDD VSS leaf
XMC OUT IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMD OUT IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ends top
}
# one device's W, the rest unchanged (a continuation line joined)
set t [dmg::scale $net leaf XMN w 1.011]
check "scale W x 1.011 of leaf/XMN" [expr {[regexp -line {^XMN Y A VSS VSS sg13_lv_nmos w=0.5055u\s+l=0.13u ng=1 m=1$} $t] && [regexp -line {^XMP .* w=1u } $t]}] $t
set t [dmg::scale $net leaf XMP l 0.989]
check "scale L x 0.989 of leaf/XMP" [regexp -line {^XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.12857u ng=1 m=1$} $t] $t
set t [dmg::scale $net top XMC w 1.009]
check "scale W x 1.009 with a unit n (CDL)" [regexp -line {^XMC OUT IN VSS VSS sg13_lv_nmos m=1 w=423.78n l=130.00n ng=1$} $t] $t
check "scale: the device of another cell is not touched" [regexp -line {^XMN Y A VSS VSS sg13_lv_nmos w=0.5u\s+l=0.13u} [dmg::scale $net top XMC w 1.011]] ""
foreach {name cmd re} [list \
    "no such device"       {dmg::scale $net leaf XMQ w 1.011}   {XMQ: 0 lines} \
    "device in another cell" {dmg::scale $net top XMN w 1.011}  {XMN: 0 lines} \
    "no such cell"         {dmg::scale $net nokit XMN w 1.011}  {0 '.subckt nokit' lines} \
    "no such key"          {dmg::scale $net leaf XMN ad 1.011}  {has no ad=} \
    "factor too small"     {dmg::scale $net leaf XMN w 1.0000001} {same value} \
    "port not on the line" {dmg::swap_ports $net leaf A Z}      {not two ports} \
    "same port twice"      {dmg::swap_ports $net leaf A A}      {not two ports} \
    "net not in the body"  {dmg::swap_nets $net leaf A NOPE}    {not both in the body}] {
    set rc [catch $cmd err]
    check "refuses: $name" [expr {$rc && [regexp -- $re $err]}] "rc $rc: $err"
}
set t [dmg::swap_ports $net leaf A Y]
check "swap ports A Y of leaf" [expr {[regexp -line {^\.subckt leaf Y A VDD VSS$} $t] && [regexp -line {^\.subckt top IN OUT VDD VSS$} $t]}] $t
set t [dmg::swap_nets $net leaf A Y]
check "swap nets A Y in the body of leaf" [expr {[regexp -line {^XMP A Y VDD VDD sg13_lv_pmos} $t] && [regexp -line {^\.subckt leaf A Y VDD VSS$} $t] && [regexp -line {^X1 IN mid} $t]}] $t
tl::same "pick: nmos with drain or source OUT in top" [dmg::pick $net top nmos OUT] {XMC XMD}
tl::same "parallel groups of top" [dmg::parallel $net top] {{XMC XMD}}
tl::same "parallel groups of leaf (none)" [dmg::parallel $net leaf] {}
tl::same "cells" [dmg::cells $net] {leaf top}
tl::done lvs-limits-inputs
