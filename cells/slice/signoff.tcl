# cells/slice/signoff.tcl -- Magic DRC and extraction of the slice layout.
# Run inside Magic (batch) in the layout folder:
#   SLICE_DIR=dir magic -dnull -noconsole -rcfile $MAGICRC signoff.tcl
# writes dir/magic_drc.txt (count + rules), dir/slice_lvs.spice (extracted
# netlist for LVS) and dir/slice_ext.spice (with parasitic R and C, for the
# benches' "extracted" view). The top cell is flattened first so the
# netlists have the kit devices directly and the top cell's pins.
# Also dir/slice_ext_rc.spice: R and C.
source [file join [file dirname [file normalize [info script]]] .. .. tools magic_util.tcl]
namespace eval sliceso {}
proc sliceso::rename_subckt {path from to} {
    set f [open $path]; set t [read $f]; close $f
    regsub -all -line "^(\\.subckt\\s+)${from}(\\s)" $t "\\1$to\\2" t
    regsub -all -line "^(\\.ends\\s+)${from}\\s*$" $t "\\1$to" t
    set f [open $path.tmp w]; puts -nonewline $f $t; close $f
    file rename -force $path.tmp $path
}
proc sliceso::main {} {
    set dir [file normalize $::env(SLICE_DIR)]
    cd $dir
    foreach f [glob -nocomplain *.ext slice_flat.mag] { file delete $f }
    set n [magutil::drc_count slice]
    set why [drc listall why]
    set f [open magic_drc.txt w]
    # "slice <count>", read by tools/signoff.tcl so::magic_count, then the rules
    puts $f "slice\t$n"
    foreach {rule boxes} $why { puts $f "$rule : [llength $boxes]" }
    close $f
    puts "MAGIC-DRC $n"
    flatten -nolabels -dotoplabels slice_flat
    load slice_flat
    select top cell
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice -o slice_lvs.spice
    sliceso::rename_subckt slice_lvs.spice slice_flat slice
    # parasitics for the benches: every coupling/ground C (slice_ext.spice), and
    # with it the wire and via R of every net (slice_ext_rc.spice). The p-substrate
    # (Magic's pwell, 3 kohm/sq in the kit's extract style) is left out of the
    # R network: it only joins the devices' body terminals to the taps (chains
    # of ~400 ohm between neighbouring bodies, up to 1.9 kohm), which carry
    # junction leakage only; the body terminals are then the tap net (GND).
    ext2spice cthresh 0
    ext2spice -o slice_ext.spice
    sliceso::rename_subckt slice_ext.spice slice_flat slice
    puts "EXTRACT-OK"; flush stdout
    # again with the lumped resistances extresist starts from
    extract do resistance
    extract all
    extresist tolerance 10
    extresist skip pwell
    extresist all
    ext2spice extresist on
    ext2spice -o slice_ext_rc.spice
    sliceso::rename_subckt slice_ext_rc.spice slice_flat slice
    puts "EXTRACT-RC-OK"
}
if {[catch {sliceso::main} err]} { puts "SIGNOFF-ERROR: $err\n$::errorInfo" }
quit -noprompt
