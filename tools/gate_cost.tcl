# tools/gate_cost.tcl -- the gate's cost per group of checks, from the output of one
# run of the gate (tools/run_checks.tcl: its per-step time summary), as a Markdown table.
#
#   tclsh tools/gate_cost.tcl -out F ?-run "what ran: command, commit, machine"?
#   tclsh tools/gate_cost.tcl -out F -before G ...   two runs side by side, with their ratio
#
# F (and G): the whole printed output of a gate run (.ci/run or make test). Every check
# line of the summary goes to the first group whose pattern matches its name (the list
# below; 'everything else' last). A file without the summary, a summary line that does
# not parse, a summary without its total line, or totals that do not add up is an error
# (exit 2), never an empty table.
namespace eval gc {
    # group -> glob patterns of check names, in order: the first match wins
    variable groups {
        "register-file extracted pattern transients"   {rf*-ext-*}
        "register-file schematic transients"           {rf*-sch-*}
        "register-file layouts and sign-off"           {rf*-layout}
        "read-stack planted faults"                    {faultprep-read_stack_* fault-rf_read_stack_*}
        "CLK just-past cases"                          {views-clk-just-past-*}
        "views CLK re-measure"                         {views-*-clk}
        "views setup/hold re-measure"                  {views-*-cons}
        "other views checks"                           {views-* fault-views-*}
        "tile"                                         {tile tile-* fault-tile_*}
        "LEF planted faults"                           {fault-lef_pin_*}
        "LEF and its limits"                           {lef lef-*}
        "co-simulation faults"                         {fault-cosim_*}
        "co-simulation"                                {cosim cosim-*}
        "slice benches and sign-off"                   {slice-* fault-slice_*}
        "bitcell"                                      {bitcell* frs-* fault-bitcell_*}
        "LVS and DRC at their limits"                  {lvs-* drc-*}
        "other planted faults"                         {fault-* faults-* drive-wrong-*}
        "everything else"                              {*}
    }
}

proc gc::read {path} {
    if {![file readable $path]} { error "$path missing" }
    set f [open $path]; set t [::read $f]; close $f
    return $t
}

# -> {checks {name {state wall cpu} ...} total {wall sum cpu jobs}}
proc gc::parse {text path} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "per-step time summary*"]
    if {$i < 0} { error "$path: no per-step time summary (the run did not end, or this is not a gate's output)" }
    set C {}; set total ""
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {[string trim $l] eq ""} break
        if {[regexp {^\s+total\s+([0-9.]+) s wall, ([0-9.]+) s summed over checks, ([0-9.]+) s CPU, (\d+) jobs$} $l -> w s c j]} {
            set total [list $w $s $c $j]; break
        }
        if {![regexp {^\s+(\S+)\s+(pass|FAIL|miss)\s+([0-9.]+) s wall\s+([0-9.]+) s CPU\s+start\s+[0-9.]+} $l -> n st w c]} {
            error "$path: summary line does not parse: '$l'"
        }
        if {[dict exists $C $n]} { error "$path: check $n twice in the summary" }
        dict set C $n [list $st $w $c]
    }
    if {$total eq ""} { error "$path: the summary has no total line" }
    if {![dict size $C]} { error "$path: the summary lists no check" }
    set sum 0.0
    dict for {n v} $C { set sum [expr {$sum + [lindex $v 2]}] }
    if {abs($sum - [lindex $total 2]) > 0.05 * [dict size $C] + 0.5} {
        error "$path: the checks' CPU adds up to [format %.1f $sum] s, the total line says [lindex $total 2] s"
    }
    return [dict create checks $C total $total]
}

# -> dict group -> {n cpu}
proc gc::group {R} {
    variable groups
    set G {}
    foreach {g pats} $groups { dict set G $g {0 0.0} }
    dict for {n v} [dict get $R checks] {
        foreach {g pats} $groups {
            set hit 0
            foreach p $pats { if {[string match $p $n]} { set hit 1; break } }
            if {$hit} {
                lassign [dict get $G $g] k c
                dict set G $g [list [incr k] [expr {$c + [lindex $v 2]}]]
                break
            }
        }
    }
    return $G
}

proc gc::table {R {B ""}} {
    set G [gc::group $R]
    set tot [lindex [dict get $R total] 2]
    set L {}
    if {$B eq ""} {
        lappend L "| group | checks | CPU s | share |" "|---|---:|---:|---:|"
        dict for {g v} $G {
            lassign $v k c
            if {!$k} continue
            lappend L [format "| %s | %d | %.0f | %.1f %% |" $g $k $c [expr {100.0 * $c / $tot}]]
        }
        lappend L [format "| **all** | %d | **%.0f** | |" [dict size [dict get $R checks]] $tot]
    } else {
        set H [gc::group $B]
        set btot [lindex [dict get $B total] 2]
        lappend L "| group | checks before | CPU s before | checks after | CPU s after | after / before |" "|---|---:|---:|---:|---:|---:|"
        dict for {g v} $G {
            lassign $v k c
            lassign [dict get $H $g] bk bc
            if {!$k && !$bk} continue
            set ratio -
            if {$bc > 0} { set ratio [format %.2f [expr {$c / $bc}]] }
            lappend L [format "| %s | %d | %.0f | %d | %.0f | %s |" $g $bk $bc $k $c $ratio]
        }
        lappend L [format "| **all** | %d | **%.0f** | %d | **%.0f** | **%.2f** |" [dict size [dict get $B checks]] $btot \
            [dict size [dict get $R checks]] $tot [expr {$tot / $btot}]]
    }
    return [join $L \n]
}

proc gc::main {argv} {
    set o [dict create -out "" -before "" -run ""]
    if {[llength $argv] % 2} { error "options must be -name value pairs" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: -out, -before, -run)" }
        dict set o $k $v
    }
    if {[dict get $o -out] eq ""} { error "option '-out' (the output of a gate run) is required" }
    set R [gc::parse [gc::read [dict get $o -out]] [dict get $o -out]]
    set B ""
    if {[dict get $o -before] ne ""} { set B [gc::parse [gc::read [dict get $o -before]] [dict get $o -before]] }
    if {[dict get $o -run] ne ""} { puts "[dict get $o -run]\n" }
    puts [gc::table $R $B]
    lassign [dict get $R total] w s c j
    puts [format "\nwall %.0f s (%.1f min) with %d jobs; CPU %.0f s (at least %.1f min on 2 cores)" $w [expr {$w / 60}] $j $c [expr {$c / 120}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "gate_cost.tcl"} {
    if {[catch {gc::main $::argv} err]} { puts stderr "gate_cost: $err"; exit 2 }
}
