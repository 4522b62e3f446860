# tests/checks/limits.gen.tcl -- LVS and DRC tried at their limits on every signed-off
# design of tests/cases/limits/designs.tsv (README there), printed as check lines
# (tools/run_checks.tcl), each after the check that builds the design:
#   lvs-limits-<design>   damaged copies of its netlists through its own LVS step
#   lvs-finger-<design>   one finger W x 1.011 (diluted by netgen's merging: a listed
#                         miss on the unmet list where LVS passes it)
#   drc-cuts-<design>     a copy of its GDS with cuts at the spacing rule and one grid
#                         step inside it, the kit deck once
# and the scripts' own input checks (lvs-limits-inputs, drc-cuts-inputs).
source [file join [file dirname [file normalize [info script]]] .. cases limits lib.tcl]
set D [lim::table designs.tsv]
set T [lim::table lvs_damage.tsv]
puts "# release: 1"
dict for {n d} $D {
    if {![dict exists $T $n]} { error "design $n of designs.tsv has no row in lvs_damage.tsv" }
    # Release 1: the slice, the bitcell and the 16x16; the rest of the family and the tile: 2
    set r "release=[expr {$n in {slice bitcell bitcell4x4 rf16x16} ? 1 : 2}]"
    set after [dict get $d after]
    puts "lvs-limits-$n\tout=build/limits/$n/lvs after=$after $r\ttclsh tests/cases/limits/lvs_limits.tcl -design $n"
    if {[lindex [dict get $T $n finger] 0] ne "none"} {
        puts "lvs-finger-$n\tout=build/limits/$n/finger after=$after $r\ttclsh tests/cases/limits/lvs_limits.tcl -design $n -case finger"
    }
    if {[dict get $d gds] ne "-"} {
        puts "drc-cuts-$n\tout=build/limits/$n/drc after=$after est=60 $r\ttclsh tests/cases/limits/drc_cuts.tcl -design $n"
    }
}
puts "lvs-limits-inputs\tout=build/limits/inputs_lvs after=bitcell\ttclsh tests/cases/limits/lvs_limits_inputs.tcl"
puts "drc-cuts-inputs\tout=build/limits/inputs\ttclsh tests/cases/limits/drc_cuts_inputs.tcl"
