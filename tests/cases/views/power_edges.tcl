# tests/cases/views/power_edges.tcl -- the internal_power comparison (benches/rf/power_check.tcl)
# at its limits, on planted copies of a variant's committed Liberty files (written under
# build/views/<name>/power_edges/; the views are read, never written) and on copies of the
# transient's records. E: the transient's energy of the kind (the read's DOUT load charge taken
# out, as the check does: pq::*). Every copy starts from the BASE of its corner: the committed
# file with its write, read and idle entries set to E, which the judge passes; one entry is
# then moved, so that each case tries the tolerance on its own whatever the committed figures
# (those are judged by views-<name>-power-<corner>). Each case names the result it must have:
#   base                              the base of the corner: pass
#   edge-<kind>-high-past / -inside   the entry E x 1.301 / 1.299 (30 % allowed): fail / pass
#   edge-<kind>-low-past / -inside    E x 0.699 / 0.701: fail / pass       (kind: write read idle)
#   single-corner                     the three corners' bases, only <single>'s write entry
#                                     E x 1.301: that corner fails, the two others pass
#   idle-for-write                    the idle figure written where the write's belongs (a
#                                     smaller figure where the larger belongs): fail
#   times-2 / halved                  every entry x 2 / x 0.5: fail on write, read and idle
# Not tried: a write and a read exchanged. They lie 17-26 % apart in the run (rf16x16, rf8x32, rf32x8m2),
# inside the data effect that the 30 % covers (benches/rf/power_check.tcl): not told apart.
#   rise-fall-exchanged               the write's energy on fall_power, rise_power 0: fail
#   lib-no-read / lib-both-garbled    the read's group left out / the both entry not a number: fail
#   records-*                         the records missing, an energy garbled or not positive,
#                                     a DOUT record line garbled: fail (cannot judge), never pass
#
#   tclsh tests/cases/views/power_edges.tcl -params {..} ?-corner tt? ?-corners "tt ss ff"? ?-single ss?
# One line per case; exit 0 when every case went as it must, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf power_check.tcl]
set o [param::merge {-params {} -corner tt -corners {tt ss ff} -single ss} $argv]
set prm [dict get $o -params]
set p [rf::params {*}$prm]
set n [dict get $p name]; set c0 [dict get $o -corner]
set out [file join $::cetaf_root build views $n power_edges]
file delete -force $out
file mkdir $out
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path txt} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $txt; close $f }
proc lib_of {c} { global n; return [file join $::cetaf_root views $n [lv::file_name $n $c]] }
proc rec_of {c} { global p; return [file join [rfb::builddir $p] readwrite_extracted $c] }

# the transient's energies of corner c (pJ), as power_check takes them -> dict write read idle
proc energies {c} {
    global p
    set res [pq::results [file join [rec_of $c] results.tsv] $c]
    set C [pq::cycles [file join [rec_of $c] dout_rw_$c.txt] [dict get $p bits] [dict get $p abits]]
    set nup [tcl::mathop::+ 0 {*}[lmap r [dict get $C read] { lindex $r 1 }]]
    set load [expr {double($nup) / [llength [dict get $C read]] * [dict get $res dout_load_pF] * [dict get $res vdd] ** 2}]
    return [dict create write [expr {[dict get $res e_write_fJ] / 1e3}] read [expr {[dict get $res e_read_fJ] / 1e3 - $load}] idle [expr {[dict get $res e_idle_fJ] / 1e3}]]
}
# the Liberty text with the internal_power group of 'when' given rise_power r (and fall_power f)
proc set_power {txt when r {f ""}} {
    set w [string map {& \\& ! \\!} $when]
    set re "(when : \"$w\";\\s*rise_power \\(scalar\\) . values \\(\")(\[^\"\]*)(\"\\); .\\s*fall_power \\(scalar\\) . values \\(\")(\[^\"\]*)(\"\\); .)"
    if {![regexp $re $txt all a rv b fv e]} { error "no internal_power group of \"$when\"" }
    set rn [expr {[string is double -strict $r] ? [format %.4f $r] : $r}]
    set fn [expr {$f eq "" ? $fv : $f}]
    return [string map [list $all "$a$rn$b$fn$e"] $txt]
}
proc get_power {txt when} {
    set w [string map {& \\& ! \\!} $when]
    if {![regexp "when : \"$w\";\\s*rise_power \\(scalar\\) . values \\(\"(\[^\"\]*)\"" $txt -> v]} { error "no internal_power group of \"$when\"" }
    return $v
}
set whens {write {WE & !RE} read {!WE & RE} both {WE & RE} idle {!WE & !RE}}

set bad 0
# one case: the check's result must be 'want' (pass|fail); a failure must print 'line' (a regexp)
proc case {name want line args} {
    global bad prm
    set rc [catch {exec tclsh [file join $::cetaf_root benches rf power_check.tcl] -params $prm {*}$args 2>@1} res]
    regsub {\n?child process exited abnormally$} $res {} res
    set got [expr {$rc ? "fail" : "pass"}]
    set ok [expr {$got eq $want && ($want eq "pass" || [regexp -line -- $line $res])}]
    if {!$ok} { set bad 1 }
    puts [format "%-4s %-26s must %s (%s): %s" [expr {$ok ? "ok" : "BAD"}] $name $want $got [lindex [split $res \n] end]]
    if {!$ok} { puts "     [join [split $res \n] "\n     "]" }
}
set differs {^power_check: \S+ differs from the measurement: }
proc kre {kind} { return [string map {& \\& ! \\!} "internal_power \"[dict get $::whens $kind]\" \\($kind\\)"] }

if {[catch {energies $c0} E]} { puts "power_edges: the records of $c0: $E"; exit 1 }
# the base of corner c: the committed file with write, read and idle = the run's figures
proc base {c} {
    global whens
    if {[catch {energies $c} Ec]} { puts "power_edges: the records of $c: $Ec"; exit 1 }
    set t [slurp [lib_of $c]]
    foreach kind {write read idle} { set t [set_power $t [dict get $whens $kind] [dict get $Ec $kind]] }
    return $t
}
set txt [base $c0]
set basef [file join $out base [lv::file_name $n $c0]]
spit $basef $txt
puts "power_edges $n $c0: transient write [format %.4f [dict get $E write]], read [format %.4f [dict get $E read]], idle [format %.4f [dict get $E idle]] pJ"
case base pass {} -corner $c0 -lib $basef
foreach kind {write read idle} {
    set e [dict get $E $kind]
    foreach {nm fac want sign} {high-past 1.301 fail + high-inside 1.299 pass + low-past 0.699 fail - low-inside 0.701 pass -} {
        set v [expr {$e * $fac}]
        # the copy holds 4 decimals: keep the rounded entry on its side of the limit
        set v [expr {($fac > 1) == ($want eq "fail") ? ceil($v * 1e4) / 1e4 : floor($v * 1e4) / 1e4}]
        set cp [file join $out edge-$kind-$nm [lv::file_name $n $c0]]
        spit $cp [set_power $txt [dict get $whens $kind] $v]
        case edge-$kind-$nm $want "$differs[kre $kind]: .* by \\${sign}30\\.\[0-9\] %" -corner $c0 -lib $cp
    }
}
# one corner off, the others as committed
set single [dict get $o -single]
set sd [file join $out single-corner]
foreach c [dict get $o -corners] {
    set t [base $c]
    if {$c eq $single} {
        set Es [energies $c]
        set t [set_power $t [dict get $whens write] [expr {ceil([dict get $Es write] * 1.301 * 1e4) / 1e4}]]
    }
    spit [file join $sd [lv::file_name $n $c]] $t
}
foreach c [dict get $o -corners] {
    case "single-corner $c" [expr {$c eq $single ? "fail" : "pass"}] "$differs[kre write]: .* by \\+30\\.\[0-9\] %" -corner $c -lib [file join $sd [lv::file_name $n $c]]
}
# the idle figure where the write's belongs
set cp [file join $out idle-for-write [lv::file_name $n $c0]]
spit $cp [set_power $txt [dict get $whens write] [get_power $txt [dict get $whens idle]]]
case idle-for-write fail "$differs[kre write]: .* by -\[0-9.\]* %" -corner $c0 -lib $cp
# every entry x 2, x 0.5
foreach {nm fac sign} {times-2 2 + halved 0.5 -} {
    set t $txt
    foreach kind {write read both idle} { set t [set_power $t [dict get $whens $kind] [expr {$fac * [get_power $txt [dict get $whens $kind]]}]] }
    set cp [file join $out $nm [lv::file_name $n $c0]]
    spit $cp $t
    case $nm fail "$differs[kre write]: .* by \\$sign\[0-9.\]* %; [kre read]: .* by \\$sign\[0-9.\]* %; [kre idle]: .* by \\$sign\[0-9.\]* %" -corner $c0 -lib $cp
}
# the write's energy on the falling edge
set cp [file join $out rise-fall-exchanged [lv::file_name $n $c0]]
spit $cp [set_power $txt [dict get $whens write] 0 [get_power $txt [dict get $whens write]]]
case rise-fall-exchanged fail {fall_power '[0-9.]*' is not 0} -corner $c0 -lib $cp
# the Liberty without the read's group; the both entry garbled
set cp [file join $out lib-no-read [lv::file_name $n $c0]]
set t [regsub {\n\s*internal_power \(\) \{\s*when : "!WE & RE";[^\}]*\}[^\}]*\}[^\}]*\}} $txt ""]
if {$t eq $txt} { puts "power_edges: no read group to leave out"; exit 1 }
spit $cp $t
case lib-no-read fail {0 internal_power groups of CLK with when "!WE & RE", want 1} -corner $c0 -lib $cp
set cp [file join $out lib-both-garbled [lv::file_name $n $c0]]
spit $cp [set_power $txt [dict get $whens both] "6.0x4"]
case lib-both-garbled fail {rise_power '[^']*' is not a number} -corner $c0 -lib $cp
# the records missing or garbled (copies of the corner's folder)
set src [rec_of $c0]
proc records {name} {
    global out src c0
    set d [file join $out records-$name]
    file mkdir $d
    foreach f [list results.tsv dout_rw_$c0.txt] { file copy -force [file join $src $f] $d }
    return $d
}
proc set_field {d key v} {
    set r [spec::read_tsv [file join $d results.tsv]]; set ci [lsearch [lindex $r 0] $key]
    set row [lindex $r 1]
    set t [slurp [file join $d results.tsv]]
    spit [file join $d results.tsv] [string map [list [join $row \t] [join [lreplace $row $ci $ci $v] \t]] $t]
}
case records-absent fail {results \S+ missing} -corner $c0 -lib $basef -dir [file join $out records-absent-folder]
set d [records no-dout]; file delete [file join $d dout_rw_$c0.txt]
case records-no-dout fail {DOUT record \S+ missing} -corner $c0 -lib $basef -dir $d
set d [records garbled-read]; set_field $d e_read_fJ "35O1.9"
case records-garbled-read fail {no number 'e_read_fJ'} -corner $c0 -lib $basef -dir $d
set d [records zero-write]; set_field $d e_write_fJ 0
case records-zero-write fail {e_write_fJ 0 at corner \S+ is not positive} -corner $c0 -lib $basef -dir $d
set d [records garbled-dout]
set dl [split [slurp [file join $d dout_rw_$c0.txt]] \n]
set k [lsearch -regexp $dl {^[0-9]+ 0 - - 1 }]
lset dl $k [string map {" 1 " " 2 "} [lindex $dl $k]]
spit [file join $d dout_rw_$c0.txt] [join $dl \n]
case records-garbled-dout fail {garbled line} -corner $c0 -lib $basef -dir $d
if {$bad} { puts "power_edges $n: FAIL"; exit 1 }
puts "power_edges $n: pass"
