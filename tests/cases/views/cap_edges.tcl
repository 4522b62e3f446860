# tests/cases/views/cap_edges.tcl -- the pin-capacitance comparison
# (benches/rf/cap_check.tcl) at its limits, on copies of a variant's committed
# Liberty judged against the gate's own record (no simulation). One figure of
# one pin set to the record's figure times
#   1.051 and 0.949 (just past the 5 % allowed)  -> the check must fail (exit 1), naming it,
#   1.049 and 0.951 (just inside)                -> it must pass (exit 0),
# for CLK rise judged as views-<name>-cap-<corner> judges (every figure), and for
# DIN[0] rise judged alone (-only rise/DIN[0]); past 5 % on one side each: DIN[0]
# fall, WE fall, WADDR[0] rise, RE rise, RADDR[0] fall. Cannot be judged (exit 2):
# a record that is not there, the record of another corner, a record among several
# that is not there (-records), a -only naming a figure the record does not hold, a
# -except that leaves no figure, a copy of the record in which the latch clock ckl
# moves by 0.1 V inside DIN[0]'s rising window (the bench of commit 288caba, CLK
# first: reports/rf_pin_cap.md).
#
#   tclsh tests/cases/views/cap_edges.tcl -params {..} ?-corner tt?
# One line per case; exit 0 when every case went as it must, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf cap_check.tcl]
set o [param::merge {-params {} -corner tt} $argv]
set p [rf::params {*}[dict get $o -params]]
set n [dict get $p name]; set c [dict get $o -corner]
set lib [file join $::cetaf_root views $n [lv::file_name $n $c]]
set rec [file join [rfb::builddir $p] cap_check $c.tsv]
set wdir [file join $::cetaf_root build views $n cap_edges]
file delete -force $wdir; file mkdir $wdir
if {[catch {capc::read_record $rec} R]} { puts "cap_edges: $R"; exit 1 }
set f [open $lib]; set txt [read $f]; close $f
set bad 0; set ncase 0
# want: pass (exit 0), fail (exit 1, a line matching re), cannot (exit 2, a line matching re)
proc case {name want re args} {
    global bad ncase
    incr ncase
    set rc [catch {exec tclsh [file join $::cetaf_root benches rf cap_check.tcl] {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code crash }
    }
    regsub {\n?child process exited abnormally$} $out {} out
    set got [dict get {0 pass 1 fail 2 cannot} $code]
    if {$code eq "crash"} { set got crash }
    set ok [expr {$got eq $want && ($want eq "pass" || [regexp -line -- $re $out])}]
    if {!$ok} { set bad 1 }
    puts [format "%-4s %-24s must %-6s (%s): %s" [expr {$ok ? "ok" : "BAD"}] $name $want $got [lindex [split $out \n] end]]
}
# the copy with one attribute of one pin's group set to v
proc setcap {txt pin attr v} {
    set lines [split $txt \n]
    set g [lsearch -regexp $lines "^\\s*pin \\([string map {\[ \\\[ \] \\\]} $pin]\\) \\\{"]
    if {$g < 0} { error "no pin $pin" }
    set a [lsearch -start $g -regexp $lines "^\\s*$attr\\s*:"]
    if {$a < 0} { error "no $attr of $pin" }
    lset lines $a [regsub {:\s*[-0-9.eE+]+\s*;} [lindex $lines $a] ": $v;"]
    return [join $lines \n]
}
# write the copy named name with pin's dir (rise|fall) capacitance = record x fac; -> its path
proc copy {name pin dir fac} {
    global txt R wdir
    set cp [file join $wdir $name.lib]
    set h [open $cp w]
    puts -nonewline $h [setcap $txt $pin ${dir}_capacitance [format %.6f [expr {[dict get $R $dir/$pin] * $fac}]]]
    close $h
    return $cp
}
set base [list -params [dict get $o -params] -corner $c -record $rec]
set ex {}
set on [list -only {rise/DIN[0]}]
foreach {pin dir judge fac want} [list \
        CLK rise $ex 1.051 fail  CLK rise $ex 1.049 pass  CLK rise $ex 0.949 fail  CLK rise $ex 0.951 pass \
        {DIN[0]} rise $on 1.051 fail  {DIN[0]} rise $on 1.049 pass  {DIN[0]} rise $on 0.949 fail  {DIN[0]} rise $on 0.951 pass \
        {DIN[0]} fall $ex 1.051 fail  WE fall $ex 0.949 fail  {WADDR[0]} rise $ex 1.051 fail  RE rise $ex 0.949 fail \
        {RADDR[0]} fall $ex 1.051 fail] {
    set nm [string tolower [string map {[ "" ] ""} "${pin}_${dir}_$fac"]]
    set cp [copy $nm $pin $dir $fac]
    set re "^cap_check: differs from the measurement: $n $c [string map {[ \\[ ] \\]} $pin] ${dir}_capacitance "
    case $nm $want $re {*}$base -lib $cp {*}$judge
}
case no_record cannot {^cap_check: cannot judge: record \S+ missing} -params [dict get $o -params] -corner $c -record [file join $wdir absent.tsv]
set other [expr {$c eq "tt" ? "ss" : "tt"}]
case other_corner cannot "^cap_check: cannot judge: the record is of $n at $c, not $n at $other" -params [dict get $o -params] -corner $other -record $rec
case records_missing_one cannot {^cap_check: cannot judge: record \S+ missing} -records [list $rec [file join $wdir absent.tsv]] {*}$on
case only_absent cannot {^cap_check: cannot judge: the record of \S+ at \S+ holds no 'rise/DIN\[9999\]'} {*}$base -only {rise/DIN[9999]}
set h [open [file join $wdir moving.tsv] w]
dict for {k v} $R { puts $h "$k\t[expr {$k eq "swing/rise/DIN\[0\]/ckl" ? 0.1 : $v}]" }
close $h
case moving_clock cannot {^cap_check: cannot judge: \S+ \S+ DIN\[0\] rise: latch clocks moving in the window \(ckl 0.10 V\)} -params [dict get $o -params] -corner $c -record [file join $wdir moving.tsv]
case except_all cannot {^cap_check: cannot judge: no figure was judged} {*}$base -only {rise/DIN[0]} -except {rise/DIN[0]}
if {$bad} { puts "cap_edges $n $c: FAIL"; exit 1 }
puts "cap_edges $n $c: pass ($ncase cases)"
