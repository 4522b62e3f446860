# tests/cases/limits/lvs_limits.tcl -- the project's LVS tried at its limits on one
# signed-off design: damaged copies of the design's netlists (tests/cases/limits/
# lvs_damage.tsv says which device, ports and fingers), each compared by the design's
# own LVS step (the flow's netgen call and judge, tools/signoff.tcl) in a folder of its
# own, against the layout netlist that the design's sign-off extracted (not extracted
# again). The kit's netgen set-up compares W and L with a relative tolerance of 1 %.
#
#   tclsh tests/cases/limits/lvs_limits.tcl -design NAME ?-case all|finger? ?-src DIR? ?-out DIR?
# -src: the folder of the design's LVS inputs (default: where its sign-off writes them);
# -out: the work folder (default below).
#
# -case all (the default):
#   w_up      the table's device, W x 1.011            LVS fails: property error, that device, w
#   w_down    the same, W x 0.989                       LVS fails: property error, that device, w
#   l_up      the same, L x 1.011                       LVS fails: property error, that device, l
#   l_down    the same, L x 0.989                       LVS fails: property error, that device, l
#   w_in      the same, W x 1.009                       LVS passes (inside the tolerance)
#   l_in      the same, L x 1.009                       LVS passes (inside the tolerance)
#   swap      two ports exchanged on the .subckt line of a leaf the design instantiates
#             (every instance rewired): LVS fails, not on a property error; or two ports
#             exchanged on the top cell's .subckt line (the slice and the bitcell, whose
#             schematic has no sub-cell): LVS fails on the pin order, and on nothing else
#   top_swap  two other ports of the top .subckt line exchange their places: LVS fails on
#             the pin order and on nothing else (netgen alone passes it: it matches
#             top-level pins by name; the flows' LVS compares the order of the .subckt
#             lines, so::pin_order of tools/signoff.tcl)
#   sch_missing, sch_truncated, sch_garbled, lay_truncated
#             a netlist missing, cut in half, or not a netlist: LVS fails
#   and: the damaged cells are called by the schematic; every sub-circuit the schematic
#   writes is called (the tile's standard-cell library excepted); where the table says
#   'none' for fingers, no device of either netlist is in parallel with another of its
#   kind (so no size change can be diluted by netgen's merging).
#   Exit 0 when every case gives what it must, 1 when one does not, 2 when it cannot run.
# -case finger: one finger (one of several parallel devices) W x 1.011. netgen merges
#   parallel devices before it compares sizes, so the change is diluted: exit 0 when LVS
#   fails on it (caught), 1 when LVS passes it (missed), 2 when it cannot judge.
# Works in build/limits/<design>/lvs/ (-case all) or build/limits/<design>/finger/.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here damage.tcl]
source [file join $::cetaf_root cells rf variants.tcl]

proc die {msg} { puts "lvs-limits: $msg"; exit 2 }
proc readf {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc writef {path t} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $t; close $f }

proc row {name design} {
    set t [lim::table $name]
    return [expr {[dict exists $t $design] ? [dict get $t $design] : {}}]
}

set o [dict create -design "" -case all -src "" -out ""]
if {[llength $argv] % 2} { die "options are -name value pairs (-design NAME ?-case all|finger? ?-src DIR? ?-out DIR?)" }
foreach {k v} $argv {
    if {![dict exists $o $k]} { die "unknown option '$k' (allowed: -design, -case, -src, -out)" }
    dict set o $k $v
}
if {[dict get $o -case] ni {all finger}} { die "option '-case' = '[dict get $o -case]' not allowed (all, finger)" }
set design [dict get $o -design]
if {[catch {set D [row designs.tsv $design]; set T [row lvs_damage.tsv $design]} err]} { die $err }
set names [dict keys [lim::table designs.tsv]]
if {$D eq ""} { die "option '-design' = '$design' is not in designs.tsv (allowed: [join $names {, }])" }
if {$T eq ""} { die "design '$design' has no row in lvs_damage.tsv" }
set flow [dict get $D flow]
set top [dict get $D top]

# ---- the design's LVS inputs: the layout netlist, the schematic netlists, and the
# ---- command of its own LVS step on a folder holding copies of them
switch -- $flow {
    slice {
        set src [file join $::cetaf_root build slice main]
        set lay slice_lvs.spice; set schs {slice.spice}
        set cmd [list tclsh [file join $::cetaf_root cells slice flow.tcl] lvs -dir]
    }
    bitcell {
        set src [file join $::cetaf_root build bitcell layout]
        set lay $top.lvs.spice
        # both cells of the bitcell's LVS step; only the design's own is damaged
        set other [expr {$top eq "rf_bitcell" ? "rf_bitcell_4x4" : "rf_bitcell"}]
        set schs [list sch/$top.spice]
        set extra [list $other.lvs.spice sch/$other.spice]
        set cmd [list tclsh [file join $::cetaf_root cells bitcell flow.tcl] compare -dir]
    }
    rf {
        if {[catch {variants::get $top} v]} { die $v }
        set src [file join $::cetaf_root build rf $top layout]
        set lay $top.lvs.spice; set schs {sch.spice}
        set cmd [list tclsh [file join $::cetaf_root cells rf flow.tcl] lvs -params [dict get $v params] -dir]
    }
    tile {
        source [file join $::cetaf_root tile tile.tcl]
        set src [file join $::cetaf_root build tile [tile::key $tile::names] lvs]
        set lay taf_rf_tile.spice; set schs {stdcell_x.cdl macros_sch.spice tile_sch.cdl}
        set cmd [list tclsh [file join $::cetaf_root tile lvs_compare.tcl]]
    }
    default { die "designs.tsv: flow '$flow' of $design not known (slice, bitcell, rf, tile)" }
}
if {![info exists extra]} { set extra {} }
if {[dict get $o -src] ne ""} { set src [file normalize [dict get $o -src]] }
foreach f [concat [list $lay] $schs $extra] {
    if {![file exists [file join $src $f]]} { die "input [file join $src $f] missing: the design's sign-off ([dict get $D after]) has not run" }
}

# the schematic file that holds .subckt cell (exactly one)
proc holder {cell} {
    set hit {}
    foreach f $::schs {
        if {[regexp -line -nocase "^\\.subckt\\s+[dmg::re $cell]\\s" [readf [file join $::src $f]]]} { lappend hit $f }
    }
    if {[llength $hit] != 1} { error ".subckt $cell is in [llength $hit] schematic files ([join $::schs {, }]), not one" }
    return [lindex $hit 0]
}

# one case: a fresh folder with copies of the inputs, one damage, the LVS step.
# damage: {file proc args} applied to that file's text, or {file truncate}/{file delete}
proc run_case {dir damage} {
    file delete -force $dir
    file mkdir $dir
    foreach f [concat [list $::lay] $::schs $::extra] {
        file mkdir [file dirname [file join $dir $f]]
        file copy [file join $::src $f] [file join $dir $f]
    }
    lassign $damage f what
    set path [file join $dir $f]
    switch -- $what {
        none     {}
        delete   { file delete $path }
        truncate { set t [readf $path]; writef $path [string range $t 0 [expr {[string length $t] / 2}]] }
        garble   { writef $path "this is not a netlist\n\x01\x02\x03 .subckt\n" }
        default  { writef $path [dmg::$what [readf $path] {*}[lrange $damage 2 end]] }
    }
    set rc [catch {exec {*}$::cmd $dir 2>@1} out]
    if {$rc && [lindex $::errorCode 0] ne "CHILDSTATUS"} { error "the LVS step did not run: $out" }
    regsub {\n?child process exited abnormally$} $out {} out
    # the bitcell step judges two cells: the design's own verdict is its row
    set verdict [expr {$rc ? "fail" : "pass"}]
    set why [string trim $out]
    if {$::flow eq "bitcell"} {
        set sum [file join $dir signoff_lvs.tsv]
        if {![file exists $sum]} { error "the bitcell LVS step wrote no signoff_lvs.tsv ($out)" }
        set rows [split [string trim [readf $sum]] \n]
        set mine [lsearch -inline -regexp $rows "^netgen\t$::top\t"]
        set theirs [lsearch -inline -regexp $rows "^netgen\t$::other\t"]
        if {$mine eq "" || $theirs eq ""} { error "signoff_lvs.tsv has no row of $::top or $::other" }
        set verdict [expr {[lindex [split $mine \t] 2] eq "PASS" ? "pass" : "fail"}]
        set why [lindex [split $mine \t] 3]
        # the undamaged cell still passes: the damage is judged on its own cell
        if {[lindex [split $theirs \t] 2] ne "PASS"} {
            set why "$why; the undamaged $::other failed too: [lindex [split $theirs \t] 3]"
            set verdict "fail (both)"
        }
    }
    if {$::flow eq "rf" && [file exists [file join $dir signoff_lvs.tsv]]} {
        set n [llength [split [string trim [readf [file join $dir signoff_lvs.tsv]]] \n]]
        if {$n != 2} { set why "signoff_lvs.tsv has $n lines, not 2 (header, one verdict): $why" ; set verdict "fail (report)" }
    }
    return [list $verdict $why]
}

# a device name as netgen prints it: without its X
proc netgen_name {dev} { return [regsub {^[xX]} $dev {}] }

set case [dict get $o -case]
set base [file join $::cetaf_root build limits $design [expr {$case eq "finger" ? "finger" : "lvs"}]]
if {[dict get $o -out] ne ""} { set base [file normalize [dict get $o -out]] }
file delete -force $base
file mkdir $base

# ---- -case finger ---------------------------------------------------------------------
if {$case eq "finger"} {
    set fg [dict get $T finger]
    lassign $fg side cell a b
    if {$side eq "none"} { die "$design has no finger case (lvs_damage.tsv says none: the -case all run shows it has no parallel devices)" }
    if {[catch {
        if {$side eq "sch"} {
            set f [holder $cell]
            set damage [list $f scale $cell $a w 1.011]
            set what "schematic device $a of $cell (one of [llength [dmg::parallel_of [readf [file join $src $f]] $cell $a]] in parallel)"
        } elseif {$side eq "lay"} {
            set lt [readf [file join $src $lay]]
            set fingers [dmg::pick $lt $cell $a $b]
            if {[llength $fingers] < 2} { error "the layout has [llength $fingers] $a device(s) on net $b in $cell, not several fingers" }
            set grp [dmg::parallel_of $lt $cell [lindex $fingers 0]]
            if {[lsort $grp] ne [lsort $fingers]} { error "the $a devices on net $b of $cell ([join $fingers {, }]) are not one group of parallel fingers ([join $grp {, }])" }
            set damage [list $lay scale $cell [lindex $fingers 0] w 1.011]
            set what "layout finger [lindex $fingers 0], one of the [llength $fingers] $a fingers on net $b of $cell"
        } else { error "lvs_damage.tsv: finger '$fg' of $design is not 'sch cell device', 'lay cell type net' or 'none'" }
        lassign [run_case [file join $base case] $damage] verdict why
    } err]} { die "finger case of $design cannot run: $err" }
    set f [open [file join $base finger.tsv] w]
    puts $f "design\tdamage\tverdict\treason"
    puts $f "$design\t$what, W x 1.011\t$verdict\t[string map {\n { } \t { }} $why]"
    close $f
    if {$verdict eq "pass"} {
        puts "lvs-finger $design: MISSED: LVS passes $what, W x 1.011 (netgen adds the W of parallel devices before it compares: the change is diluted below 1 %)"
        exit 1
    }
    if {[regexp {property errors} $why]} {
        puts "lvs-finger $design: caught: LVS fails $what, W x 1.011: [lindex [split $why \n] end]"
        exit 0
    }
    puts "lvs-finger $design: cannot judge: LVS failed for another reason: $why"
    exit 2
}

# ---- -case all --------------------------------------------------------------------------
lassign [dict get $T sizes] scell sdev
lassign [dict get $T swap] skind swcell swa swb
lassign [dict get $T top_swap] ra rb
if {[catch {
    set sf [holder $scell]
    set wf [holder $swcell]
    set tf [holder $top]
} err]} { die "lvs_damage.tsv row of $design: $err" }
if {$skind ni {ports nets}} { die "lvs_damage.tsv: swap of $design must start with 'ports' or 'nets' (not '$skind')" }
set nd [netgen_name $sdev]
# name  damage  want  reason (a regexp the LVS step's reason must match)
set prop "property errors.*devices: (\[^;)\]*, )?[dmg::re $nd] @KEY@ (1\\.\[01\]\[0-9\]*)%"
# a netlist netgen cannot read fails through the judge (tools/signoff.tcl), never by a crash
set unread {netgen wrote no report|do not match|pins not matched|Not checked|is incomplete}
# two ports of the top .subckt line exchanged: only the pin order fails (netgen matches
# the top cell's pins by name); 'places' names them as layout/schematic
proc order_re {top a b} { return "pin order of \\.subckt [dmg::re $top] differs from the schematic's \\(places \\(layout/schematic\\) \[^)\]*([dmg::re $a]/[dmg::re $b]|[dmg::re $b]/[dmg::re $a])" }
set netgen_bad {property errors|do not match|pins not matched|failed pin matching|port errors|no report|incomplete}
set cases [list \
    w_up    [list $sf scale $scell $sdev w 1.011] fail [string map {@KEY@ w} $prop] \
    w_down  [list $sf scale $scell $sdev w 0.989] fail [string map {@KEY@ w} $prop] \
    l_up    [list $sf scale $scell $sdev l 1.011] fail [string map {@KEY@ l} $prop] \
    l_down  [list $sf scale $scell $sdev l 0.989] fail [string map {@KEY@ l} $prop] \
    w_in    [list $sf scale $scell $sdev w 1.009] pass {} \
    l_in    [list $sf scale $scell $sdev l 1.009] pass {} \
    swap    [list $wf [expr {$skind eq "ports" ? "swap_ports" : "swap_nets"}] $swcell $swa $swb] fail \
            [expr {$skind eq "nets" ? "pins not matched.*($swa/$swb|$swb/$swa)" :
                   $swcell eq $top ? [order_re $top $swa $swb] : "do not match|pins not matched|failed pin matching"}] \
    top_swap [list $tf swap_ports $top $ra $rb] fail [order_re $top $ra $rb] \
    sch_missing   [list [lindex $schs 0] delete] fail "netlist [file tail [lindex $schs 0]] missing" \
    sch_truncated [list $tf truncate] fail $unread \
    sch_garbled   [list $tf garble] fail $unread \
    lay_truncated [list $lay truncate] fail $unread]
set bad {}
set tsv [list "case\tdamage\twant\tgot\treason"]
foreach {name damage want re} $cases {
    if {[catch {run_case [file join $base $name] $damage} res]} {
        puts "lvs-limits $design $name: cannot run: $res"
        exit 2
    }
    lassign $res got why
    set why1 [string map {\n { } \t { }} $why]
    set ok [expr {$got eq $want}]
    # a failure must be for the reason the damage gives, and a size error must not
    # come with a mismatch of another kind (a crash, a netlist netgen could not read)
    if {$ok && $want eq "fail" && $re ne "" && ![regexp -- $re $why]} { set ok 0; set why1 "wrong reason (want /$re/): $why1" }
    if {$ok && $name in {w_up w_down l_up l_down} && [regexp {do not match|pins not matched|no report|incomplete|missing|pin order} $why]} {
        set ok 0; set why1 "not only property errors: $why1"
    }
    # a top-level port swap: the pin order alone (netgen itself matched)
    if {$ok && ($name eq "top_swap" || ($name eq "swap" && $swcell eq $top)) && [regexp -- $netgen_bad $why]} {
        set ok 0; set why1 "not only the pin order: $why1"
    }
    puts "lvs-limits $design $name: want $want, got $got[expr {$ok ? "" : " WRONG"}]: [string range $why1 0 400]"
    lappend tsv "$name\t[lrange $damage 1 end] in [lindex $damage 0]\t$want\t$got\t$why1"
    if {!$ok} { lappend bad $name }
}
# the damaged cells are in use, and (except the tile's standard-cell library) every
# sub-circuit the schematic writes is called: a damaged copy always damages the design
set sch_all ""
foreach f $schs { append sch_all [readf [file join $src $f]] \n }
set called [dmg::called $sch_all]
foreach c [list $scell $swcell] {
    if {$c ni $called && $c ne $top} { lappend bad unused; puts "lvs-limits $design: lvs_damage.tsv damages $c, which no instance of the schematic calls" }
}
if {$flow ne "tile"} {
    set unused [lsearch -all -inline -not -exact [lmap c [dmg::cells $sch_all] {expr {$c in $called || $c eq $top ? [continue] : $c}}] ""]
    if {[llength $unused]} {
        lappend bad unused
        puts "lvs-limits $design: the schematic writes sub-circuits that nothing calls: [join $unused {, }]"
    } else {
        puts "lvs-limits $design: every sub-circuit of the schematic is called ([llength [dmg::cells $sch_all]] cells)"
    }
}
# no parallel devices where the table says there is no finger case
if {[lindex [dict get $T finger] 0] eq "none"} {
    foreach f [concat [list $lay] $schs] {
        set t [readf [file join $src $f]]
        foreach cell [dmg::cells $t] {
            set par [dmg::parallel $t $cell]
            if {[llength $par]} {
                lappend bad parallel
                puts "lvs-limits $design: lvs_damage.tsv says no finger case, but $f/$cell has parallel devices: [lrange $par 0 3]"
            }
        }
    }
    if {"parallel" ni $bad} { puts "lvs-limits $design: no device is in parallel with another of its kind (layout and schematic): no finger case" }
}
writef [file join $base cases.tsv] "[join $tsv \n]\n"
if {[llength $bad]} { puts "lvs-limits $design: FAIL ([join $bad {, }])"; exit 1 }
puts "lvs-limits $design: pass ([expr {[llength $cases] / 4}] damaged copies as wanted)"
