# benches/rf/check_params.tcl -- bad generator parameters give a clear error
# that names the parameter and the allowed range, and leave no output file.
source [file join [file dirname [file normalize [info script]]] .. .. cells rf netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. cells rf layout.tcl]
set dir [file join $::cetaf_root build rf params_check]
file delete -force $dir
file mkdir $dir
set bad 0
# {command args expected-words-in-the-error}
set cases {
    {netlist {words 12}          {'words' 8, 16, 32, 64}}
    {netlist {bits 0}            {'bits' 4, 8, 16, 32}}
    {netlist {mux 3}             {'mux' 1, 2, 4}}
    {netlist {words 8 mux 4}     {'mux' words/mux}}
    {netlist {wl_wn 20}          {'wl_wn' 0.15 .. 10}}
    {netlist {foo 1}             {unknown parameter 'foo'}}
    {netlist {cell {ra_w 0.01}}  {'cell' 'ra_w' 0.15}}
    {netlist {name 9x}           {'name'}}
    {plan    {words 32 bits 8 mux 4} {'mux' '4' 'allowed: 1, 2'}}
    {flow    {words 32 bits 8 mux 4} {'mux' '4' 'allowed: 1, 2'}}
    {plan    {wl_wn 0.605}       {'wl_wn' 0.605 allowed}}
    {plan    {lat_wp 1.5}        {'lat_wp' allowed 0.30 .. 1.010}}
}
set i 0
foreach c $cases {
    lassign $c cmd args want
    set out [file join $dir case$i.spice]
    if {$cmd eq "netlist"} {
        set rc [catch {rf::netlist $out {*}$args} err]
    } elseif {$cmd eq "flow"} {
        # the layout step itself: refused before it makes its folder
        set out [file join $dir case$i]
        set rc [catch {exec tclsh [file join $::cetaf_root cells rf flow.tcl] layout -params $args -dir $out} err]
    } else {
        set rc [catch {rflay::plan {*}$args} err]
    }
    set ok [expr {$rc == 1 && ![file exists $out] && ![file exists $out.tmp]}]
    foreach w $want { if {[string first [string trim $w '] $err] < 0} { set ok 0 } }
    puts [format "%-8s %-22s -> %s  %s" $cmd $args [expr {$ok ? "ok" : "BAD"}] [string range $err 0 160]]
    if {!$ok} { set bad 1 }
    incr i
}
# and the defaults do work
if {[catch {rf::netlist [file join $dir good.spice]} err] || ![file exists [file join $dir good.spice]]} {
    puts "default parameters: $err"; set bad 1
}
if {$bad} { puts "rf-params: FAIL"; exit 1 }
puts "rf-params: pass"
