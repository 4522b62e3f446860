# tests/faults/table.tcl -- the README's table of the planted faults that are patches,
# made from tests/faults/faults.tsv and each patch's header (its 'Breaks:' lines).
#
#   tclsh tests/faults/table.tcl              print the table
#   tclsh tests/faults/table.tcl -write F     put it into F between the markers
#   tclsh tests/faults/table.tcl -check F     exit 1 unless F holds exactly this table
# Markers (each on a line of its own): the begin and end lines of tf::markers.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root tests faults run.tcl]
namespace eval tf {
    variable markers [list "<!-- begin: table of tests/faults/faults.tsv (tests/faults/table.tcl -write README.md) -->" \
                           "<!-- end: table of tests/faults/faults.tsv -->"]
}

proc tf::read {path} { set f [open $path]; set t [::read $f]; close $f; return $t }

# the 'Breaks:' text of a patch header (up to 'Must be caught by:')
proc tf::breaks {text} {
    set hdr [lindex [regexp -inline {^(.*?)\n(?:diff |--- )} $text] 1]
    if {![regexp {Breaks:\s*(.*?)\s*Must be caught by:} $hdr -> b]} { return "" }
    return [regsub -all {\s+} $b " "]
}

proc tf::table {} {
    global root
    set L {}
    lappend L "| planted fault | design | the patch breaks | caught by | gate check |"
    lappend L "|---|---|---|---|---|"
    set hdr {}
    set P [fr::read_preps [file join $root tests faults preps.tsv]]
    foreach line [split [tf::read [file join $root tests faults faults.tsv]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set c [split $line \t]
        if {$hdr eq ""} { set hdr $c; continue }
        foreach k $hdr v $c { set R($k) $v }
        set pt [fr::patch_of [array get R] $P]
        set pf [file join $root $pt]
        if {![file readable $pf]} { error "patch $pt of $R(name) missing" }
        set b [tf::breaks [tf::read $pf]]
        if {$b eq ""} { error "patch $pt has no 'Breaks: ... Must be caught by:' header" }
        set run [expr {$pt ne $R(patch) ? ", judged on the faulty run `faultprep-[string range $R(patch) 5 end]`" : ""}]
        lappend L "| `$R(name)` (`$pt`$run) | $R(design) | $b | $R(check) | `fault-$R(name)` |"
    }
    if {$hdr eq ""} { error "tests/faults/faults.tsv has no header" }
    return [join $L \n]
}

proc tf::main {argv} {
    variable markers
    lassign $argv opt file
    set t [tf::table]
    if {$opt eq ""} { puts $t; return 0 }
    if {$opt ni {-write -check} || $file eq ""} { error "usage: table.tcl ?-write|-check FILE?" }
    set txt [tf::read $file]
    lassign $markers m0 m1
    set i0 [string first "$m0\n" $txt]; set i1 [string first $m1 $txt]
    if {$i0 < 0 || $i1 < $i0} { error "$file: the markers of the faults table are missing" }
    set have [string range $txt [expr {$i0 + [string length $m0] + 1}] [expr {$i1 - 2}]]
    if {$opt eq "-check"} {
        if {$have ne $t} {
            puts "faults table: $file differs from tests/faults/faults.tsv (run tclsh tests/faults/table.tcl -write $file)"
            return 1
        }
        puts "faults table: $file holds the table of tests/faults/faults.tsv ([expr {[llength [split $t \n]] - 2}] faults)"
        return 0
    }
    set new "[string range $txt 0 [expr {$i0 + [string length $m0]}]]$t\n[string range $txt $i1 end]"
    set f [open $file w]; puts -nonewline $f $new; close $f
    puts "faults table: written into $file"
    return 0
}

if {[catch {tf::main $::argv} rc]} { puts stderr "table.tcl: $rc"; exit 2 }
exit $rc
