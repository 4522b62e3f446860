# tests/cases/bitcell/read_stack.tcl -- the 8T cell with another read-stack
# width (rg_w = ra_w = W) is drawable: Magic layout, the kit's KLayout deck
# and Magic DRC zero on the cell and the 4x4 tile, netgen LVS (sizes) pass;
# and the same layout against the default-size schematic fails on property
# errors (the LVS did compare the read-stack width).
#   tclsh tests/cases/bitcell/read_stack.tcl -w 0.15   (the planted fault: dog-bone strip)
#   tclsh tests/cases/bitcell/read_stack.tcl -w 0.6    (read drive 2)
# Works in build/bitcell/rs_<W>/.
source [file join [file dirname [file normalize [info script]]] .. .. .. cells bitcell layout.tcl]
set o [dict create -w 0.15]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "read_stack: unknown option '$k' (-w)"; exit 2 }
    dict set o $k $v
}
set w [dict get $o -w]
set prm [list rg_w $w ra_w $w]
if {[catch {bitcell::layout_params {*}$prm} err]} { puts stderr "read_stack: $err"; exit 2 }
if {abs($w - [dict get [bitcell::defaults] ra_w]) < 1e-9} { puts stderr "read_stack: -w is the default width"; exit 2 }
set dir [file join $::cetaf_root build bitcell rs_$w]
set fl [file join $::cetaf_root cells bitcell flow.tcl]
set bad 0
foreach step {layout drc lvs} {
    if {[catch {exec tclsh $fl $step -dir $dir -params $prm 2>@1} out]} {
        puts $out; puts "read_stack: $step FAILED for rg_w = ra_w = $w"; set bad 1; break
    }
    puts $out
}
if {!$bad} {
    # the extracted read stack carries the drawn width
    set f [open [file join $dir rf_bitcell.lvs.spice]]; set t [read $f]; close $f
    set ws [regexp -all -inline -line {^X\S+ \S+ (?:RWL|Q) \S+ \S+ sg13_lv_nmos .* w=([0-9.]+)u} $t]
    puts "read_stack: extracted nmos widths on RWL / Q gates: [lmap {- x} $ws {set x}]"
    if {[lsearch -exact [lmap {- x} $ws {set x}] [format %g $w]] < 0} { puts "read_stack: no device of width $w extracted"; set bad 1 }
    set rc [catch {exec tclsh $fl lvs -dir $dir 2>@1} out]
    if {!$rc || ![regexp {FAIL: property errors} $out]} {
        puts $out; puts "read_stack: LVS against the default-size schematic did not fail on property errors"; set bad 1
    } else {
        puts "read_stack: LVS against the default (0.30 um) schematic fails on property errors, as it must"
    }
}
if {$bad} { puts "bitcell-read-stack $w: FAIL"; exit 1 }
lassign [bitcell::pitch {*}$prm] pw ph
puts "bitcell-read-stack $w: pass (cell $pw x $ph um)"
