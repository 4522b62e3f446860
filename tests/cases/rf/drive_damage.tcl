# tests/cases/rf/drive_damage.tcl -- a damaged copy of spec/drive.tsv for the
# drive check (benches/rf/drive.tcl check TABLE): the row of one listed
# variant's organisation gets, at the variant's drive, its measured extracted
# ss clock-to-out (build/spec/meas, this gate's run) times 'factor'; every
# other figure stays as committed. With factor 1.06 or 0.94 the figure is
# 5.7 % / 6.4 % off the measurement (the check allows 5 %): the check must fail
# on that variant alone.
#
#   tclsh tests/cases/rf/drive_damage.tcl -name rf16x16 -factor 1.06 -out build/rf/drive_damage/rf16x16.up.tsv
# A variant not listed, a factor outside 0.5 .. 2 or a missing measurement: error, no file.
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf variants.tcl]
set o [param::merge {-name "" -factor "" -out ""} $argv]
if {[catch {
    set v [variants::get [dict get $o -name]]
    set fac [dict get $o -factor]
    if {![string is double -strict $fac] || $fac < 0.5 || $fac > 2} { error "parameter '-factor' = '$fac' not allowed (0.5 .. 2)" }
    if {[dict get $o -out] eq ""} { error "parameter '-out' missing (the damaged table's path)" }
    set n [dict get $v name]
    set pp [dict get $v params]
    set f [file join $::cetaf_root build spec meas $n.readwrite.extracted.ss.tsv]
    set got ""
    if {[file exists $f]} {
        foreach r [spec::read_tsv $f] { if {[lindex $r 1] eq "clk_to_out" && [lindex $r 3] eq "ss"} { set got [lindex $r 4] } }
    }
    if {![string is double -strict $got]} { error "no extracted ss clock-to-out of $n in $f (run the gate's $n-ext-ss first)" }
    set col [expr {[dict get $pp drive] == 1 ? 4 : 5}]
    set f [open [file join $::cetaf_root spec drive.tsv]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set out {}; set hit 0
    foreach l $lines {
        set c [split $l \t]
        if {[string index $l 0] ne "#" && [lrange $c 0 2] eq [list [dict get $pp words] [dict get $pp bits] [dict get $pp mux]]} {
            lset c $col [format %.4f [expr {$got * $fac}]]
            set l [join $c \t]; incr hit
        }
        lappend out $l
    }
    if {$hit != 1} { error "spec/drive.tsv has $hit rows of $n's organisation, want 1" }
    file mkdir [file dirname [dict get $o -out]]
    set f [open [dict get $o -out].tmp w]
    puts $f "# damaged copy of spec/drive.tsv (tests/cases/rf/drive_damage.tcl): $n's figure = measured $got ns x $fac"
    puts $f [join $out \n]; close $f
    file rename -force [dict get $o -out].tmp [dict get $o -out]
    puts "drive_damage: $n drive [dict get $pp drive]: [format %.4f [expr {$got * $fac}]] ns (measured $got ns x $fac) in [dict get $o -out]"
} err]} { puts stderr "drive_damage: $err"; exit 2 }
