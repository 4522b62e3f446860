# tests/cases/views/dout_edges.tcl -- the CLK->DOUT comparison with the worst and the best bit
# (benches/rf/dout_check.tcl) at its limits, on planted copies of a variant's committed Liberty
# files (written under build/views/<name>/dout_edges/, the views are read, never written) and
# on copies of the transient's records. W, B: the transient's worst and best bit at the
# Liberty's grid point (dq::transient). Every copy starts from the BASE of its corner: the
# committed file with cell_rise and cell_fall at the grid point set to W (rise, fall), which
# the judge passes; one entry is then moved, so that each case tries one term on its own
# whatever the committed figures (those are judged by views-<name>-dout-<corner>). Each case
# names the result it must have (the base itself: pass):
#   edge-<entry>-a-high-past / -inside  entry = W x 1.051 / 1.049 (term (a), 5 %): fail / pass
#   edge-<entry>-low-past / -inside     the lower limit, max((a) W x 0.95, (b) the midpoint of
#                                       B and W): W x 0.949 / 0.951 where (a) binds, f = 0.48 /
#                                       0.52 where (b) does: fail / pass (the binding term named)
#   judge-a-low-past / -inside          term (a)'s low side where (b) does not bind: the judge
#                                       on made-up figures (W 1, B 0.8): 0.949 fails, 0.951 passes
#   single-corner                       the three corners' copies, only <single>'s cell_rise
#                                       W x 1.051: that corner fails, the two others pass
#   swapped                             cell_rise and cell_fall tables exchanged: fail (a)
#   base                                the base of the corner: pass
#   best-for-worst-<c>                  at every corner, cell_rise = B(rise) and cell_fall =
#                                       B(fall) at the grid point: fail (b) on both
#   lib-garbled-entry / lib-absent      the compared cell_fall entry not a number / no Liberty: fail
#   records-*                           the records missing, results.tsv's worst garbled or of
#                                       another run, the waveforms cut short, a DOUT record line
#                                       garbled: fail (cannot judge), never pass
#
#   tclsh tests/cases/views/dout_edges.tcl -params {..} ?-corner tt? ?-corners "tt ss ff"? ?-single ss?
# -corner: the corner of the edge and record cases; -corners: those of best-for-worst and
# single-corner. One line per case; exit 0 when every case went as it must, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf dout_check.tcl]
set o [param::merge {-params {} -corner tt -corners {tt ss ff} -single ss} $argv]
set prm [dict get $o -params]
set p [rf::params {*}$prm]
set n [dict get $p name]; set c0 [dict get $o -corner]; set bits [dict get $p bits]
set out [file join $::cetaf_root build views $n dout_edges]
file delete -force $out
file mkdir $out
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path txt} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $txt; close $f }
proc lib_of {c} { global n; return [file join $::cetaf_root views $n [lv::file_name $n $c]] }
proc rec_of {c} { global p; return [file join [rfb::builddir $p] readwrite_extracted $c] }

# the Liberty text with entry (si, li) of the DOUT table tb set to v (a number: 4 decimals)
proc set_entry {txt tb si li v} {
    set lines [split $txt \n]
    set i [lsearch -regexp $lines "^\\s*$tb \\("]
    if {$i < 0} { error "no $tb table" }
    set r -1
    for {incr i} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*values \(} $l] || ($r >= 0 && [regexp {^\s*"} $l])} {
            incr r
            if {$r == $si} {
                regexp {"([^"]*)"} $l -> vals
                set vl [split [string map {" " ""} $vals] ,]
                lset vl $li [expr {[string is double -strict $v] ? [format %.4f $v] : $v}]
                lset lines $i [string map [list "\"$vals\"" "\"[join $vl {, }]\""] $l]
                return [join $lines \n]
            }
        } elseif {$r >= 0} { break }
    }
    error "no row $si in the $tb table"
}
# the grid point of a corner's record in its Liberty's axes -> {si li}
proc grid {c} {
    global n
    set X [dq::transient [rec_of $c] $c $::bits]
    set res [dict get $X res]
    set cell [lib::group [lib::parse [lib_of $c]] cell $n]
    lassign [lib::table [lib::group [lib::timing [lib::group $cell bus DOUT] CLK rising_edge] cell_rise]] i1 i2
    return [list [lsearch -real $i1 [dict get $res clk_slew_ns]] [lsearch -real $i2 [dict get $res dout_load_pF]] $X]
}

set bad 0
# one case: the check's result must be 'want' (pass|fail); a failure must print 'line' (a regexp)
proc case {name want line args} {
    global bad prm
    set rc [catch {exec tclsh [file join $::cetaf_root benches rf dout_check.tcl] -params $prm {*}$args 2>@1} res]
    regsub {\n?child process exited abnormally$} $res {} res
    set got [expr {$rc ? "fail" : "pass"}]
    set ok [expr {$got eq $want && ($want eq "pass" || [regexp -line -- $line $res])}]
    if {!$ok} { set bad 1 }
    puts [format "%-4s %-30s must %s (%s): %s" [expr {$ok ? "ok" : "BAD"}] $name $want $got [lindex [split $res \n] end]]
    if {!$ok} { puts "     [join [split $res \n] "\n     "]" }
}
set differs {^dout_check: \S+ differs from the measurement: }

if {[catch {grid $c0} g]} { puts "dout_edges: the records of $c0: $g"; exit 1 }
lassign $g si li X
# the base of corner c: the committed file with cell_rise / cell_fall at the grid point = W
proc base {c} {
    if {[catch {grid $c} g]} { puts "dout_edges: the records of $c: $g"; exit 1 }
    lassign $g s1 l1 X1
    set t [slurp [lib_of $c]]
    set t [set_entry $t cell_rise $s1 $l1 [lindex [dict get $X1 rise] 0]]
    return [set_entry $t cell_fall $s1 $l1 [lindex [dict get $X1 fall] 0]]
}
set txt [base $c0]
set basef [file join $out base [lv::file_name $n $c0]]
spit $basef $txt
case base pass {} -corner $c0 -lib $basef
puts "dout_edges $n $c0: grid point ($si, $li); worst / best bit: rise [format %.4f [lindex [dict get $X rise] 0]] / [format %.4f [lindex [dict get $X rise] 2]] ns, fall [format %.4f [lindex [dict get $X fall] 0]] / [format %.4f [lindex [dict get $X fall] 2]] ns"
foreach tb {cell_rise cell_fall} dir {rise fall} {
    lassign [dict get $X $dir] w wb b bb
    # term (a), high side
    foreach {nm fac want} {past 1.051 fail inside 1.049 pass} {
        set cp [file join $out edge-$tb-a-high-$nm [lv::file_name $n $c0]]
        # the copy holds 4 decimals: keep the rounded entry on its side of the limit
        set v [expr {$want eq "fail" ? ceil($w * $fac * 1e4) / 1e4 : floor($w * $fac * 1e4) / 1e4}]
        spit $cp [set_entry $txt $tb $si $li $v]
        case edge-$tb-a-high-$nm $want "$differs$tb: \\(a\\) \\+5\\.\[0-9\]* % from the worst bit" -corner $c0 -lib $cp
    }
    # the lower limit: the larger of (a) 0.95 W and (b) the midpoint of B and W; just past /
    # inside it by 0.1 % of W (a) or by 0.02 of W - B in f (b)
    set la [expr {0.95 * $w}]; set lb [expr {($w + $b) / 2}]
    if {$lb >= $la} {
        set term b; set msg "$tb: \\(b\\) f = 0\\.4\[0-9\]: not nearer"
        set vals [list [expr {$b + 0.48 * ($w - $b)}] [expr {$b + 0.52 * ($w - $b)}]]
    } else {
        set term a; set msg "$tb: \\(a\\) -5\\.\[0-9\]* % from the worst bit"
        set vals [list [expr {0.949 * $w}] [expr {0.951 * $w}]]
    }
    foreach {nm want} {past fail inside pass} v $vals {
        # the copy holds 4 decimals: keep the rounded entry on its side of the limit
        set v [expr {$want eq "fail" ? floor($v * 1e4) / 1e4 : ceil($v * 1e4) / 1e4}]
        set cp [file join $out edge-$tb-low-$nm [lv::file_name $n $c0]]
        spit $cp [set_entry $txt $tb $si $li $v]
        case "edge-$tb-low-$nm ($term)" $want $msg -corner $c0 -lib $cp
    }
}
# term (a)'s low side where (b) does not bind: the judge alone on made-up figures
foreach {nm L want} {past 0.949 fail inside 0.951 pass} {
    lassign [dq::judge tt cell_rise $L 1.0 0 0.8 1] ok line why
    set good [expr {$ok == ($want eq "pass") && ($ok || [string match "(a) -5.1*" $why])}]
    if {!$good} { set bad 1 }
    puts [format "%-4s %-30s must %s (%s): %s" [expr {$good ? "ok" : "BAD"}] judge-a-low-$nm $want [expr {$ok ? "pass" : "fail"}] [expr {$ok ? $line : $why}]]
}
# one corner off, the others as committed
set single [dict get $o -single]
set sd [file join $out single-corner]
foreach c [dict get $o -corners] {
    set t [base $c]
    if {$c eq $single} {
        if {[catch {grid $c} g]} { puts "dout_edges: the records of $c: $g"; exit 1 }
        lassign $g s1 l1 X1
        set t [set_entry $t cell_rise $s1 $l1 [expr {ceil(1.051 * [lindex [dict get $X1 rise] 0] * 1e4) / 1e4}]]
    }
    spit [file join $sd [lv::file_name $n $c]] $t
}
foreach c [dict get $o -corners] {
    case "single-corner $c" [expr {$c eq $single ? "fail" : "pass"}] "${differs}cell_rise: \\(a\\) \\+5\\.1" -corner $c -lib [file join $sd [lv::file_name $n $c]]
}
# rise and fall exchanged (the whole tables)
set lines [split $txt \n]
set ir [lsearch -regexp $lines {^\s*cell_rise \(}]; set if [lsearch -regexp $lines {^\s*cell_fall \(}]
set sw [lreplace [lreplace $lines $ir $ir [string map {cell_rise cell_fall} [lindex $lines $ir]]] $if $if [string map {cell_fall cell_rise} [lindex $lines $if]]]
set cp [file join $out swapped [lv::file_name $n $c0]]
spit $cp [join $sw \n]
case swapped fail "${differs}cell_rise: \\(a\\) -\[0-9.\]* % from the worst bit.*; cell_fall: \\(a\\) \\+\[0-9.\]* % from the worst bit" -corner $c0 -lib $cp
# the best bit's delay where the worst belongs, every corner
foreach c [dict get $o -corners] {
    if {[catch {grid $c} g]} { puts "dout_edges: the records of $c: $g"; exit 1 }
    lassign $g s1 l1 X1
    set t [base $c]
    set t [set_entry $t cell_rise $s1 $l1 [lindex [dict get $X1 rise] 2]]
    set t [set_entry $t cell_fall $s1 $l1 [lindex [dict get $X1 fall] 2]]
    set cp [file join $out best-for-worst-$c [lv::file_name $n $c]]
    spit $cp $t
    case best-for-worst-$c fail "${differs}cell_rise: .*\\(b\\) f = -?0\\.0\[0-9\]: not nearer.*; cell_fall: .*\\(b\\) f = -?0\\.0\[0-9\]: not nearer" -corner $c -lib $cp
}
# the Liberty's entry garbled, the Liberty missing
set cp [file join $out lib-garbled-entry [lv::file_name $n $c0]]
spit $cp [set_entry $txt cell_fall $si $li "0.6x73"]
case lib-garbled-entry fail {cell_fall: row [0-9]+ '[^']*': entry [0-9]+ '0.6x73' is not a number} -corner $c0 -lib $cp
case lib-absent fail {Liberty \S+ missing} -corner $c0 -lib [file join $out lib-absent [lv::file_name $n $c0]]
# the records missing or garbled (copies of the corner's folder)
set src [rec_of $c0]
proc records {name} {
    global out src c0
    set d [file join $out records-$name]
    file mkdir $d
    foreach f [list results.tsv dout_rw_$c0.txt waves_rw_$c0.txt] { file copy -force [file join $src $f] $d }
    return $d
}
case records-absent fail {results \S+ missing} -corner $c0 -lib $basef -dir [file join $out records-absent-folder]
set d [records no-waves]; file delete [file join $d waves_rw_$c0.txt]
case records-no-waves fail {waveforms \S+ missing} -corner $c0 -lib $basef -dir $d
set d [records no-dout]; file delete [file join $d dout_rw_$c0.txt]
case records-no-dout fail {DOUT record \S+ missing} -corner $c0 -lib $basef -dir $d
set d [records garbled-worst]
set r [spec::read_tsv [file join $d results.tsv]]; set hdr [lindex $r 0]; set ci [lsearch $hdr clk_to_out_rise_ns]
set t [slurp [file join $d results.tsv]]
set row [lindex $r 1]; set new [lreplace $row $ci $ci "1.3x5"]
spit [file join $d results.tsv] [string map [list [join $row \t] [join $new \t]] $t]
case records-garbled-worst fail {no number 'clk_to_out_rise_ns'} -corner $c0 -lib $basef -dir $d
set d [records other-run]
set new [lreplace $row $ci $ci [expr {[lindex $row $ci] + 0.05}]]
spit [file join $d results.tsv] [string map [list [join $row \t] [join $new \t]] $t]
case records-other-run fail {the records are not of one run} -corner $c0 -lib $basef -dir $d
set d [records cut-waves]
set wl [split [slurp [file join $d waves_rw_$c0.txt]] \n]
spit [file join $d waves_rw_$c0.txt] [join [lrange $wl 0 [expr {[llength $wl] * 2 / 3}]] \n]
case records-cut-waves fail {(CLK rising edges|columns|not of one run)} -corner $c0 -lib $basef -dir $d
set d [records garbled-dout]
set t [slurp [file join $d dout_rw_$c0.txt]]
set k [lsearch -regexp [split $t \n] {^[0-9]+ [01] \S+ \S+ 1 }]
set dl [split $t \n]; lset dl $k "[lrange [lindex $dl $k] 0 5]"
spit [file join $d dout_rw_$c0.txt] [join $dl \n]
case records-garbled-dout fail {garbled line} -corner $c0 -lib $basef -dir $d
if {$bad} { puts "dout_edges $n: FAIL"; exit 1 }
puts "dout_edges $n: pass"
