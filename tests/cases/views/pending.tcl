# tests/cases/views/pending.tcl -name <variant> ?-unmet spec/unmet.tsv? ?-views views?
# A variant whose views (Liberty per corner, Verilog model, under -views/<name>/)
# are not committed passes the gate only while the list of unmet figures names
# it in a row about the Liberty views: a required check is never skipped
# silently. A variant whose views are all there has its own checks instead and
# is refused here.
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
set o [param::merge [dict create -name "" -unmet [file join $::cetaf_root spec unmet.tsv] -views [file join $::cetaf_root views]] $argv]
set n [dict get $o -name]
set vd [file join [dict get $o -views] $n]
set have [file exists [file join $vd $n.v]]
foreach c {tt ss ff} { if {![file exists [file join $vd [lv::file_name $n $c]]]} { set have 0 } }
if {$have} {
    puts "views of $n: committed under $vd (its views-$n-* checks apply, not this one)"
    exit 1
}
foreach r [unmet::read [dict get $o -unmet]] {
    set id [dict get $r id]; set what [dict get $r what]
    if {[regexp "(^|\[^a-z0-9\])[string tolower $n](\[^a-z0-9\]|\$)" [string tolower $what]] && [string match *Liberty* $what]} {
        puts "views of $n: not committed yet, on the unmet list as $id"
        exit 0
    }
}
puts "views of $n: not committed and not on [dict get $o -unmet] (a required check may not be skipped)"
exit 1
