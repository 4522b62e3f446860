# cells/rf/magic.tcl -- draws the register file in Magic from layout.tcl and
# extracts it. Runs inside Magic (batch):
#   magic -dnull -noconsole -rcfile $MAGICRC cells/rf/magic.tcl
# Environment:
#   RF_DIR          work folder (Magic files, GDS, netlists are written there)
#   RF_PARAMS       "name value ..." generator overrides (optional)
#   RF_BITCELL_DIR  folder holding rf_bitcell.mag (and rf_bitcell_w<b>.mag), drawn
#                   by cells/bitcell/flow.tcl; taken in as <name>_bitcell(_w<b>)
#   RF_EXTRACT      lvs | c | both  (default both)
# Writes in RF_DIR: <name>.mag/.gds, <name>_bitcell(_w<b>).mag, <name>.lvs.spice (LVS netlist),
# <name>.spice (with parasitic capacitance), magic_drc.txt, plan.txt, floorplan.tsv.
source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join [file dirname [file normalize [info script]]] magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools magic_util.tcl]

proc rfmag::env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc rfmag::main {} {
    set dir [file normalize [rfmag::env RF_DIR build/rf/layout]]
    set prm [rfmag::env RF_PARAMS ""]
    set bdir [file normalize [rfmag::env RF_BITCELL_DIR build/bitcell/layout]]
    set ext [rfmag::env RF_EXTRACT both]
    if {![file exists [file join $bdir rf_bitcell.mag]]} {
        error "no rf_bitcell.mag in $bdir: run 'make bitcell-layout' first"
    }
    set pl [rflay::plan {*}$prm]
    set p [dict get $pl params]
    set top [dict get $p name]
    file mkdir $dir
    cd $dir
    foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
    # the bitcell masters (one per bank with mux > 1), copied so that this
    # run cannot change the originals, and renamed for the variant: the
    # bitcell flow draws rf_bitcell, rf_bitcell_w<b> (bitcell::wwl_master),
    # the block holds <name>_bitcell, <name>_bitcell_w<b> (rf::cell_master),
    # so that two variants whose cells differ never share a cell name
    set masters [lsort -unique [lmap c [dict get $pl cells] {lindex $c 4}]]
    for {set b 0} {$b < [dict get $p mux]} {incr b} {
        set m [rf::cell_master $top $b]
        if {$m ni $masters} continue
        set src [bitcell::wwl_master $b]
        if {![file exists [file join $bdir $src.mag]]} { error "no $src.mag in $bdir" }
        # a Magic cell is named by its file: the copy is the same cell under the variant's name
        file copy -force [file join $bdir $src.mag] [file join $dir $m.mag]
        load $m
    }
    load $top
    # origin = lower left corner of the boundary (the LEF's origin)
    lassign [dict get $pl bbox] bx0 by0 bx1 by1
    set rfmag::off [list [expr {-$bx0}] [expr {-$by0}]]
    rfmag::paint_shapes [dict get $pl shapes]
    lassign [bitcell::pitch {*}[dict get $p cell]] bw bh
    foreach c [dict get $pl cells] {
        lassign $c x y mx my m
        rfmag::mbox $x $y [expr {$x + $bw}] [expr {$y + $bh}]
        getcell $m
        if {$mx} { sideways }
        if {$my} { upsidedown }
        select clear
    }
    # a pin drawn more than once (VDD, VSS: one per stripe) is one port
    set i 0
    set idx {}
    foreach lb [dict get $pl labels] {
        lassign $lb text ly x0 y0 x1 y1
        rfmag::mbox $x0 $y0 $x1 $y1
        label $text c $ly
        if {![dict exists $idx $text]} { dict set idx $text [incr i] }
        port make [dict get $idx $text]
    }
    foreach lb [dict get $pl netlabels] {
        lassign $lb text ly x0 y0 x1 y1
        rfmag::mbox $x0 $y0 $x1 $y1
        label $text c $ly
    }
    # the boundary (prBoundary 189/4 in the GDS, the LEF's SIZE)
    rfmag::mbox $bx0 $by0 $bx1 $by1
    property FIXED_BBOX [box values]
    save $top
    set f [open plan.txt w]
    puts $f "bbox\t$bx0\t$by0\t$bx1\t$by1"
    puts $f "area_um2\t[expr {($bx1 - $bx0) * ($by1 - $by0)}]"
    close $f
    # the floor plan as rflay::plan placed it (rflay::floor), in the GDS's coordinates
    # (the boundary's lower left corner at the origin, as the LEF): the datasheet's picture
    set f [open floorplan.tsv w]
    puts $f "# $top: floor plan regions as cells/rf/layout.tcl placed them (rflay::floor), um, origin at the boundary's lower left"
    puts $f "key\tlabel\tx0\ty0\tx1\ty1"
    foreach r [dict get $pl floor] {
        lassign $r k lb x0 y0 x1 y1
        puts $f [join [list $k $lb {*}[lmap v [list [expr {$x0 - $bx0}] [expr {$y0 - $by0}] [expr {$x1 - $bx0}] [expr {$y1 - $by0}]] {format %.3f $v}]] \t]
    }
    close $f
    set f [open magic_drc.txt w]
    puts $f "$top\t[magutil::drc_count $top]"
    close $f
    load $top
    gds write $top.gds
    if {$ext ne "none"} {
        load $top
        extract style ngspice()
        extract all
        ext2spice lvs
        if {$ext in {lvs both}} { ext2spice -o $top.lvs.spice }
        if {$ext in {c both}} {
            ext2spice cthresh 0
            ext2spice -o $top.spice
        }
    }
}

if {[catch {rfmag::main} err]} {
    puts stderr "rf magic: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
