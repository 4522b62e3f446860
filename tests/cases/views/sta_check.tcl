# tests/cases/views/sta_check.tcl -- OpenSTA reads every Liberty view of a
# register file without a single warning, links it into a small top and
# reports its CLK->DOUT arc, a setup and a hold check and the minimum period.
#
#   tclsh tests/cases/views/sta_check.tcl ?-params {..}? ?-dir views/<name>? ?-lib FILE? ?-work DIR?
# -dir: the folder of the three Liberty files (default views/<name>); -lib: one
# Liberty file to check instead of those three (a damaged copy written by
# tests/cases/views/damage.tcl -what rows); -work: the folder of the OpenSTA
# scripts and logs (default build/views/<name>/sta).
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf liberty.tcl]

namespace eval sc {}

proc sc::run {argv} {
    set o [param::merge [dict create -params {} -dir "" -lib "" -work ""] $argv]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root views $n] }
    set b [dict get $o -work]
    if {$b eq ""} { set b [file join $::cetaf_root build views $n sta] } else { set b [file normalize $b] }
    file mkdir $b
    set ab [expr {[dict get $p abits] - 1}]; set bb [expr {[dict get $p bits] - 1}]
    set f [open [file join $b top.v] w]
    puts $f "module top (input clk, input we, input re, input \[$ab:0\] wa, input \[$ab:0\] ra, input \[$bb:0\] din, output \[$bb:0\] dout);"
    puts $f "  $n m (.CLK(clk), .WE(we), .RE(re), .WADDR(wa), .RADDR(ra), .DIN(din), .DOUT(dout));"
    puts $f "endmodule"
    close $f
    set bad {}
    set libs {}
    if {[dict get $o -lib] ne ""} {
        set libs [list [dict get $o -lib]]
    } else {
        foreach c {tt ss ff} { lappend libs [file join $dir [lv::file_name $n $c]] }
    }
    foreach lib $libs {
        if {![file exists $lib]} { lappend bad "$lib missing"; continue }
        set lib [file normalize $lib]
        set c [file rootname [file tail $lib]]
        set s [file join $b sta_$c.tcl]
        set f [open $s w]
        puts $f "read_liberty $lib"
        puts $f "read_verilog [file join $b top.v]"
        puts $f "link_design top"
        puts $f "create_clock -name clk -period 10 \[get_ports clk\]"
        puts $f "set_input_delay 2 -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]"
        puts $f "set_output_delay 2 -clock clk \[all_outputs\]"
        puts $f "set_load 0.01 \[all_outputs\]"
        puts $f "report_checks -through m/DOUT\\\[0\\\] -digits 4"
        puts $f "report_checks -to m/WADDR\\\[0\\\] -path_delay max -digits 4"
        puts $f "report_checks -to m/DIN\\\[0\\\] -path_delay min -digits 4"
        puts $f "report_check_types -min_period -verbose"
        close $f
        set rc [catch {exec sta -no_init -no_splash -exit $s 2>@1} out]
        set f [open [file join $b sta_$c.log] w]; puts $f $out; close $f
        set why {}
        if {$rc} { lappend why "sta exited with an error" }
        foreach l [split $out \n] { if {[regexp -nocase {warning|error} $l]} { lappend why [string trim $l] } }
        foreach {pat what} [list "m/DOUT\\\[0\\\] \\($n\\)" "no CLK->DOUT arc" "library setup time" "no setup check" \
                                 "library hold time" "no hold check" "min period" "no minimum-period check"] {
            if {![regexp $pat $out]} { lappend why $what }
        }
        regexp {(\S+)\s+\S+\s+\^ m/DOUT\[0\]} $out -> dl
        if {[llength $why]} {
            lappend bad "[file tail $lib]: [join [lrange $why 0 5] {; }]"
        } else {
            puts "sta: [file tail $lib] read without a warning; CLK->DOUT\[0\] rise [expr {[info exists dl] ? $dl : "?"}] ns at 10 fF, setup/hold/min-period checks reported"
        }
    }
    if {[llength $bad]} { error "OpenSTA: [join $bad { | }]" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sc::run $::argv} err]} { puts stderr "sta_check: $err"; exit 1 }
}
