# benches/bitcell/lib.tcl -- helpers shared by the bitcell benches (one bench per
# file beside this one). Source it; it defines namespace bc.
#
#   bc::args argv              -> dict with -view (schematic|extracted), checked
#   bc::form                   -> short|full from $env(FORM)
#   bc::cellnet view           -> path of the rf_bitcell netlist of that view
#   bc::inst name net conns    -> "Xname ... rf_bitcell" line, pins mapped by name
#   bc::openloop net out       -> copy of the cell with the storage loop cut:
#                                 gates on Q/QB moved to new pins QI/QBI
#   bc::snm xs qs qbs          -> Seevinck rotated-coordinate hold SNM (V) from the
#                                 open-loop transfer curves Q(vin), QB(vin)
#   bc::wrdata path ncol       -> list of rows of numbers from an ngspice wrdata file
#   bc::overlap, bc::lobe_sizes, bc::smaller_lobe -> the extremes inside bc::snm
#   bc::stats values           -> {mu sigma}
#   bc::mu3s values            -> mu - 3 sigma (the Monte Carlo figure: lower tail)
#   bc::deck dir name text     -> writes dir/name.sp, runs it, returns the log
source [file join [file dirname [file normalize [info script]]] .. .. tools sim.tcl]
source [file join $::cetaf_root cells bitcell netlist.tcl]

namespace eval bc {
    variable views {schematic extracted}
    variable corners {tt ss ff sf fs sfc ffh}
}

proc bc::form {} {
    set f [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    if {$f ni {short full}} { error "parameter 'FORM' = '$f' not allowed (one of: short, full)" }
    return $f
}

# -corners: table corners (spec/corners.tsv) and, beyond the table, "<corner>@<T>":
# the corner's models and supply at another temperature (e.g. sf@-40, the coldest
# write corner). Only table corners are recorded for make spec; the others go to
# the bench's extra.tsv and the report.
proc bc::args {argv {extra {}}} {
    set o [param::merge [dict create -view schematic -corners $bc::corners -extra $extra] $argv]
    param::check $o {-view {oneof schematic extracted}}
    foreach c [concat [dict get $o -corners] [dict get $o -extra]] { bc::base $c }
    return $o
}

proc bc::base {corner} {
    lassign [split $corner @] b t
    if {$b ni $bc::corners} { error "parameter 'corner': '$b' not allowed (one of: $bc::corners)" }
    if {$t ne "" && (![string is double -strict $t] || $t < -55 || $t > 150)} {
        error "parameter 'corner': temperature '$t' in '$corner' out of range (allowed -55 .. 150)"
    }
    return $b
}

proc bc::in_table {corner} { return [expr {[string first @ $corner] < 0}] }
proc bc::vdd {corner} { return [sim::vdd [bc::base $corner]] }

proc bc::header {corner args} {
    set h [sim::header [bc::base $corner] {*}$args]
    set t [lindex [split $corner @] 1]
    if {$t ne ""} { regsub -line {^\.temp .*$} $h ".temp $t" h }
    return $h
}

# Extra (non-table) corner results: one tsv per bench and view, for the report.
proc bc::write_extra {bench view rows} {
    set p [file join [bc::builddir $bench $view] extra.tsv]
    set f [open $p.tmp w]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $p.tmp $p
}

proc bc::builddir {args} {
    set d [file join $::cetaf_root build bitcell {*}$args]
    file mkdir $d
    return $d
}

# The schematic view is generated here from params.tcl; the extracted view is
# written by the layout flow (cells/bitcell/extract.tcl via make bitcell-ext).
# dir: where the schematic netlist is written (default build/bitcell/sch; a check
# that runs beside the bitcell benches gives a folder of its own)
proc bc::cellnet {view {dir ""}} {
    switch -- $view {
        schematic {
            if {$dir eq ""} { set dir [bc::builddir sch] }
            return [bitcell::netlist [file join $dir rf_bitcell.spice]]
        }
        extracted {
            set p [file join $::cetaf_root build bitcell ext rf_bitcell.spice]
            if {![file exists $p]} {
                error "extracted netlist $p missing: run 'make bitcell-ext' first"
            }
            return $p
        }
    }
    error "parameter 'view' = '$view' not allowed (one of: schematic, extracted)"
}

# Logical lines of a SPICE file (continuations joined).
proc bc::lines {path} {
    set f [open $path]; set txt [read $f]; close $f
    set out {}
    foreach l [split $txt \n] {
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

proc bc::ports {net {cell rf_bitcell}} {
    foreach l [bc::lines $net] {
        if {[string tolower [lindex $l 0]] eq ".subckt" && [lindex $l 1] eq $cell} {
            return [lrange $l 2 end]
        }
    }
    error "no .subckt $cell in $net"
}

proc bc::inst {name net conns {cell rf_bitcell}} {
    set l "X$name"
    foreach p [bc::ports $net $cell] {
        set k [string toupper $p]
        if {![dict exists $conns $k]} { error "bc::inst: no connection for pin $p of $cell" }
        append l " " [dict get $conns $k]
    }
    return "$l $cell"
}

# Cut the storage loop: every transistor gate on Q goes to QI, on QB to QBI;
# Q, QB, QI, QBI become pins of rf_bitcell_open. Device lines are
# "X<name> d g s b sg13_lv_*" in both views (schematic and Magic ext2spice).
proc bc::openloop {net out} {
    set txt ""
    set found 0; set cut 0
    foreach l [bc::lines $net] {
        set w [string tolower [lindex $l 0]]
        if {$w eq ".subckt" && [lindex $l 1] eq "rf_bitcell"} {
            append txt ".subckt rf_bitcell_open [lrange $l 2 end] Q QB QI QBI\n"
            set found 1; continue
        }
        if {$w eq ".ends" && $found == 1} { append txt ".ends rf_bitcell_open\n"; set found 2; continue }
        if {$found == 1 && [string match x* $w] && [string match sg13_lv_* [lindex $l 5]]} {
            set g [string toupper [lindex $l 2]]
            if {$g eq "Q"}  { set l [lreplace $l 2 2 QI];  incr cut }
            if {$g eq "QB"} { set l [lreplace $l 2 2 QBI]; incr cut }
        }
        if {$found == 1} { append txt $l \n }
    }
    if {$found != 2} { error "bc::openloop: no complete .subckt rf_bitcell in $net" }
    # two inverters on each side plus the read-stack gate on Q
    if {$cut != 5} { error "bc::openloop: expected 5 gates on Q/QB in $net, found $cut (net names Q, QB missing?)" }
    set f [open $out.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $out.tmp $out
    return $out
}

proc bc::wrdata {path} {
    set f [open $path]; set txt [read $f]; close $f
    set rows {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || ![string is double -strict [lindex $l 0]]} continue
        lappend rows $l
    }
    return $rows
}

# Linear interpolation of y(x) at x0 on a list of {x y} pairs sorted by x.
proc bc::interp {pts x0} {
    set n [llength $pts]
    if {$x0 <= [lindex $pts 0 0]} { return "" }
    if {$x0 >= [lindex $pts end 0]} { return "" }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $pts $mid 0] <= $x0} { set lo $mid } else { set hi $mid }
    }
    lassign [lindex $pts $lo] x1 y1
    lassign [lindex $pts $hi] x2 y2
    if {$x2 == $x1} { return $y1 }
    return [expr {$y1 + ($y2 - $y1) * ($x0 - $x1) / ($x2 - $x1)}]
}

# Seevinck hold SNM. Inverter 1 gives Q = f1(vin) (input QBI), inverter 2 gives
# QB = f2(vin) (input QI). In the plane X = V(QB), Y = V(Q) the curves are
# A: (vin, f1) and B: (f2, vin). Rotate by 45 degrees: u = (X - Y)/sqrt2,
# v = (X + Y)/sqrt2. Both curves are single valued in u (falling curves).
# The largest square in a lobe has its diagonal along v, so the lobe's SNM is
# max|vA(u) - vB(u)| / sqrt2 over that lobe; the cell SNM is the smaller lobe.
proc bc::snm {xs qs qbs} {
    set s2 [expr {sqrt(2.0)}]
    set a {}; set b {}
    foreach x $xs q $qs qb $qbs {
        lappend a [list [expr {($x - $q) / $s2}] [expr {($x + $q) / $s2}]]
        lappend b [list [expr {($qb - $x) / $s2}] [expr {($qb + $x) / $s2}]]
    }
    set a [lsort -real -index 0 -unique $a]
    set b [lsort -real -index 0 -unique $b]
    lassign [bc::overlap [lindex $a 0 0] [lindex $a end 0] [lindex $b 0 0] [lindex $b end 0]] u0 u1
    set n 2000
    set ds {}
    for {set i 1} {$i < $n} {incr i} {
        set u [expr {$u0 + ($u1 - $u0) * $i / double($n)}]
        set va [bc::interp $a $u]; set vb [bc::interp $b $u]
        if {$va eq "" || $vb eq ""} continue
        lappend ds [expr {$va - $vb}]
    }
    lassign [bc::lobe_sizes $ds] dpos dneg
    return [expr {[bc::smaller_lobe $dpos $dneg] / $s2}]
}

# The u range both curves cover, a0..a1 and b0..b1: from the later start to the
# earlier end (outside it one curve has no value).
proc bc::overlap {a0 a1 b0 b1} {
    return [list [expr {max($a0, $b0)}] [expr {min($a1, $b1)}]]
}

# The two lobes of the butterfly from the differences d = vA(u) - vB(u): each
# lobe's size is its largest |d|, positive d in one lobe, negative in the other
# (0 for a lobe with no point: a monostable cell).
proc bc::lobe_sizes {ds} {
    set dpos 0.0; set dneg 0.0
    foreach d $ds {
        if {$d > $dpos} { set dpos $d }
        if {-$d > $dneg} { set dneg [expr {-$d}] }
    }
    return [list $dpos $dneg]
}

# The cell's SNM is that of its smaller lobe: noise flips the cell through the
# weaker side. A lobe that does not exist (monostable cell) gives SNM 0.
proc bc::smaller_lobe {pos neg} { return [expr {min($pos, $neg)}] }

proc bc::stats {vals} {
    set n [llength $vals]
    if {$n < 2} { error "bc::stats: need at least 2 values" }
    set s 0.0; foreach v $vals { set s [expr {$s + $v}] }
    set mu [expr {$s / $n}]
    set q 0.0; foreach v $vals { set q [expr {$q + ($v - $mu) ** 2}] }
    return [list $mu [expr {sqrt($q / ($n - 1))}]]
}

# The Monte Carlo figure of a margin (SNM, write margin: larger is better):
# mu - 3 sigma, the low tail, where the cells that fail are.
proc bc::mu3s {vals} {
    lassign [bc::stats $vals] mu sg
    return [expr {$mu - 3 * $sg}]
}

# The smallest sample of a margin (reported beside mu - 3 sigma).
proc bc::least {vals} { return [tcl::mathfunc::min {*}$vals] }

proc bc::deck {dir name text} {
    set p [file join $dir $name.sp]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return [sim::run $p]
}

# Supply row B1: every bench measures, in each deck, the voltage of the node its
# cell's VDD pin is on (vdd) after every analysis (bc::supply_ctl, tools/sim.tcl
# sim::supply_ctl) and records its least and its greatest value over the logs of
# the corner (two records: spec row B1 judges each).
proc bc::supply_ctl {} { return "[join [sim::supply_ctl vdd] \n]\n" }
proc bc::supply_recs {view corner logs src} {
    lassign [sim::supply_range $logs] lo hi
    return [list [list bitcell supply $view $corner $lo V "$src (least V(VDD pin) over the run)"] \
                 [list bitcell supply $view $corner $hi V "$src (greatest V(VDD pin) over the run)"]]
}

proc bc::measfile {bench view} {
    return [file join $::cetaf_root build spec meas bitcell.$bench.$view.tsv]
}

proc bc::fmt {x} { return [format %.4g $x] }
