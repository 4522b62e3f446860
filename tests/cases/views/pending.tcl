# tests/cases/views/pending.tcl -name <variant> ?-unmet spec/unmet.tsv?
# A variant whose views (Liberty per corner, Verilog model) are not committed
# passes the gate only while the list of unmet figures names it in a row about
# the Liberty views: a required check is never skipped silently.
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
set o [param::merge [dict create -name "" -unmet [file join $::cetaf_root spec unmet.tsv]] $argv]
set n [dict get $o -name]
foreach r [unmet::read [dict get $o -unmet]] {
    set id [dict get $r id]; set what [dict get $r what]
    if {[regexp "(^|\[^a-z0-9\])[string tolower $n](\[^a-z0-9\]|\$)" [string tolower $what]] && [string match *Liberty* $what]} {
        puts "views of $n: not committed yet, on the unmet list as $id"
        exit 0
    }
}
puts "views of $n: not committed and not on [dict get $o -unmet] (a required check may not be skipped)"
exit 1
