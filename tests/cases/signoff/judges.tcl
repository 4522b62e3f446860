# tests/cases/signoff/judges.tcl -- the sign-off judges of tools/signoff.tcl on
# real reports (tests/fixtures/signoff/, README there) and on damaged copies made
# here in build/test/signoff_judges/: a good report must give the right count or
# verdict, every damaged one an error or a failing verdict; and the pin-order check
# of the LVS (so::pin_order, so::lvs_verdict) on netlists written here.
#   tclsh tests/cases/signoff/judges.tcl      'ok ...' / 'FAIL ...' per case; exit 1 on any FAIL
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tools signoff.tcl]
set fx [file join $root tests fixtures signoff]
set tmp [file join $root build test signoff_judges]
file delete -force $tmp
file mkdir $tmp
set nfail 0
set ncase 0

proc ok {name} { incr ::ncase; puts "ok   $name" }
proc bad {name msg} { incr ::ncase; incr ::nfail; puts "FAIL $name: $msg" }
proc readf {path} { set f [open $path rb]; set t [read $f]; close $f; return $t }
proc writef {path t} { file mkdir [file dirname $path]; set f [open $path wb]; puts -nonewline $f $t; close $f }

# damaged copies of a text
proc half {t} { return [string range $t 0 [expr {[string length $t] / 2 - 1}]] }
proc droplast {t} {
    set l [split [string trimright $t \n] \n]
    return "[join [lrange $l 0 end-1] \n]\n"
}
proc dropmatch {t pat} { return [join [lsearch -all -inline -not -regexp [split $t \n] $pat] \n] }

# a call that must return want
proc expect_value {name want script} {
    if {[catch {uplevel #0 $script} got]} { bad $name "error: $got"; return }
    if {$got ne $want} { bad $name "got '$got', want '$want'"; return }
    ok "$name -> [expr {$got eq "" ? "{} (clean)" : $got}]"
}
# a call that must raise an error whose text matches re
proc expect_error {name re script} {
    if {![catch {uplevel #0 $script} got]} { bad $name "no error, returned '$got'"; return }
    if {![regexp -- $re $got]} { bad $name "error '$got' does not match '$re'"; return }
    ok "$name -> error: $got"
}
# a netgen verdict: want 1 (pass) or 0 (fail, why matching re)
proc expect_verdict {name want re report log top} {
    if {[catch {so::netgen_verdict $report $log $top} v]} { bad $name "error: $v"; return }
    lassign $v got why
    if {$got != $want} { bad $name "verdict $got ($why), want $want"; return }
    if {$re ne "" && ![regexp -- $re $why]} { bad $name "why '$why' does not match '$re'"; return }
    ok "$name -> [expr {$got ? "PASS" : "FAIL"}]: $why"
}

# ---- so::klayout_count / so::lyrdb_count -----------------------------------------
# fixtures: drc_clean (run_drc.py exit 0, no item), drc_one (exit 1, one M1.a item)
foreach {case rc want} {drc_clean 0 {} drc_one 1 {M1.a 1}} {
    set d [file join $fx $case]
    set db [lindex [glob -directory $d *_full.lyrdb] 0]
    set log [lindex [glob -directory $d drc_run_*.log] 0]
    expect_value "klayout $case exit $rc" $want [list so::klayout_count $d $rc]
    expect_value "lyrdb $case" $want [list so::lyrdb_count $db]
    set t [readf $db]
    set dmg [dict create \
        half        [half $t] \
        no-closing  [droplast $t] \
        empty       "" \
        no-items    [dropmatch $t {^ *</?items>$|^ *<item>|^ *</item>|category>'}] \
        item-open   [dropmatch $t {^ *</item>$}] \
        no-cells    [dropmatch $t {^ *</?cells>$}]]
    if {$case eq "drc_one"} { dict set dmg item-open [dropmatch $t {^ *</item>$}] }
    dict for {k txt} $dmg {
        if {$k eq "item-open" && $case eq "drc_clean"} continue
        set dd [file join $tmp $case.$k]
        writef [file join $dd [file tail $db]] $txt
        file copy $log $dd
        expect_error "klayout $case lyrdb $k" {DRC} [list so::klayout_count $dd $rc]
    }
    # the folder without its report, without its run log, with two reports
    set dd [file join $tmp $case.no-lyrdb]; file mkdir $dd; file copy $log $dd
    expect_error "klayout $case no lyrdb" {left 0 \*_full.lyrdb} [list so::klayout_count $dd $rc]
    set dd [file join $tmp $case.no-runlog]; file mkdir $dd; file copy $db $dd
    expect_error "klayout $case no run log" {no run_drc.py log} [list so::klayout_count $dd $rc]
    set dd [file join $tmp $case.two]; file mkdir $dd; file copy $db $log $dd; file copy $db [file join $dd x_full.lyrdb]
    expect_error "klayout $case two lyrdb" {left 2} [list so::klayout_count $dd $rc]
    # a rule table that crashed (run_drc.py's parallel run logs it and merges the rest)
    set dd [file join $tmp $case.exception]; file mkdir $dd; file copy $db $dd
    writef [file join $dd [file tail $log]] "[readf $log]17-Dec-2026 13:35:25 | ERROR   | antenna generated an exception: Command 'klayout -b ...' returned non-zero exit status 139.\n"
    expect_error "klayout $case table exception" {a part of the deck failed} [list so::klayout_count $dd $rc]
    # the run did not exit normally
    expect_error "klayout $case killed" {did not exit normally} [list so::klayout_count $d "killed by SIGSEGV"]
    expect_error "lyrdb $case missing" {does not exist} [list so::lyrdb_count [file join $tmp nothing.lyrdb]]
}
# the clean report with a non-zero exit: the run did not finish
expect_error "klayout drc_clean exit 1" {exited 1 .* holds no violation} [list so::klayout_count [file join $fx drc_clean] 1]
expect_error "klayout drc_clean exit 2" {exited 2} [list so::klayout_count [file join $fx drc_clean] 2]
# so::status gives the exit code the judge needs
expect_value "status exit 0" 0 {so::status sh -c "exit 0"}
expect_value "status exit 1" 1 {so::status sh -c "exit 1"}
expect_value "status exit 0, text on stderr" 0 {so::status sh -c "echo text >&2"}
expect_value "status killed" "killed by SIGSEGV" {so::status sh -c {kill -SEGV $$}}
expect_error "status not found -> klayout_count" {did not exit normally} \
    [list so::klayout_count [file join $fx drc_clean] [so::status [file join $tmp no_such_program]]]

# ---- so::magic_count ------------------------------------------------------------------
expect_value "magic bitcell" {rf_bitcell 0 rf_bitcell_4x4 0} [list so::magic_count [file join $fx magic_drc_bitcell.txt] {rf_bitcell rf_bitcell_4x4}]
expect_value "magic one error" {rf_bitcell 0 m1_narrow 1} [list so::magic_count [file join $fx magic_drc_one.txt] {rf_bitcell m1_narrow}]
expect_value "magic slice" {slice 0} [list so::magic_count [file join $fx magic_drc_slice.txt] slice]
set t [readf [file join $fx magic_drc_bitcell.txt]]
foreach {k txt re} [list \
        empty       ""                                          {is empty} \
        blank       "\n\n"                                      {is empty} \
        no-4x4      [droplast $t]                               {no line for rf_bitcell_4x4} \
        half        [half $t]                                   {no line for rf_bitcell_4x4} \
        no-count    [string map {"rf_bitcell_4x4\t0" "rf_bitcell_4x4"} $t] {not an integer} \
        text-count  [string map {"rf_bitcell_4x4\t0" "rf_bitcell_4x4\tabc"} $t] {not an integer} \
        float-count [string map {"rf_bitcell_4x4\t0" "rf_bitcell_4x4\t0.5"} $t] {not an integer} \
        two-lines   "$t$t"                                      {two lines}] {
    writef [file join $tmp magic.$k.txt] $txt
    expect_error "magic $k" $re [list so::magic_count [file join $tmp magic.$k.txt] {rf_bitcell rf_bitcell_4x4}]
}
expect_error "magic missing file" {does not exist} [list so::magic_count [file join $tmp nothing.txt] rf_bitcell]
expect_error "magic cell not in file" {no line for rf_bitcell_w1} [list so::magic_count [file join $fx magic_drc_bitcell.txt] {rf_bitcell rf_bitcell_w1}]

# ---- so::netgen_verdict ---------------------------------------------------------------------
# real runs: matches, a size mismatch, a pin swap, a non-match (README)
foreach {case top} {lvs_match rf_bitcell lvs_match_4x4 rf_bitcell_4x4} {
    set rep [file join $fx $case.txt]; set log [file join $fx $case.log]
    expect_verdict "netgen $case" 1 {} $rep $log $top
    set r [readf $rep]; set l [readf $log]
    # damaged report, good log
    foreach {k txt} [list half [half $r] no-final [dropmatch $r {^Final result:}] \
            empty "" cut-at-final [string range $r 0 [expr {[string first "Final result:" $r] - 1}]]] {
        writef [file join $tmp $case.$k.txt] $txt
        expect_verdict "netgen $case report $k" 0 {report} [file join $tmp $case.$k.txt] $log $top
    }
    expect_verdict "netgen $case report missing" 0 {no report} [file join $tmp nothing.txt] $log $top
    # good report, damaged log
    foreach {k txt} [list half [half $l] no-done [dropmatch $l {^LVS Done\.$}] empty ""] {
        writef [file join $tmp $case.log.$k] $txt
        expect_verdict "netgen $case log $k" 0 {log} $rep [file join $tmp $case.log.$k] $top
    }
    expect_verdict "netgen $case log missing" 0 {log} $rep [file join $tmp nothing.log] $top
    # the log of another run (its final result is not a match)
    expect_verdict "netgen $case log of a non-match" 0 {do not match uniquely} $rep [file join $fx lvs_nomatch.log] $top
    # judged for another top cell
    expect_verdict "netgen $case other top" 0 {not other_top} $rep $log other_top
}
# the report of a unique match whose devices differ in size: the flows' greps need
# "property errors" first ("FAIL: property errors", cells/bitcell, mk/block-bitcell.mk)
expect_verdict "netgen lvs_prop (sizes differ)" 0 {^property errors} \
    [file join $fx lvs_prop.txt] [file join $fx lvs_prop.log] rf_bitcell
# the same without netgen's "Property errors were found." lines (only the
# "match uniquely with property errors" line of the comparison is left)
writef [file join $tmp prop_nofound.txt] [dropmatch [readf [file join $fx lvs_prop.txt]] {Property errors were found|had property errors|^ rf_bitcell$}]
writef [file join $tmp prop_nofound.log] [dropmatch [readf [file join $fx lvs_prop.log]] {Property errors were found|had property errors|^ rf_bitcell$}]
expect_verdict "netgen lvs_prop without 'were found'" 0 {^property errors} \
    [file join $tmp prop_nofound.txt] [file join $tmp prop_nofound.log] rf_bitcell
expect_verdict "netgen lvs_pinswap (WBL/WBLB)" 0 {pins not matched.*altered|failed pin matching} \
    [file join $fx lvs_pinswap.txt] [file join $fx lvs_pinswap.log] rf_bitcell
# a pin swap with netgen's final lines cut off: the pin table still fails it
writef [file join $tmp pinswap_cut.txt] [dropmatch [readf [file join $fx lvs_pinswap.txt]] {^Final result:}]
expect_verdict "netgen lvs_pinswap without final line" 0 {pins not matched} \
    [file join $tmp pinswap_cut.txt] [file join $fx lvs_pinswap.log] rf_bitcell
# "do not match uniquely": the planted faults rf_wwl_strap_rf32x8m2 and slice_lvs_short (tests/faults/)
expect_verdict "netgen lvs_nomatch (rbl open)" 0 {do not match uniquely} \
    [file join $fx lvs_nomatch.txt] [file join $fx lvs_nomatch.log] rf_bitcell_4x4
# the damaged copies of tests/cases/limits/ (README there): a property error inside the
# sub-cell while the top cell's last line says "Circuits match uniquely.", named to the
# device; a leaf's ports swapped; a schematic cut in half ("has no elements and/or nodes.
# Not checked."); a schematic netgen cannot read (no report at all, its log only)
expect_verdict "netgen lvs_prop_sub (sub-cell sizes differ, top matches)" 0 {^property errors \(cells: rf_bitcell; devices: RA w 1\.09%\)$} \
    [file join $fx lvs_prop_sub.txt] [file join $fx lvs_prop_sub.log] rf_bitcell_4x4
writef [file join $tmp prop_sub_nolist.txt] [dropmatch [readf [file join $fx lvs_prop_sub.txt]] {had property errors|^ rf_bitcell$}]
writef [file join $tmp prop_sub_nolist.log] [dropmatch [readf [file join $fx lvs_prop_sub.log]] {had property errors|^ rf_bitcell$}]
expect_verdict "netgen lvs_prop_sub without netgen's list of cells" 0 {^property errors} \
    [file join $tmp prop_sub_nolist.txt] [file join $tmp prop_sub_nolist.log] rf_bitcell_4x4
expect_verdict "netgen lvs_leafswap (rf_bitcell RBL/RWL on its .subckt line)" 0 {pins not matched.*RWL3/RBL3.*failed pin matching} \
    [file join $fx lvs_leafswap.txt] [file join $fx lvs_leafswap.log] rf_bitcell_4x4
expect_verdict "netgen lvs_notchecked (schematic cut in half)" 0 {do not match uniquely \(Final result: Verify: .*Not checked\.\)} \
    [file join $fx lvs_notchecked.txt] [file join $fx lvs_notchecked.log] rf_bitcell_4x4
expect_verdict "netgen lvs_noread (schematic not a netlist: no report)" 0 {no report} \
    [file join $tmp noread.txt] [file join $fx lvs_noread.log] rf_bitcell_4x4
expect_verdict "netgen lvs_noread's log with the 4x4's good report" 0 {log} \
    [file join $fx lvs_match_4x4.txt] [file join $fx lvs_noread.log] rf_bitcell_4x4

# ---- so::pin_order, so::lvs_verdict -------------------------------------------------------------
# netgen matches a top cell's pins by name: the flows also compare the order of the top's
# .subckt line in the layout netlist with the schematic's (made-up netlists, written here)
proc expect_order {name want re lay schs top} {
    if {[catch {so::pin_order $lay $schs $top} v]} { bad $name "error: $v"; return }
    lassign $v got why
    if {$got != $want} { bad $name "verdict $got ($why), want $want"; return }
    if {$re ne "" && ![regexp -- $re $why]} { bad $name "why '$why' does not match '$re'"; return }
    ok "$name -> [expr {$got ? "PASS" : "FAIL"}]: $why"
}
set body "XRA RBL RWL RS VSS sg13_lv_nmos w=0.5u l=0.13u\nXRG RS Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
set lay_t ".subckt rf_bitcell WBL WBLB WWL RWL RBL VDD VSS\n$body.ends rf_bitcell\n"
# the schematic: another cell first, the top's line continued, lower case, a parameter
set sch_t "* schematic\n.subckt inv A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends inv\n.subckt rf_bitcell wbl WBLB WWL\n+ RWL RBL VDD VSS mult=1\n$body.ends rf_bitcell\n"
set lay [file join $tmp order.lay.spice]; writef $lay $lay_t
set sch [file join $tmp order.sch.spice]; writef $sch $sch_t
expect_order "pin order: same order (a continuation line, a parameter, case)" 1 {the 7 ports of .subckt rf_bitcell in the schematic's order} $lay [list $sch] rf_bitcell
expect_value "subckt_ports of the schematic" {wbl WBLB WWL RWL RBL VDD VSS} [list so::subckt_ports $sch rf_bitcell]
set cases [list \
    sch-swapped  lay [string map {"RWL RBL VDD" "RBL RWL VDD"} $sch_t] {differs from the schematic's \(places \(layout/schematic\) 4: RWL/RBL, 5: RBL/RWL\)$} \
    sch-missing-port lay [string map {"+ RWL RBL VDD VSS" "+ RWL VDD VSS"} $sch_t] {layout only: RBL\)$} \
    sch-extra-port   lay [string map {"+ RWL RBL VDD VSS" "+ RWL RBL VDD VSS EN"} $sch_t] {schematic only: EN\)$} \
    sch-port-twice   lay [string map {"+ RWL RBL VDD VSS" "+ RWL RBL VDD VSS VSS"} $sch_t] {a port twice in the schematic's line} \
    sch-garbled  lay "this is not a netlist\n\x01\x02\x03 .subckt\n" {^pin order: 0 schematic files define '.subckt rf_bitcell'} \
    sch-empty    lay "" {^pin order: 0 schematic files} \
    sch-half     lay [half $sch_t] {^pin order: .*'.subckt rf_bitcell' has no .ends} \
    sch-no-top   lay [string map {"rf_bitcell" "rf_cell"} $sch_t] {^pin order: 0 schematic files} \
    sch-top-twice lay "$sch_t$sch_t" {^pin order: .*has 2 '.subckt rf_bitcell' lines, not one} \
    sch-no-ports lay ".subckt rf_bitcell\n$body.ends rf_bitcell\n" {^pin order: .*'.subckt rf_bitcell' has no port} \
    lay-swapped  sch [string map {"WBL WBLB" "WBLB WBL"} $lay_t] {places \(layout/schematic\) 1: WBLB/wbl, 2: WBL/WBLB\)$} \
    lay-garbled  sch "\x00\x01 not SPICE\n" {^pin order: netlist .* has 0 '.subckt rf_bitcell' lines, not one} \
    lay-empty    sch "" {^pin order: netlist .* is empty} \
    lay-half     sch [string range $lay_t 0 60] {^pin order: .*has no .ends} \
    lay-cut-after-line sch [lindex [split $lay_t \n] 0] {^pin order: .*has no .ends}]
foreach {k side txt re} $cases {
    set f [file join $tmp order.$k.spice]; writef $f $txt
    if {$side eq "lay"} {
        expect_order "pin order: $k" 0 $re $lay [list $f] rf_bitcell
    } else {
        expect_order "pin order: $k" 0 $re $f [list $sch] rf_bitcell
    }
}
expect_order "pin order: layout netlist missing" 0 {^pin order: netlist .*nothing.spice missing} [file join $tmp nothing.spice] [list $sch] rf_bitcell
expect_order "pin order: schematic netlist missing" 0 {^pin order: schematic netlist .*nothing.spice missing} $lay [list $sch [file join $tmp nothing.spice]] rf_bitcell
expect_order "pin order: no schematic file" 0 {^pin order: 0 schematic files} $lay {} rf_bitcell
expect_order "pin order: the top in two schematic files" 0 {^pin order: 2 schematic files define} $lay [list $sch $sch] rf_bitcell
# the top in the second of two files (a cell library first, as the tile's LVS reads them)
set lib [file join $tmp order.lib.spice]; writef $lib ".subckt inv2 A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends inv2\n"
expect_order "pin order: the top in the second of two files" 1 {in the schematic's order} $lay [list $lib $sch] rf_bitcell
expect_order "pin order: another top" 0 {0 schematic files define '.subckt inv'|has 0 '.subckt inv'} $lay [list $sch] inv
# so::lvs_verdict: netgen's verdict and the pin order, each failing it alone
proc expect_lvs {name want re report log lay schs top} {
    if {[catch {so::lvs_verdict $report $log $top $lay $schs} v]} { bad $name "error: $v"; return }
    lassign $v got why
    if {$got != $want} { bad $name "verdict $got ($why), want $want"; return }
    if {$re ne "" && ![regexp -- $re $why]} { bad $name "why '$why' does not match '$re'"; return }
    ok "$name -> [expr {$got ? "PASS" : "FAIL"}]: $why"
}
set swapped [file join $tmp order.sch-swapped.spice]
expect_lvs "lvs: netgen match, pin order kept" 1 {^circuits match uniquely, no property errors, pins matched, the 7 ports of .subckt rf_bitcell in the schematic's order$} \
    [file join $fx lvs_match.txt] [file join $fx lvs_match.log] $lay [list $sch] rf_bitcell
expect_lvs "lvs: netgen match, two ports exchanged on the schematic's line" 0 {^pin order of .subckt rf_bitcell differs from the schematic's \(places \(layout/schematic\) 4: RWL/RBL, 5: RBL/RWL\)$} \
    [file join $fx lvs_match.txt] [file join $fx lvs_match.log] $lay [list $swapped] rf_bitcell
expect_lvs "lvs: sizes differ, pin order kept (property errors first)" 0 {^property errors.*devices} \
    [file join $fx lvs_prop.txt] [file join $fx lvs_prop.log] $lay [list $sch] rf_bitcell
expect_lvs "lvs: sizes differ and two ports exchanged" 0 {^property errors.*; pin order of .subckt rf_bitcell differs} \
    [file join $fx lvs_prop.txt] [file join $fx lvs_prop.log] $lay [list $swapped] rf_bitcell
expect_lvs "lvs: netgen match, layout netlist missing" 0 {^pin order: netlist .* missing} \
    [file join $fx lvs_match.txt] [file join $fx lvs_match.log] [file join $tmp nothing.spice] [list $sch] rf_bitcell
expect_lvs "lvs: netgen match, schematic garbled" 0 {^pin order: 0 schematic files} \
    [file join $fx lvs_match.txt] [file join $fx lvs_match.log] $lay [list [file join $tmp order.sch-garbled.spice]] rf_bitcell

puts "judges: [expr {$ncase - $nfail}] ok, $nfail FAIL"
exit [expr {$nfail ? 1 : 0}]
