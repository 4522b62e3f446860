# hand_check.tcl -- run the hand analysis and check that it supports every
# limit of the table: first-order mismatch, delay, SNM, write trip and read
# current against the spec rows.  ?-slice {..}? ?-bitcell {..}? apply what-if
# sizes (a planted fault), which must make this check fail.
source [file join [file dirname [info script]] .. .. hand hand.tcl]
set o [dict merge {-slice {} -bitcell {}} $argv]
# a work folder of its own per what-if (checks run side by side)
set tag [expr {[dict get $o -slice] eq "" && [dict get $o -bitcell] eq "" ? "check" : "check_[string range [format %08x [zlib crc32 $argv]] 0 7]"}]
set ::hand::work [file join $::cetaf_root build hand $tag]
set out [file join $::hand::work hand.md]
hand::main -out $out -slice [dict get $o -slice] -bitcell [dict get $o -bitcell] > /dev/null
set fig {}
foreach r [spec::read_tsv [file join $::hand::work figures.tsv]] { dict set fig {*}$r }
set nbad 0
proc expect {what cond} {
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr ::nbad }
}
set f [open $out]; set txt [read $f]; close $f
foreach s {1 2 3 4 5 6 7} { expect "report has section $s" {[string first "## $s." $txt] >= 0} }
expect "paper's bound 10 %/6 = 1.67 %" {abs([dict get $fig paper_sigma_pct] - 10.0/6) < 1e-6}
expect "first-order half-cell sigma [format %.2f [dict get $fig worst_sigma_pct]] % <= 1 %" {[dict get $fig worst_sigma_pct] <= 1.0}
expect "first-order delay sigma [format %.2f [dict get $fig worst_dt_ps]] ps <= 10 ps" {[dict get $fig worst_dt_ps] <= 10}
foreach c {tt ss ff sf fs sfc ffh} {
    expect "hold SNM at $c [format %.0f [expr {1e3*[dict get $fig snm_$c]}]] mV >= 150" {[dict get $fig snm_$c] >= 0.150}
    expect "write trip at $c [format %.0f [expr {1e3*[dict get $fig wt_$c]}]] mV >= 150" {[dict get $fig wt_$c] >= 0.150}
}
expect "read current at ss covers the clock-to-out budget" {[dict get $fig iread_ss] >= [dict get $fig iread_min]}
expect "headroom holds at every corner" {[string first "**short**" $txt] < 0}
puts "hand check: $nbad failure(s)"
exit [expr {$nbad > 0}]
