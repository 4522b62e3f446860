# tests/cases/views/sta_check.tcl -- OpenSTA reads every Liberty view of a
# register file without a single warning, links it into a small top and
# reports its CLK->DOUT arc, a setup and a hold check and the minimum period.
#
#   tclsh tests/cases/views/sta_check.tcl ?-params {..}? ?-dir views/<name>? ?-fault none|rows|timing_type?
# -fault (planted, on copies under build/): rows = one CLK->DOUT table loses a
# row; timing_type = minimum_period misspelt. Either must make the check fail.
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf liberty.tcl]

namespace eval sc {}

proc sc::fault {path fault out} {
    set f [open $path]; set txt [read $f]; close $f
    switch -- $fault {
        rows {
            # drop the last row of the first cell_rise table
            if {![regexp {(cell_rise \([^)]*\) \{[^\}]*?)(, \\\n\s*"[^"]*")(\);)} $txt -> a b c]} { error "sta_check: no cell_rise table in $path" }
            set txt [string map [list "$a$b$c" "$a$c"] $txt]
        }
        timing_type {
            if {![string match "*timing_type : minimum_period;*" $txt]} { error "sta_check: no minimum_period in $path" }
            set txt [string map {"timing_type : minimum_period;" "timing_type : min_period;"} $txt]
        }
        default { error "option '-fault' = '$fault' not allowed (one of: none, rows, timing_type)" }
    }
    set f [open $out w]; puts -nonewline $f $txt; close $f
    return $out
}

proc sc::run {argv} {
    set o [param::merge [dict create -params {} -dir "" -fault none] $argv]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root views $n] }
    # a folder of its own per fault: the check and its planted fault run side by side
    set b [file join $::cetaf_root build views $n [expr {[dict get $o -fault] eq "none" ? "sta" : "sta_fault_[dict get $o -fault]"}]]
    file mkdir $b
    set ab [expr {[dict get $p abits] - 1}]; set bb [expr {[dict get $p bits] - 1}]
    set f [open [file join $b top.v] w]
    puts $f "module top (input clk, input we, input re, input \[$ab:0\] wa, input \[$ab:0\] ra, input \[$bb:0\] din, output \[$bb:0\] dout);"
    puts $f "  $n m (.CLK(clk), .WE(we), .RE(re), .WADDR(wa), .RADDR(ra), .DIN(din), .DOUT(dout));"
    puts $f "endmodule"
    close $f
    set bad {}
    foreach c {tt ss ff} {
        set lib [file join $dir [lv::file_name $n $c]]
        if {![file exists $lib]} { lappend bad "$lib missing"; continue }
        if {[dict get $o -fault] ne "none"} { set lib [sc::fault $lib [dict get $o -fault] [file join $b fault_[file tail $lib]]] }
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
