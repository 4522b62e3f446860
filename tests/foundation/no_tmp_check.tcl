# tests/foundation/no_tmp_check.tcl -- every gate check writes only where its out= says,
# so none may use the system's temporary folder: for every check of the gate
# (tools/run_checks.tcl checks::load over tests/checks/*.list and *.gen.tcl), its command
# text and every file of the tree that the command names (the scripts it runs) must not
# name that folder, its variable or a temporary-name maker (the words are in TMPWORDS
# below). Not seen: what a make target or a script called by a named script writes (the
# make rules and benches write under build/; run time is not traced).
# Exempt: tools/check_paths.sh, whose pattern of absolute paths to refuse holds the folder.
# Planted first (build/test/checks_no_tmp/): a crafted list with a check whose command
# writes there, one whose script calls the name maker, and a clean one: the first two
# must be named, the clean one not. Prints ok/FAIL; exit 1 on any FAIL.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
cd $root
source [file join $root tools run_checks.tcl]
# the words, built from parts so that this file does not hold them
set T "/t"; append T "mp"
set TMPWORDS [list $T "mk[string cat temp]" "TMP[string cat DIR]" "file temp[string cat file]"]
set re "([join [lmap w $TMPWORDS {string map {/ \\/} $w}] |])"
set exempt {tools/check_paths.sh}
set out [file join build test checks_no_tmp]
file delete -force $out; file mkdir $out
# -> list of "check: where: line" for each use in the checks of lists
proc uses {lists} {
    global re exempt root
    set hits {}
    foreach c [checks::load $lists] {
        set n [dict get $c name]; set cmd [dict get $c cmd]
        if {[regexp $re $cmd m]} { lappend hits "$n: its command names '$m'" }
        foreach w [regexp -all -inline {[^\s;&|()<>'"=]+} $cmd] {
            if {$w in $exempt || ![file isfile [file join $root $w]]} continue
            set f [open [file join $root $w]]; set t [read $f]; close $f
            set k 0
            foreach l [split $t \n] {
                incr k
                if {[regexp $re $l m]} { lappend hits "$n: $w:$k names '$m'" }
            }
        }
    }
    return [lsort -unique $hits]
}
set nfail 0
# planted
set sh [file join $out uses_maker.sh]
set f [open $sh w]; puts $f "#!/bin/bash\nf=\$([lindex $TMPWORDS 1])\necho hi > \$f"; close $f
set lst [file join $out planted.list]
set f [open $lst w]
puts $f "planted-tmp\tout=-\techo x > $T/planted.[pid]"
puts $f "planted-maker\tout=-\tbash $sh"
puts $f "planted-clean\tout=$out/clean\tmkdir -p $out/clean && echo x > $out/clean/x"
close $f
set h [uses [list $lst]]
foreach {name want} {planted-tmp 1 planted-maker 1 planted-clean 0} {
    set got [llength [lsearch -all -glob $h "$name:*"]]
    if {($got > 0) == $want} { puts "ok   $name: [expr {$want ? "named: [lsearch -inline -glob $h "$name:*"]" : "not named"}]" } else { puts "FAIL $name: [expr {$want ? "not named" : "named: [lsearch -inline -glob $h "$name:*"]"}]"; incr nfail }
}
# the gate
set lists [lsort [concat [glob -nocomplain [file join $root tests checks *.list]] [glob -nocomplain [file join $root tests checks *.gen.tcl]]]]
set h [uses $lists]
set ncheck [llength [checks::load $lists]]
if {[llength $h]} {
    puts "FAIL the gate: [llength $h] use(s) of the temporary folder by its checks:"
    foreach l $h { puts "  $l" }
    incr nfail
} else {
    puts "ok   the gate: none of its $ncheck checks names the temporary folder in its command or the scripts it names"
}
puts "checks no tmp: $nfail failure(s)"
exit [expr {$nfail > 0}]
