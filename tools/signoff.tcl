# tools/signoff.tcl -- the judges of the sign-off reports, shared by every flow
# (cells/bitcell, cells/rf, cells/slice, tile). A check that cannot run fails:
# a missing, empty, truncated or garbled report is an error, never a pass.
#
#   so::status cmd ...            run cmd (exec syntax, redirect its output), return its
#                                 exit code (0, 1, ..) or a text when it did not exit normally
#   so::lyrdb_count file          dict rule -> count of a complete KLayout report database
#   so::klayout_count rundir rc   the same for run_drc.py's --run_dir and its exit code
#   so::kit_drc py gds top rundir log ?tries?   the kit's deck (run_drc.py --antenna
#                                 --no_density) on gds, retried when it crashes or leaves
#                                 no complete report (tries in all, default 3), never
#                                 when it reports violations; -> so::klayout_count's dict
#   so::magic_count file cells    dict cell -> Magic DRC count from magic_drc.txt
#   so::netgen_verdict report log top   {ok why} of one netgen LVS run
#   so::subckt_ports path top     the ports of '.subckt top' in a SPICE netlist, in order
#   so::pin_order lay schs top    {ok why}: the layout netlist's '.subckt top' line has the
#                                 schematic's ports in the schematic's order (schs: the
#                                 schematic files; exactly one defines top)
#   so::lvs_verdict report log top lay schs   {ok why}: the netgen verdict and the pin order,
#                                 as every flow's LVS step judges a run
namespace eval so {}

proc so::text {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}

proc so::status {args} {
    if {![catch {exec {*}$args} out opt]} { return 0 }
    set ec [dict get $opt -errorcode]
    # exit 0 with output on stderr (not redirected)
    if {[lindex $ec 0] eq "NONE"} { return 0 }
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    if {[lindex $ec 0] eq "CHILDKILLED"} { return "killed by [lindex $ec 2]" }
    return "did not run ($out)"
}

# A complete report database (KLayout .lyrdb, as the kit's run_drc.py writes it):
# <report-database>, its <categories>, <cells> and <items> sections in that order,
# <items> closed and </report-database> at the very end, every <item> closed and
# naming its category. Zero items is accepted only in such a file.
proc so::lyrdb_count {path} {
    if {![file exists $path]} { error "DRC report $path does not exist" }
    set t [string trim [so::text $path]]
    if {$t eq ""} { error "DRC report $path is empty" }
    if {![string match "*</report-database>" $t]} {
        error "DRC report $path is not complete: it does not end with </report-database>"
    }
    set pos 0
    foreach s {report-database categories cells items} {
        # an empty section may be written <items/> or <items />
        if {![regexp -indices -start $pos "<$s ?/?>" $t m]} {
            error "DRC report $path is not complete: no <$s> section (in that order)"
        }
        set pos [lindex $m 1]
    }
    set items [string range $t [lindex $m 0] end]
    if {![regexp {^<items ?/>|</items>} $items]} { error "DRC report $path is not complete: <items> is not closed" }
    set no [regexp -all {<item>} $items]
    set nc [regexp -all {</item>} $items]
    if {$no != $nc} { error "DRC report $path is garbled: $no <item> but $nc </item>" }
    set cnt {}
    foreach it [regexp -all -inline {<item>.*?</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $it -> cat]} {
            error "DRC report $path is garbled: an item names no category"
        }
        dict incr cnt $cat
    }
    return $cnt
}

# The kit deck's run folder and run_drc.py's exit code. run_drc.py exits 1 when it
# found violations, so a non-zero exit is accepted only with a complete report that
# holds them; with a clean report it means the run did not finish.
proc so::klayout_count {rundir rc} {
    if {![string is integer -strict $rc]} { error "DRC: run_drc.py in $rundir did not exit normally: $rc" }
    set db [glob -nocomplain -directory $rundir *_full.lyrdb]
    if {[llength $db] != 1} {
        error "DRC: run_drc.py (exit $rc) left [llength $db] *_full.lyrdb in $rundir, not one"
    }
    # its own log: a rule table whose KLayout run failed is left out of the merged
    # report (run_drc.py logs "... generated an exception") and the rest passes
    set logs [glob -nocomplain -directory $rundir drc_run_*.log]
    if {![llength $logs]} { error "DRC: no run_drc.py log (drc_run_*.log) in $rundir" }
    foreach lg $logs {
        if {[regexp -line {^.*(generated an exception|Error parsing).*$} [so::text $lg] m]} {
            error "DRC: a part of the deck failed ($lg: [string trim $m])"
        }
    }
    set cnt [so::lyrdb_count [lindex $db 0]]
    if {$rc != 0 && ![dict size $cnt]} {
        error "DRC: run_drc.py exited $rc and [lindex $db 0] holds no violation: the run did not finish"
    }
    return $cnt
}

# The kit's DRC deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py) as
# every flow runs it: --antenna --no_density into rundir, its output in log. The deck
# has been seen to crash KLayout (signal 11 in the maximal deck, 6 of 39 runs of a
# review): a run that did not exit normally or left no complete report is run again,
# up to 'tries' runs in all; a run with violations is a result, never retried. Still
# no report after the last try: an error naming every try (never a pass).
proc so::kit_drc {py gds top rundir log {tries 3}} {
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    set deck [file join $kit libs.tech klayout tech drc run_drc.py]
    if {![string is integer -strict $tries] || $tries < 1} { error "so::kit_drc: tries '$tries' (an integer >= 1)" }
    set why {}
    for {set k 1} {$k <= $tries} {incr k} {
        file delete -force $rundir
        set rc [so::status $py $deck --path=$gds --topcell=$top --run_dir=$rundir --antenna --no_density >& $log]
        if {![catch {so::klayout_count $rundir $rc} cnt]} {
            if {[llength $why]} { puts "drc: the kit deck gave its report on try $k of $tries (before: [join $why {; }])" }
            return $cnt
        }
        lappend why "try $k: $cnt"
        if {$k < $tries} { puts "drc: the kit deck gave no complete report (try $k of $tries: $cnt), running it again" }
    }
    error "DRC: the kit deck gave no complete report in $tries tries ([join $why {; }]; see $log)"
}

# magic_drc.txt: one line "cell count" (tab or spaces) per cell; other lines
# (the slice's rule list) are ignored. Every expected cell needs exactly one line
# with an integer count (Magic's 'drc list count total' gives 0 for a clean cell).
proc so::magic_count {path cells} {
    if {![file exists $path]} { error "Magic DRC: $path does not exist" }
    set t [so::text $path]
    if {[string trim $t] eq ""} { error "Magic DRC: $path is empty" }
    set cnt {}
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        set c [lindex $w 0]
        if {$c ni $cells} continue
        if {[dict exists $cnt $c]} { error "Magic DRC: $path has two lines for $c" }
        if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]] || [lindex $w 1] < 0} {
            error "Magic DRC: $path: count of $c is not an integer: '[string trim $l]'"
        }
        dict set cnt $c [lindex $w 1]
    }
    foreach c $cells {
        if {![dict exists $cnt $c]} { error "Magic DRC: $path has no line for $c" }
    }
    return $cnt
}

# netgen's list of the devices whose sizes differ (after "... match uniquely with
# property errors."): "name1 vs. name2:" then one line per property out of tolerance,
# e.g. "sg13_lv_nmos:75 vs. sg13_lv_nmos:msp_H:" / " w circuit1: 4e-06   circuit2:
# 4.044e-06   (delta=1.09%, cutoff=1%)". Returns "msp_H w 1.09%" per property
# (the second circuit's device name, the schematic's in the project's runs).
proc so::netgen_property_errors {t} {
    set out {}
    set dev ""
    foreach l [split $t \n] {
        if {[regexp {^(\S+) vs\. (\S+):$} $l -> d1 d2]} {
            set dev [lindex [split $d2 :] end]
            if {$dev eq ""} { set dev $d2 }
        } elseif {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+),} $l -> k v1 v2 d]} {
            lappend out "$dev $k $d"
        } elseif {![regexp {^\s} $l]} {
            set dev ""
        }
    }
    return $out
}

# One netgen LVS run (netgen's report file and its screen output, log): {1 why}
# when netgen finished ("LVS Done." in the log), its final result line says
# "Circuits match uniquely." in the report and in the log, the last cell it
# compared is top, whose pin lists are equivalent, and nothing mentions property
# errors, port errors, failed pin matching or netlists that do not match.
# Otherwise {0 why}; why starts with "property errors" when there are any, naming
# the cells, and the devices with the property and netgen's delta ("msp_H w 1.09%");
# a pin table that does not match names the pairs it marks ("LO/TAF_H", layout/schematic).
proc so::netgen_verdict {report log top} {
    if {![file exists $report]} { return [list 0 "netgen wrote no report ($report)"] }
    set t [so::text $report]
    if {[string trim $t] eq ""} { return [list 0 "netgen report $report is empty"] }
    set lg [expr {[file exists $log] ? [so::text $log] : ""}]
    set why {}
    if {[regexp -nocase {property errors} $t$lg]} {
        set cells {}
        if {[regexp {had property errors:\n((?: \S+\n?)+)} $t -> cl]} { set cells [string trim $cl] }
        set what {}
        if {$cells ne ""} { lappend what "cells: [join $cells {, }]" }
        # the same device and property in several instances of a cell: counted once
        set devs {}
        foreach d [so::netgen_property_errors $t] { dict incr devs $d }
        if {[dict size $devs]} {
            set shown {}
            foreach d [lrange [dict keys $devs] 0 2] {
                set k [dict get $devs $d]
                lappend shown [expr {$k > 1 ? "$d ($k devices)" : $d}]
            }
            set more [expr {[dict size $devs] - [llength $shown]}]
            lappend what "devices: [join $shown {, }][expr {$more > 0 ? " and $more more" : ""}]"
        }
        lappend why "property errors[expr {[llength $what] ? " ([join $what {; }])" : ""}]"
    }
    set fin [lindex [regexp -all -inline {Final result:[^\n]*} $t] end]
    if {$fin eq ""} {
        lappend why "netgen report $report is incomplete: no final result line"
    } elseif {[string trim [string range $fin 13 end]] ne "Circuits match uniquely."} {
        lappend why "circuits do not match uniquely ($fin)"
    }
    if {[string trim $lg] eq ""} {
        lappend why "netgen log $log is missing or empty"
    } elseif {![regexp -line {^LVS Done\.$} $lg]} {
        lappend why "netgen log $log is incomplete: no 'LVS Done.'"
    } elseif {![regexp {^Final result:\s*Circuits match uniquely\.} [lindex [regexp -all -inline {Final result:\s*[^\n]*} $lg] end]]} {
        if {$fin ne "" && ![string match "*do not match uniquely*" $why]} {
            lappend why "circuits do not match uniquely (netgen log $log)"
        }
    }
    # the last comparison is the top cell's: its summary and its pin lists
    set i [string last "Subcircuit summary:\n" $t]
    set hdr [lindex [split [string range $t $i end] \n] 1]
    if {$i < 0 || ![regexp "^Circuit 1: $top *\\|Circuit 2: $top *\$" $hdr]} {
        lappend why "the last cell compared in $report is not $top ([expr {$i < 0 ? "no subcircuit summary" : [regsub -all { +} [string trim $hdr] { }]}])"
    }
    set i [string last "Subcircuit pins:\n" $t]
    set pins [lrange [split [string range $t $i end] \n] 1 end]
    set j [lsearch -glob $pins "Cell pin lists *"]
    if {$i < 0 || $j < 0 || ![regexp "^Circuit 1: $top *\\|Circuit 2: $top *\$" [lindex $pins 0]]} {
        lappend why "pins not matched (no pin comparison of $top at the end of $report)"
    } elseif {[string match "*Mismatch*" [lrange $pins 0 $j]] || [lindex $pins $j] ne "Cell pin lists are equivalent."} {
        # the rows of netgen's pin table (one line each) that it marks: "layout|schematic"
        set bad {}
        foreach row [lrange $pins 2 [expr {$j - 1}]] {
            if {![string match "*Mismatch*" $row]} continue
            lassign [split $row |] c1 c2
            lappend bad "[string trim [string map {{**Mismatch**} {}} $c1]]/[string trim [string map {{**Mismatch**} {}} $c2]]"
        }
        lappend why "pins not matched ([lindex $pins $j][expr {[llength $bad] ? " pins (layout/schematic): [join [lrange $bad 0 5] {, }][expr {[llength $bad] > 6 ? " and [expr {[llength $bad] - 6}] more" : ""}]" : ""}])"
    }
    if {[regexp {failed pin matching} $t$lg]} { lappend why "top level cell failed pin matching" }
    if {[regexp -nocase {port errors} $t$lg]} { lappend why "port errors" }
    if {[regexp {Netlists do not match} $t]} { lappend why "a (sub)circuit does not match" }
    if {[llength $why]} { return [list 0 [join $why {; }]] }
    return [list 1 "circuits match uniquely, no property errors, pins matched"]
}

# The ports of '.subckt top' in a SPICE netlist (continuation lines joined), in the
# order of its .subckt line; parameters (name=value, 'params:') are not ports. An error
# when the file is missing or empty, when top is not defined exactly once, when its
# .subckt line has no port, or when no '.ends' closes it (a netlist cut short).
proc so::subckt_ports {path top} {
    if {![file exists $path]} { error "netlist $path missing" }
    set t [so::text $path]
    if {[string trim $t] eq ""} { error "netlist $path is empty" }
    regsub -all {\n\+} $t " " t
    set L [split $t \n]
    set at [lsearch -all -regexp -nocase $L {^\s*\.subckt\s}]
    set hit {}
    foreach i $at {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} [lindex $L $i]] 1] $top]} { lappend hit $i }
    }
    if {[llength $hit] != 1} { error "netlist $path has [llength $hit] '.subckt $top' lines, not one" }
    set i [lindex $hit 0]
    set ports {}
    foreach w [lrange [regexp -all -inline {\S+} [lindex $L $i]] 2 end] {
        if {[string match -nocase params:* $w]} break
        if {[string first = $w] >= 0} continue
        lappend ports $w
    }
    if {![llength $ports]} { error "netlist $path: '.subckt $top' has no port" }
    set closed 0
    foreach l [lrange $L [expr {$i + 1}] end] {
        if {[regexp -nocase {^\s*\.subckt\s} $l]} break
        if {[regexp -nocase {^\s*\.ends\M} $l]} { set closed 1; break }
    }
    if {!$closed} { error "netlist $path: '.subckt $top' has no .ends (cut short?)" }
    return $ports
}

# netgen matches the top cell's pins by name, whatever their order on the .subckt
# lines: a schematic whose ports are exchanged on its .subckt line passes it. Anything
# that calls the cell by position (a bench, a parent netlist, the extracted view in
# place of the schematic) is then wired differently in the two views. The layout
# netlist's '.subckt top' must list the schematic's ports, in the schematic's order
# (names compared as netgen compares SPICE names, without case).
# schs: the schematic files (e.g. a cell library and the top's file); exactly one
# defines top. {1 why} or {0 why}; a missing, empty, garbled or cut netlist is {0 why}.
proc so::pin_order {lay schs top} {
    set hold {}
    foreach s $schs {
        if {![file exists $s]} { return [list 0 "pin order: schematic netlist $s missing"] }
        if {[regexp -line -nocase "^\\s*\\.subckt\\s+[regsub -all {[][\\.*+?^${}()|]} $top {\\&}](\\s|\$)" [so::text $s]]} { lappend hold $s }
    }
    if {[llength $hold] != 1} {
        return [list 0 "pin order: [llength $hold] schematic files define '.subckt $top', not one ([join $schs {, }])"]
    }
    if {[catch {so::subckt_ports [lindex $hold 0] $top} sp]} { return [list 0 "pin order: $sp"] }
    if {[catch {so::subckt_ports $lay $top} lp]} { return [list 0 "pin order: $lp"] }
    set lu [lmap p $lp {string toupper $p}]
    set su [lmap p $sp {string toupper $p}]
    if {$lu eq $su} { return [list 1 "pin order: the [llength $sp] ports of .subckt $top in the schematic's order"] }
    set only_l [lmap p $lp {expr {[string toupper $p] in $su ? [continue] : $p}}]
    set only_s [lmap p $sp {expr {[string toupper $p] in $lu ? [continue] : $p}}]
    set why {}
    if {[llength $only_l]} { lappend why "layout only: [join [lrange $only_l 0 5] { }][expr {[llength $only_l] > 6 ? " ..." : ""}]" }
    if {[llength $only_s]} { lappend why "schematic only: [join [lrange $only_s 0 5] { }][expr {[llength $only_s] > 6 ? " ..." : ""}]" }
    if {[llength $lu] != [llength [lsort -unique $lu]]} { lappend why "a port twice in the layout's line" }
    if {[llength $su] != [llength [lsort -unique $su]]} { lappend why "a port twice in the schematic's line" }
    if {![llength $why]} {
        # the same ports in another order: the places that differ (1 = first port)
        set moved {}
        foreach a $lp b $sp k [lsearch -all $lp *] {
            if {![string equal -nocase $a $b]} { lappend moved "[expr {$k + 1}]: $a/$b" }
        }
        lappend why "places (layout/schematic) [join [lrange $moved 0 5] {, }][expr {[llength $moved] > 6 ? " and [expr {[llength $moved] - 6}] more" : ""}]"
    }
    return [list 0 "pin order of .subckt $top differs from the schematic's ([join $why {; }])"]
}

# One LVS run as the flows judge it: netgen's verdict (so::netgen_verdict) and the top
# cell's pin order (so::pin_order); {1 why} only when both pass.
proc so::lvs_verdict {report log top lay schs} {
    lassign [so::netgen_verdict $report $log $top] ok why
    lassign [so::pin_order $lay $schs $top] pok pwhy
    if {$ok && $pok} { return [list 1 "$why, [regsub {^pin order: } $pwhy {}]"] }
    return [list 0 [join [lmap {o w} [list $ok $why $pok $pwhy] {expr {$o ? [continue] : $w}}] {; }]]
}
