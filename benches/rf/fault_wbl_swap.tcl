# benches/rf/fault_wbl_swap.tcl -- planted fault for the transistor-level
# pattern test: the generator's fault parameter 'wbl_swap' exchanges WBL and
# WBLB of column 0 at the write driver (a copy of the netlist under
# build/rf/rf16x16/fault_wbl_swap/; no source changes), so bit 0 is written
# inverted. The pattern test (benches/rf/readwrite.tcl, schematic, tt, the
# tight pattern) must fail with bit errors, and only on bit 0.
#
#   tclsh benches/rf/fault_wbl_swap.tcl
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]

# the 'tight' pattern (7 cycles; every DOUT bit toggles between reads) is
# enough to show the fault on bit 0 and costs a third of the 'short' one
set rc [catch {rw::main [list -view schematic -corners tt -params {fault wbl_swap} \
                            -patterns tight -tag fault_wbl_swap -out ""]} err]
set log [file join [rfb::builddir [rf::params]] fault_wbl_swap rw_tt.log]
set bits {}
if {[file exists $log]} {
    set f [open $log]; set txt [read $f]; close $f
    foreach {- b} [regexp -all -inline {biterr cycle \d+ word \d+ bit (\d+)} $txt] { lappend bits $b }
}
set bits [lsort -unique -integer $bits]
if {$rc && [string match "*bit errors*" $err] && $bits eq "0"} {
    puts "fault-rf-wbl-swap: CAUGHT by the pattern test ($err; errors on bit 0 only)"
    exit 0
}
puts "fault-rf-wbl-swap: NOT caught as intended (bench: [expr {$rc ? $err : "passed"}]; bits in error: '$bits')"
exit 1
