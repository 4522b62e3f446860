# tests/cases/views/lib_compare_check.tcl -- benches/rf/lib_compare.tcl (the
# validation of a faster characterisation against the whole-block Liberty) on
# small Liberty texts written here: one entry of every type, each moved just
# inside and just past its tolerance, on both sides; one bad entry among good
# ones; the worst difference taken whatever the order; an entry in one file
# only, a table of another length, a setting changed; a file missing, cut or
# garbled (exit 2). Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set tool [file join $root benches rf lib_compare.tcl]
source $tool
set work [file join $root build views lib_compare_check]
file delete -force $work; file mkdir $work
set nfail 0
proc expect {what cond} {
    global nfail
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr nfail }
}

# the reference entries: name -> value (a 1x2 table for the constraint)
set base [dict create delay 1.000 trans 0.200 cons {0.100 0.300} cap 0.00500 leak 50.0 energy 4.000 period 2.000 area 100.0]
proc lib {v} {
    return "library (t) {
  time_unit : \"1ns\";
  cell (c) {
    area : [dict get $v area];
    cell_leakage_power : [dict get $v leak];
    pin (CLK) {
      capacitance : [dict get $v cap];
      timing () {
        related_pin : \"CLK\";
        timing_type : minimum_period;
        rise_constraint (scalar) { values (\"[dict get $v period]\"); }
      }
      internal_power () {
        when : \"WE\";
        rise_power (scalar) { values (\"[dict get $v energy]\"); }
      }
    }
    pin (D) {
      timing () {
        related_pin : \"CLK\";
        timing_type : setup_rising;
        rise_constraint (tmpl) {
          index_1 (\"0.01, 0.5\");
          values (\"[join [dict get $v cons] {, }]\");
        }
      }
    }
    pin (Q) {
      timing () {
        related_pin : \"CLK\";
        timing_type : rising_edge;
        cell_rise (tmpl2) { index_1 (\"0.01\"); values (\"[dict get $v delay]\"); }
        rise_transition (tmpl2) { index_1 (\"0.01\"); values (\"[dict get $v trans]\"); }
      }
    }
  }
}
"
}
set n 0
# run the tool on the reference and a text -> {rc output}
proc run {txt {reftxt ""}} {
    global work tool base n
    incr n
    set r [file join $work ref$n.lib]; set b [file join $work new$n.lib]
    set f [open $r w]; puts -nonewline $f [expr {$reftxt eq "" ? [lib $base] : $reftxt}]; close $f
    set f [open $b w]; puts -nonewline $f $txt; close $f
    set rc [catch {exec tclsh $tool -ref $r -new $b} out]
    if {$rc} { set rc [lindex $::errorCode 2] }
    return [list $rc $out]
}
proc with {k v} { global base; return [lib [dict replace $base $k $v]] }

lassign [run [lib $base]] rc out
expect "identical files: pass (exit 0)" {$rc == 0 && [string match "*lib_compare: pass*" $out]}

# each type just inside / just past its tolerance, above and below
foreach {k inside past type} {
    delay {1.0199 1.0201 0.9801 0.9799} {} delay
    trans {0.20399 0.20401 0.19601 0.19599} {} transition
    cap {0.005249 0.005251 0.004751 0.004749} {} capacitance
    leak {52.49 52.51 47.51 47.49} {} leakage
    energy {4.199 4.201 3.801 3.799} {} energy
} {
    lassign $inside up_in up_out dn_in dn_out
    foreach {v want side} [list $up_in 0 "above, inside" $up_out 1 "above, past" $dn_in 0 "below, inside" $dn_out 1 "below, past"] {
        lassign [run [with $k $v]] rc out
        expect "$type $side its tolerance ($v): exit $want" {$rc == $want}
        if {$want} { expect "$type $side: the FAIL line names the type" {[regexp -line "^$type .*FAIL" $out]} }
    }
}
# the constraint: 20 ps absolute, either side, either entry of the table
foreach {v want side} {{0.1199 0.300} 0 "later, inside" {0.1201 0.300} 1 "later, past" {0.0801 0.300} 0 "earlier, inside" {0.0799 0.300} 1 "earlier, past"
                      {0.100 0.3201} 1 "second entry past, first equal" {0.100 0.2799} 1 "second entry past below"} {
    lassign [run [with cons $v]] rc out
    expect "constraint $side ($v): exit $want" {$rc == $want}
}
# one bad entry among good ones: the verdict fails and names it
lassign [run [lib [dict merge $base [dict create delay 1.01 trans 0.201 cap 0.00501 leak 50.5 energy 4.01 cons {0.11 0.29}]]]] rc out
expect "every type inside: exit 0" {$rc == 0}
lassign [run [lib [dict merge $base [dict create delay 1.01 trans 0.201 cap 0.0053 leak 50.5 energy 4.01 cons {0.11 0.29}]]]] rc out
expect "one type past, the rest inside: exit 1, the capacitance named" {$rc == 1 && [regexp -line {^capacitance .*FAIL} $out] && ![regexp -line {^delay .*FAIL} $out]}
# period and pulse width: reported, not judged
lassign [run [with period 3.0]] rc out
expect "minimum_period moved by 1 ns: reported, exit 0" {$rc == 0 && [regexp -line {^period .*reported} $out]}
# settings must be equal
lassign [run [with area 100.1]] rc out
expect "a setting changed (area): exit 1" {$rc == 1}
# an entry in one file only; a table of another length
lassign [run [string map {"    area : 100.0;\n" ""} [lib $base]]] rc out
expect "an entry missing from the new file: exit 1, named" {$rc == 1 && [string match "*missing: *area (reference only)*" $out]}
lassign [run [lib $base] [string map {"    area : 100.0;\n" ""} [lib $base]]] rc out
expect "an entry only in the new file: exit 1, named" {$rc == 1 && [string match "*area (new only)*" $out]}
lassign [run [with cons {0.100 0.300 0.5}]] rc out
expect "a table of another length: exit 1" {$rc == 1 && [string match "*lengths 2 / 3*" $out]}
# files it cannot read
set r [file join $work ref_ok.lib]; set f [open $r w]; puts -nonewline $f [lib $base]; close $f
set rc [catch {exec tclsh $tool -ref $r -new [file join $work nosuch.lib]} out]
expect "a missing file: exit 2" {$rc && [lindex $::errorCode 2] == 2}
lassign [run [string range [lib $base] 0 400]] rc out
expect "a file cut in the middle: exit 2 or 1, never 0" {$rc != 0}
lassign [run [string map {{values ("1.000")} {values ("1.000, x")}} [lib $base]]] rc out
expect "a table that is not numbers: exit 2" {$rc == 2}
set rc [catch {exec tclsh $tool -ref $r} out]
expect "no -new: exit 2" {$rc && [lindex $::errorCode 2] == 2}

# the worst difference of a list, in both orders (lbc::worst: the LARGEST)
expect "worst of {0.01 a} {0.03 b}: b" {[lindex [lbc::worst {{0.01 a} {0.03 b}}] 1] eq "b"}
expect "worst of {0.03 b} {0.01 a}: b" {[lindex [lbc::worst {{0.03 b} {0.01 a}}] 1] eq "b"}
expect "worst of nothing: 0" {[lindex [lbc::worst {}] 0] == 0}
expect "relative difference, reference 0 and new not: infinite" {[lbc::diff rel 0 1e-6] == Inf}

puts "lib_compare check: $nfail failure(s)"
exit [expr {$nfail > 0}]
