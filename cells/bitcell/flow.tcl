# cells/bitcell/flow.tcl -- layout, sign-off and extraction of rf_bitcell.
#
#   tclsh cells/bitcell/flow.tcl layout ?-dir D? ?-rows R -cols C?
#                                        ?-params "name value ..."? (params.tcl overrides;
#                                        give the same -params to drc/lvs/publish)
#                                        ?-wwl 1|2|4? (write-word-line tracks, wwl.tcl)
#       Magic draws rf_bitcell and the RxC tile, Magic DRC, GDS, LVS and C netlists;
#       with -wwl n > 1 also the bank masters rf_bitcell_w1 .. w<n-1> (DRC, LVS).
#   tclsh cells/bitcell/flow.tcl drc ?-dir D?    kit KLayout deck (--antenna --no_density)
#                                                 on the cell and the tile, + Magic DRC
#   tclsh cells/bitcell/flow.tcl lvs ?-dir D?    netgen, cell and tile: <dir>/<cell>.lvs.spice
#                                                 against <dir>/sch/<cell>.spice (written
#                                                 here from -params)
#   tclsh cells/bitcell/flow.tcl compare ?-dir D?  the same comparison on the netlists
#                                                 already in the folder
#   tclsh cells/bitcell/flow.tcl publish         GDS -> build/gds, extracted netlist ->
#                                                 build/bitcell/ext, area record
# Every step exits 1 on failure and prints what failed.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join [file dirname [file normalize [info script]]] wwl.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools signoff.tcl]
namespace eval flow {
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable py  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable rows 4
    variable cols 4
}

proc flow::opts {argv} {
    set o [param::merge [dict create -dir [file join $::cetaf_root build bitcell layout] \
        -rows $flow::rows -cols $flow::cols -params {} -wwl 1] $argv]
    param::check $o {-rows {1 64} -cols {1 64} -wwl {oneof 1 2 4}}
    dict set o -dir [file normalize [dict get $o -dir]]
    bitcell::layout_params {*}[dict get $o -params]
    bitcell::wwl_tracks [dict get $o -wwl] {*}[dict get $o -params]
    return $o
}

proc flow::tile {o} { return rf_bitcell_[dict get $o -rows]x[dict get $o -cols] }

# bank masters of -wwl n (none for n = 1)
proc flow::banks {o} {
    set b {}
    for {set k 1} {$k < [dict get $o -wwl]} {incr k} { lappend b [bitcell::wwl_master $k] }
    return $b
}

proc flow::layout {o} {
    variable kit
    set dir [dict get $o -dir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *.gds *.spice magic_drc.txt] { file delete $f }
    set ::env(BITCELL_DIR) $dir
    set ::env(BITCELL_ROWS) [dict get $o -rows]
    set ::env(BITCELL_COLS) [dict get $o -cols]
    set ::env(BITCELL_PARAMS) [dict get $o -params]
    set ::env(BITCELL_WWL) [dict get $o -wwl]
    set ::env(PDK) ihp-sg13g2
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $dir magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc \
            [file join $::cetaf_root cells bitcell magic.tcl] </dev/null >& $log} err]} {
        error "magic failed (see $log): $err"
    }
    foreach f [list rf_bitcell.gds [flow::tile $o].gds rf_bitcell.lvs.spice \
                   [flow::tile $o].lvs.spice rf_bitcell.spice magic_drc.txt \
                   {*}[lmap c [flow::banks $o] {string cat $c .lvs.spice}]] {
        if {![file exists [file join $dir $f]]} { error "layout: $f not written (see $log)" }
    }
    puts "layout: [bitcell::pitch {*}[dict get $o -params]] um pitch, written to $dir"
}

# the schematic side of LVS, from -params: <dir>/sch/rf_bitcell.spice, the
# tile's array and the bank masters (the same circuit under their own names)
proc flow::schematics {o} {
    set dir [dict get $o -dir]
    set prm [dict get $o -params]
    set sch [bitcell::netlist [file join $dir sch rf_bitcell.spice] {*}$prm]
    bitcell::array_netlist [file join $dir sch [flow::tile $o].spice] [dict get $o -rows] [dict get $o -cols] {*}$prm
    set f [open $sch]; set txt [read $f]; close $f
    foreach c [flow::banks $o] {
        set f [open [file join $dir sch $c.spice] w]
        puts -nonewline $f [string map [list ".subckt rf_bitcell " ".subckt $c " ".ends rf_bitcell" ".ends $c"] $txt]
        close $f
    }
}

# Kit DRC deck: dict rule -> count, empty when clean; an error when the deck
# could not run or left no complete report (tools/signoff.tcl)
proc flow::klayout_drc {gds top rundir} {
    variable py
    # a crash of the deck (no complete report) is run again, a report with violations is not
    return [so::kit_drc $py $gds $top $rundir $rundir.log]
}

proc flow::drc {o} {
    set dir [dict get $o -dir]
    set bad 0
    set sum {}
    set cells [concat rf_bitcell [flow::tile $o] [flow::banks $o]]
    set md [so::magic_count [file join $dir magic_drc.txt] $cells]
    dict for {cell n} $md {
        puts "drc: Magic drc(full) $cell: $n"
        lappend sum [list magic $cell $n]
        if {$n != 0} { incr bad }
    }
    foreach top $cells {
        set cnt [flow::klayout_drc [file join $dir $top.gds] $top [file join $dir drc_$top]]
        set n 0; dict for {k v} $cnt { incr n $v }
        puts "drc: kit KLayout deck (--antenna --no_density) $top: $n error(s) $cnt"
        lappend sum [list klayout $top $n]
        if {$n} { incr bad }
    }
    flow::summary [file join $dir signoff_drc.tsv] $sum
    if {$bad} { error "DRC failed" }
}

# netgen LVS of one cell: {ok message} (tools/signoff.tcl)
proc flow::netgen {lay sch top out} {
    variable kit
    set setup [file join $kit libs.tech netgen ihp-sg13g2_setup.tcl]
    file delete -force $out $out.log
    catch {exec netgen -batch lvs "$lay $top" "$sch $top" $setup $out -json >& $out.log}
    # netgen, and the pin order of the .subckt lines (netgen matches top pins by name)
    return [so::lvs_verdict $out $out.log $top $lay [list $sch]]
}

# lvs: the schematics from -params, then compare; compare: netgen on what is in
# the folder (<dir>/<cell>.lvs.spice against <dir>/sch/<cell>.spice), the same
# judge; a missing or unreadable netlist fails
proc flow::lvs {o} {
    flow::schematics $o
    return [flow::compare $o]
}

proc flow::compare {o} {
    set dir [dict get $o -dir]
    set res {}
    set sum {}
    set pairs {}
    foreach top [concat rf_bitcell [flow::tile $o] [flow::banks $o]] {
        lappend pairs $top [file join $dir sch $top.spice]
    }
    foreach {top s} $pairs {
        set lay [file join $dir $top.lvs.spice]
        if {![file exists $lay] || ![file exists $s]} {
            set ok 0; set msg "netlist [file tail [expr {[file exists $lay] ? $s : $lay}]] missing"
        } else {
            lassign [flow::netgen $lay $s $top [file join $dir lvs_$top.txt]] ok msg
        }
        puts "lvs: netgen $top: [expr {$ok ? "PASS" : "FAIL"}]: $msg"
        dict set res $top $ok
        lappend sum [list netgen $top [expr {$ok ? "PASS" : "FAIL"}] $msg]
    }
    flow::summary [file join $dir signoff_lvs.tsv] $sum
    return $res
}

proc flow::summary {path rows} {
    set f [open $path.tmp w]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $path.tmp $path
}

proc flow::publish {o} {
    set dir [dict get $o -dir]
    set gds [file join $::cetaf_root build gds]
    file mkdir $gds
    file copy -force [file join $dir rf_bitcell.gds] [file join $gds bitcell.gds]
    file copy -force [file join $dir [flow::tile $o].gds] [file join $gds bitcell_[dict get $o -rows]x[dict get $o -cols].gds]
    set ext [file join $::cetaf_root build bitcell ext]
    file mkdir $ext
    file copy -force [file join $dir rf_bitcell.spice] [file join $ext rf_bitcell.spice]
    # area per bit: abutment pitch (the cell draws nothing outside it)
    lassign [bitcell::pitch {*}[dict get $o -params]] w h
    set a [format %.4g [expr {$w * $h}]]
    meas::write [file join $::cetaf_root build spec meas bitcell.area.extracted.tsv] \
        [list [list bitcell area_per_bit extracted - $a um2 "cells/bitcell/layout.tcl pitch $w x $h"]]
    puts "publish: build/gds/bitcell.gds, build/gds/bitcell_4x4.gds, $ext/rf_bitcell.spice, area $a um2 ($w x $h)"
}

proc flow::main {argv} {
    set cmd [lindex $argv 0]
    set o [flow::opts [lrange $argv 1 end]]
    switch -- $cmd {
        layout  { flow::layout $o }
        drc     { flow::drc $o }
        lvs - compare {
            set r [flow::$cmd $o]
            dict for {k v} $r { if {!$v} { error "LVS failed for $k" } }
        }
        publish { flow::publish $o }
        default { error "unknown command '$cmd' (layout, drc, lvs, compare, publish)" }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {flow::main $::argv} err]} { puts stderr "bitcell flow: $err"; exit 1 }
}
