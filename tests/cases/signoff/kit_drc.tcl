# tests/cases/signoff/kit_drc.tcl -- a crash of the kit's DRC deck is run again, a fixed
# number of times, in every flow that runs it (tools/signoff.tcl so::kit_drc), and is
# never a pass. A made-up kit folder (build/test/kit_drc/kit/ihp-sg13g2) holds a stand-in
# run_drc.py (tests/cases/signoff/fake_run_drc.py) that crashes, crashes twice and then
# reports clean, or reports one violation. Cases:
#   so::kit_drc itself: always crashing -> an error after 3 runs; crashing twice -> the
#     third run's clean report; one violation -> returned after 1 run (never retried);
#   the DRC step of the rf, bitcell and slice flows on the gate's own GDS (after
#     rf16x16-layout, bitcell, slice-layout), PDK_ROOT at the made-up kit: always crashing
#     -> the step fails naming the 3 tries, the deck ran 3 times; crashing twice -> the step
#     passes on the third run.
# The tile's DRC goes through so::kit_drc after its background run (tile/tile.tcl); it is
# not run here (its deck runs on the routed tile). Every file that calls run_drc.py must do
# it through so::kit_drc (checked here by reading them).
source [file join [file dirname [file normalize [info script]]] .. .. foundation lib.tcl]
source [file join $::cetaf_root tools signoff.tcl]
set root $::cetaf_root
set work [tl::workdir kit_drc]
interp alias {} expect {} tl::expect
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set kit [file join $work kit]
set deckdir [file join $kit ihp-sg13g2 libs.tech klayout tech drc]
file mkdir $deckdir
file copy [file join $root tests cases signoff fake_run_drc.py] [file join $deckdir run_drc.py]
proc setmode {m} {
    global kit root
    foreach {f t} [list mode.txt $m fixtures.txt [file join $root tests fixtures signoff]] {
        set h [open [file join $kit $f] w]; puts $h $t; close $h
    }
    file delete [file join $kit runs.txt]
}
proc runs {} {
    global kit
    if {![file exists [file join $kit runs.txt]]} { return 0 }
    set h [open [file join $kit runs.txt]]; set n [string trim [read $h]]; close $h
    return $n
}
set keep [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ::env(PDK_ROOT) $kit

# ---- so::kit_drc itself
set gds [file join $work none.gds]
setmode crash
set rc [catch {so::kit_drc $py $gds top [file join $work r1] [file join $work r1.log]} err]
expect "always crashing: an error ($err)" {$rc && [string match "*no complete report in 3 tries*" $err]}
expect "always crashing: the deck ran 3 times ([runs])" {[runs] == 3}
setmode crash2
set rc [catch {so::kit_drc $py $gds top [file join $work r2] [file join $work r2.log]} cnt]
expect "crashing twice: the third run's clean report ($cnt)" {!$rc && [dict size $cnt] == 0 && [runs] == 3}
setmode violations
set rc [catch {so::kit_drc $py $gds top [file join $work r3] [file join $work r3.log]} cnt]
expect "one violation: returned, not retried ($cnt, [runs] run)" {!$rc && [dict size $cnt] == 1 && [runs] == 1}
set rc [catch {so::kit_drc $py $gds top [file join $work r4] [file join $work r4.log] 0} err]
expect "tries 0: refused ($err)" {$rc && [string match "*tries '0'*" $err]}

# ---- the flows' DRC steps on copies of the gate's layouts
proc copyin {dst src files} {
    file mkdir $dst
    foreach f $files {
        if {![file exists [file join $src $f]]} { error "[file join $src $f] missing: the gate's layout check has not run" }
        file copy -force [file join $src $f] $dst
    }
}
set flows [list \
    rf      [list [file join $root build rf rf16x16 layout] {rf16x16.gds magic_drc.txt} \
                  [list tclsh [file join $root cells rf flow.tcl] drc -params {words 16 bits 16 mux 1 drive 1} -dir]] \
    bitcell [list [file join $root build bitcell layout] {rf_bitcell.gds rf_bitcell_4x4.gds magic_drc.txt} \
                  [list tclsh [file join $root cells bitcell flow.tcl] drc -dir]] \
    slice   [list [file join $root build slice main] {slice.gds} \
                  [list tclsh [file join $root cells slice flow.tcl] drc -dir]]]
foreach {flow spec} $flows {
    lassign $spec src files cmd
    foreach mode {crash crash2} {
        set d [file join $work $flow.$mode]
        if {[catch {copyin $d $src $files} err]} { puts "FAIL $flow: $err"; incr tl::nbad; continue }
        setmode $mode
        set rc [catch {exec {*}$cmd $d 2>@1} out]
        set last [lindex [split [string trim $out] \n] end]
        if {$mode eq "crash"} {
            expect "$flow flow, always crashing: the DRC step fails naming 3 tries ($last)" {$rc && [string match "*no complete report in 3 tries*" $out]}
            expect "$flow flow, always crashing: the deck ran 3 times ([runs])" {[runs] == 3}
        } else {
            expect "$flow flow, crashing twice: the DRC step passes on the third run ($last)" {!$rc && [runs] >= 3}
        }
    }
}
if {$keep ne ""} { set ::env(PDK_ROOT) $keep } else { unset ::env(PDK_ROOT) }

# ---- every file that calls the kit's run_drc.py goes through so::kit_drc
set callers {}
foreach f [split [exec git -C $root ls-files -- *.tcl] \n] {
    if {$f in {tools/signoff.tcl tests/cases/signoff/kit_drc.tcl}} continue
    set h [open [file join $root $f]]; set t [read $h]; close $h
    if {[regexp {run_drc\.py\]} $t] && ![string match "*/tile.tcl" $f]} { lappend callers $f }
}
expect "no file runs run_drc.py itself, outside so::kit_drc ([join $callers {, }])" {![llength $callers]}
tl::done "kit drc"
