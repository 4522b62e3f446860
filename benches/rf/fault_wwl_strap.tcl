# benches/rf/fault_wwl_strap.tcl -- planted fault for the column-muxed layout
# (issue 13): the generator's fault parameter 'wwl_strap' draws the bank-1
# cells of a mux-2 block (rf32x8m2) with the bank-0 word-line strap, so every
# cell of a row hangs on bank 0's write word line and bank 1's word lines drive
# nothing. This is the half-select error the per-bank word lines exist to
# prevent: a write to bank 0 would also write the bank-1 cells. The layout is
# drawn in a copy under build/rf/fault_wwl_strap/ (no source change); netgen
# LVS must fail on it, and the healthy cell (the bank-0 master) must still
# match on its own, so that LVS of the block is what catches it.
#
#   tclsh benches/rf/fault_wwl_strap.tcl
source [file join [file dirname [file normalize [info script]]] .. .. cells rf flow.tcl]

set dir [file join $::cetaf_root build rf fault_wwl_strap layout]
file delete -force [file dirname $dir]
set o [flow::opts [list -params {words 32 bits 8 mux 2 fault wwl_strap} -dir $dir]]
if {[catch {flow::layout $o} err]} {
    puts "fault-rf-wwl-strap: the faulty layout was not drawn: $err"
    exit 1
}
# the faulty bank master is still the cell's circuit: its own LVS passes
if {[catch {exec tclsh [file join $::cetaf_root cells bitcell flow.tcl] lvs -dir [file join $dir bitcell] \
        -rows 1 -cols 1 -wwl 2 -fault wwl_strap} cerr]} {
    puts "fault-rf-wwl-strap: the bank master failed its own LVS, not the intended check: $cerr"
    exit 1
}
set rc [catch {flow::lvs $o} err]
if {$rc && [string match "*do not match uniquely*" $err]} {
    puts "fault-rf-wwl-strap: CAUGHT by netgen LVS of the block ([string range [lindex [split $err \n] 0] 0 120] ...); the bank master alone matches"
    exit 0
}
puts "fault-rf-wwl-strap: NOT caught (LVS: [expr {$rc ? $err : "match"}])"
exit 1
