# cells/bitcell/magic.tcl -- draws rf_bitcell and its arrays in Magic from the
# geometry of layout.tcl. Runs inside Magic (batch):
#
#   magic -dnull -noconsole -rcfile $MAGICRC cells/bitcell/magic.tcl
#
# Environment:
#   BITCELL_DIR    work folder (build/bitcell/layout), Magic files go there
#   BITCELL_PARAMS "name value ..." overrides of params.tcl (optional)
#   BITCELL_ROWS, BITCELL_COLS   array size (default 4 x 4)
#   BITCELL_WWL    write-word-line tracks (1, 2, 4; default 1): for n > 1 the
#                  masters of banks 1 .. n-1 (rf_bitcell_w<k>, cells/bitcell/wwl.tcl)
#                  are drawn, DRC-counted, written as GDS and extracted for LVS
# Writes in BITCELL_DIR: rf_bitcell.gds, rf_bitcell_<R>x<C>.gds, the LVS netlists
# rf_bitcell.lvs.spice / rf_bitcell_<R>x<C>.lvs.spice, the extracted netlist with
# parasitic capacitance rf_bitcell.spice, and magic_drc.txt (Magic DRC counts).
source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join [file dirname [file normalize [info script]]] wwl.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools magic_util.tcl]

proc bitcell::env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc bitcell::u {x} { return [expr {int(round($x / 0.005))}] }

proc bitcell::mbox {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# Paint one cell from a geometry dict. Order: wells, diffusion, poly, gates,
# contacts, metals, vias (Magic's paint rules turn poly over diffusion into a
# gate, the explicit gate boxes come after and fix the channel).
proc bitcell::mag_cell {name g} {
    load $name
    set order {nwell ndiff pdiff psd nsd poly nmos pmos ndc pdc psc nsc pc metal1 metal2 metal3 via1 via2}
    foreach ly $order {
        foreach s [dict get $g shapes] {
            if {[lindex $s 0] ne $ly} continue
            bitcell::mbox {*}[lrange $s 1 4]
            paint $ly
        }
    }
    # a port's index is its place on the schematic's .subckt line (netlist.tcl), so that
    # the extracted .subckt line has the schematic's order (LVS checks it)
    regexp -line {^\.subckt rf_bitcell (.*)$} [bitcell::netlist_text] -> order
    foreach l [dict get $g labels] {
        lassign $l text ly x0 y0 x1 y1 isport
        bitcell::mbox $x0 $y0 $x1 $y1
        label $text c $ly
        if {$isport} {
            set i [lsearch -exact $order $text]
            if {$i < 0} { error "port $text of $name is not on the schematic's .subckt line ($order)" }
            port make [expr {$i + 1}]
        }
    }
    bitcell::mbox 0 0 [dict get $g w] [dict get $g h]
    save $name
}

# rows x cols array, columns mirrored in X on odd columns, rows mirrored in Y on
# odd rows.
# Pins: WBL<c> WBLB<c> RBL<c> (Metal2, bottom edge), WWL<r> RWL<r> (Metal3, left
# edge), VDD, VSS (Metal1, left edge of the first row's rails).
proc bitcell::mag_array {name cell g rows cols} {
    set w [dict get $g w]; set h [dict get $g h]
    load $name
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            bitcell::mbox [expr {$c * $w}] [expr {$r * $h}] [expr {($c + 1) * $w}] [expr {($r + 1) * $h}]
            getcell $cell
            if {$c % 2} { sideways }
            if {$r % 2} { upsidedown }
            select clear
        }
    }
    set pins [dict get $g pins]
    set i 0
    for {set c 0} {$c < $cols} {incr c} {
        foreach n {WBL WBLB RBL} {
            lassign [dict get $pins $n] ly x0 - x1 -
            if {$c % 2} { lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
            set x0 [expr {$x0 + $c * $w}]; set x1 [expr {$x1 + $c * $w}]
            bitcell::mbox $x0 0 $x1 0.2
            paint $ly
            label $n$c c $ly
            port make [incr i]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        foreach n {WWL RWL} {
            lassign [dict get $pins $n] ly - y0 - y1
            if {$r % 2} { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1 }
            set y0 [expr {$y0 + $r * $h}]; set y1 [expr {$y1 + $r * $h}]
            bitcell::mbox 0 $y0 0.3 $y1
            paint $ly
            label $n$r c $ly
            port make [incr i]
        }
    }
    # Supply straps left of column 0: the Metal1 rails of every row pair are
    # extended and tied by one vertical Metal2 line each (VSS outer, VDD inner),
    # so the tile does not rely on the substrate or a periphery to join them.
    set strapX [dict create VSS -0.95 VDD -0.50]
    dict for {n xs} $strapX {
        lassign [dict get $pins $n] - - y0 - y1
        bitcell::mbox $xs 0 [expr {$xs + 0.2}] [expr {$rows * $h}]
        paint metal2
        label $n c metal2
        port make [incr i]
        for {set r 0} {$r <= $rows} {incr r} {
            # rail of this kind at the row boundary r*h (bottom of row r or top of row r-1)
            set lo ""; set hi ""
            foreach rr [list [expr {$r - 1}] $r] {
                if {$rr < 0 || $rr >= $rows} continue
                set a $y0; set b $y1
                if {$rr % 2} { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] a b }
                set a [expr {$a + $rr * $h}]; set b [expr {$b + $rr * $h}]
                if {abs($a - $r * $h) > 1e-6 && abs($b - $r * $h) > 1e-6} continue
                set lo [expr {$lo eq "" ? $a : min($lo, $a)}]
                set hi [expr {$hi eq "" ? $b : max($hi, $b)}]
            }
            if {$lo eq ""} continue
            bitcell::mbox -1.0 $lo 0.3 $hi
            paint metal1
            set yc [expr {($lo + $hi) / 2.0}]
            bitcell::mbox $xs [expr {$yc - 0.1}] [expr {$xs + 0.2}] [expr {$yc + 0.1}]
            paint via1
        }
    }
    save $name
}

proc bitcell::extract_lvs {name out} {
    load $name
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice -o $out
}

proc bitcell::extract_c {name out} {
    load $name
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out
}

proc bitcell::mag_main {} {
    set dir [file normalize [bitcell::env BITCELL_DIR build/bitcell/layout]]
    set rows [bitcell::env BITCELL_ROWS 4]
    set cols [bitcell::env BITCELL_COLS 4]
    set prm [bitcell::env BITCELL_PARAMS ""]
    file mkdir $dir
    cd $dir
    foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
    set g [bitcell::geom {*}$prm]
    bitcell::mag_cell rf_bitcell $g
    set arr rf_bitcell_${rows}x${cols}
    bitcell::mag_array $arr rf_bitcell $g $rows $cols
    # bank masters of a column-muxed block (access gates on another WWL track)
    set banks {}
    for {set k 1} {$k < [bitcell::env BITCELL_WWL 1]} {incr k} {
        lappend banks [bitcell::wwl_master $k]
        bitcell::mag_cell [lindex $banks end] [bitcell::wwl_geom $k {*}$prm]
    }
    catch {cellname delete (UNNAMED)}
    set f [open magic_drc.txt w]
    foreach c [concat rf_bitcell $arr $banks] { puts $f "$c\t[magutil::drc_count $c]" }
    close $f
    foreach c [concat rf_bitcell $arr $banks] {
        load $c
        gds write $c.gds
    }
    bitcell::extract_lvs rf_bitcell rf_bitcell.lvs.spice
    bitcell::extract_lvs $arr $arr.lvs.spice
    foreach c $banks { bitcell::extract_lvs $c $c.lvs.spice }
    bitcell::extract_c rf_bitcell rf_bitcell.spice
}

if {[catch {bitcell::mag_main} err]} {
    puts stderr "bitcell magic: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
