# tests/cases/taf/badparam.tcl -- bad parameters of the TAF generator
# (taf/pattern.tcl, taf/patterns.tcl) and of the modulator model
# (taf/dsm_model.tcl) are inputs of this test: each call must be refused with
# an error naming the parameter and its range, and a refused write of the
# pattern files (taf/patterns.tcl builds every case in memory before it writes
# one) must leave no file.
#   tclsh tests/cases/taf/badparam.tcl ?-out build/taf/badparam?
# Prints "ok: <call> -> <error>" per call; exit 1 on the first call that is
# accepted, gives another error, or leaves a file behind.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root taf dsm_model.tcl]
source [file join $root taf patterns.tcl]

set out [file join $root build taf badparam]
foreach {k v} $argv {
    if {$k ne "-out"} { puts stderr "badparam: unknown option '$k' (allowed: -out)"; exit 2 }
    set out [file normalize $v]
}
file delete -force $out
file mkdir $out

set nok 0
foreach {cmd re} {
    {pattern::make cutoff 0.3}          {parameter 'cutoff' = '0.3' gives a tap <= 0.*allowed cutoff < 0.1429}
    {pattern::make taps 65}             {parameter 'taps' = '65' out of range \(allowed 2 .. 64\)}
    {pattern::make taps 12 cutoff 0.05} {parameter 'taps' = '12' must divide words\*64}
    {pattern::make window kaiser}       {parameter 'window' = 'kaiser' not allowed}
    {pattern::make words 0}             {parameter 'words' = '0' out of range \(allowed 1 .. 16\)}
    {pattern::make words 1.5}           {parameter 'words' = '1.5' must be an integer}
    {pattern::make flip H:21}           {unknown parameter 'flip'}
    {dsm::params A 40}                  {parameter 'A' = '40' out of range \(allowed -32 .. 32\)}
    {dsm::params mode bp order 3}       {parameter 'order' = '3' out of range \(allowed 1 .. 2\)}
    {dsm::params K 13}                  {parameter 'K' = '13' out of range \(allowed 1 .. P-1 = 12\)}
    {dsm::params mode xx}               {parameter 'mode' = 'xx' not allowed}
    {pats::write $out {default nosuch}} {parameter 'case' = 'nosuch' not allowed}
} {
    if {![catch $cmd msg]} { puts "FAIL: '$cmd' was accepted"; exit 1 }
    if {![regexp -- $re $msg]} { puts "FAIL: '$cmd' gave '$msg', want /$re/"; exit 1 }
    puts "ok: $cmd -> $msg"
    incr nok
}
set left [glob -nocomplain -directory $out *]
if {[llength $left]} { puts "FAIL: files left behind by the refused write: $left"; exit 1 }
puts "ok: no file written by the refused write of {default nosuch}"
puts "badparam: $nok bad parameters refused, nothing written"
exit 0
