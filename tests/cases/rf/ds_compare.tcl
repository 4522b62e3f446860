# tests/cases/rf/ds_compare.tcl -- every figure of a register-file datasheet that also
# appears in its Liberty files or in the spec report, against that source.
#
#   tclsh tests/cases/rf/ds_compare.tcl -name <variant> -ds FILE -form short|full
#        ?-views DIR|none? ?-report FILE? ?-out FILE?
#
#   -ds      the datasheet (build/rf/<name>/datasheet/<name>.md of a gate, or the committed
#            datasheets/<name>.md)
#   -form    the form the datasheet must come from (its "Run:" line, cells/rf/datasheet.tcl):
#            short (the gate's) or full (a committed one)
#   -views   the folder of the variant's Liberty files (default views/<name>); none: the
#            variant has no Liberty yet (its views are a listed unmet row, views-<name>-pending),
#            and the datasheet must print no Liberty figure
#   -report  the spec report of the variant (default build/spec/report-<name>.tsv)
#   -out     every comparison, one line each (default build/rf/<name>/ds_compare/<tail of -ds>.tsv)
#
# Tolerance: half a unit of the datasheet's last printed digit, the rounding of its print
# (e.g. 2.953 stands for a source figure in [2.9525, 2.9535]), nothing more. A figure the
# datasheet prints in another unit (fF from the Liberty's pF) is compared in the datasheet's
# unit. A difference outside it is printed with the two numbers and the tolerance.
#
# Compared with the Liberty (every corner of views/<name>/): the views section's table
# (CLK->DOUT at its point, over the table, DOUT transitions, the old word's hold (the file's
# header), setup and hold of every pin at every CLK slew against rise_ and fall_constraint,
# minimum period and CLK pulse widths, pin capacitances, leakage, the four energies), the
# CLK->DOUT tables entry by entry with their axes, the Liberty column of the table against the
# pattern test (the slower edge at CLK 0.03 ns, 0.01 pF, interpolated) and its difference in
# per cent, and the extracted view's timing table (period, pulse widths, setup/hold: required
# in the full form, compared when present in the short form).
# Compared with the spec report: the specification table row by row (measured value, limit,
# status; every row of the report must be there), the figures table (clock-to-out, bit
# errors, leakage per bit, write and read energy, per view and corner the report holds), the
# pattern-test column against the Liberty, the area per bit of the layout section. A full-form
# datasheet comes from other runs than the gate's short-form report: of the report it is held
# to the area per bit (the layout alone sets it); its pattern-run figures are held to its own
# specification table instead (the full form's report as it printed it).
#
# Exit 0: every figure agrees. Exit 1: a figure differs, or one that the source has is not
# in the datasheet (a missing section, "not measured" in the full form), or the datasheet is
# of the other form. Exit 2: could not judge: a file missing or unreadable, a line of a table
# the check reads that is garbled (cells that are not the numbers the row holds, a row cut
# short), a bad option.
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
source [file join $::cetaf_root tools liberty.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
namespace eval dc {
    variable C {}      ;# comparisons: {section figure corner datasheet source diff tol verdict}
    variable ds {}     ;# datasheet lines
    variable file ""
    variable corners {tt ss ff}
    # the datasheet's corner headings of the views section (cells/rf/datasheet_views.tcl)
    variable vlabel [dict create tt typ ss slow ff fast]
}

# could not judge: exit 2 with the reason
proc dc::cannot {why} {
    variable file
    puts "ds_compare: CANNOT JUDGE $file: $why"
    exit 2
}
proc dc::garbled {ln why} {
    variable ds
    dc::cannot "garbled line [expr {$ln + 1}] ($why): '[lindex $ds $ln]'"
}

# a printed number -> its value; anything else at a figure's place is a garbled line
proc dc::num {s ln} {
    set s [string trim $s]
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?$} $s]} { dc::garbled $ln "'$s' is not a number" }
    return $s
}
# "a / b / ..." -> the numbers (n of them when n > 0)
proc dc::nums {s sep ln {n 0}} {
    set p [lmap x [split [string map [list $sep \x01] $s] \x01] {string trim $x}]
    if {$n && [llength $p] != $n} { dc::garbled $ln "[llength $p] figures where $n belong" }
    return [lmap x $p {dc::num $x $ln}]
}
# the tolerance of a printed figure: half a unit of its last digit
proc dc::tol {s} {
    set d [expr {[regexp {\.([0-9]+)$} $s -> f] ? [string length $f] : 0}]
    return [expr {0.5 * 10.0 ** (-$d)}]
}
# one comparison: the datasheet's printed figure s against the source's value v
proc dc::cmp {sec fig corner s v src} {
    variable C
    if {![string is double -strict $v]} { dc::cannot "$src: '$v' is not a number ($fig, $corner)" }
    set t [dc::tol $s]
    set d [expr {$s - $v}]
    set ok [expr {abs($d) <= $t * (1 + 1e-9) + 1e-12}]
    lappend C [list $sec $fig $corner $s $v $d $t [expr {$ok ? "ok" : "DIFF"}] $src]
}
# a figure the source has and the datasheet does not print
proc dc::missing {sec fig corner v src} {
    variable C
    lappend C [list $sec $fig $corner "(not in the datasheet)" $v "" "" MISSING $src]
}

# ---- the datasheet ----------------------------------------------------------------------
# the lines of the section that starts with the heading (a '#' line beginning with head),
# up to the next heading of the same or a higher level -> {first last} line numbers, or {}
proc dc::section {head} {
    variable ds
    set lv [string length [lindex [regexp -inline {^#+} $head] 0]]
    set a -1
    set i 0
    foreach l $ds {
        if {$a < 0 && [string match "$head*" $l]} { set a $i
        } elseif {$a >= 0 && [regexp {^(#+) } $l -> h] && [string length $h] <= $lv} { return [list $a [expr {$i - 1}]] }
        incr i
    }
    return [expr {$a < 0 ? {} : [list $a [expr {[llength $ds] - 1}]]}]
}
# the first table at or after line a (up to line b): {ln cells} of its rows, the header
# first, the |---| line left out; n: the number of cells every row must have (else garbled)
proc dc::table {a b {n 0}} {
    variable ds
    set rows {}
    for {set i $a} {$i <= $b} {incr i} {
        set l [lindex $ds $i]
        if {[string index $l 0] ne "|"} { if {[llength $rows]} break; continue }
        if {[regexp {^\|(-+\|)+$} $l]} continue
        if {[string index $l end] ne "|"} { dc::garbled $i "a table row that does not end in '|'" }
        set cells [lmap c [lrange [split [string range $l 1 end-1] |] 0 end] {string trim $c}]
        if {$n && [llength $cells] != $n} { dc::garbled $i "[llength $cells] cells where the table has $n" }
        lappend rows [list $i $cells]
    }
    return $rows
}
# the first line at or after a matching the pattern (string match) -> its number, or -1
proc dc::find {a b pat} {
    variable ds
    for {set i $a} {$i <= $b} {incr i} { if {[string match $pat [lindex $ds $i]]} { return $i } }
    return -1
}

# ---- the Liberty ------------------------------------------------------------------------
# the figures of one corner's file -> dict
proc dc::libfig {n dir c} {
    set path [file join $dir [lv::file_name $n $c]]
    if {![file readable $path]} { dc::cannot "Liberty $path missing" }
    if {[catch {
        set f [open $path]; set txt [read $f]; close $f
        set L [lib::parse $path]
        set cell [lib::group $L cell $n]
        set d [dict create path $path leak [lib::attr $cell cell_leakage_power]]
        set t [lib::timing [lib::group $cell bus DOUT] CLK rising_edge]
        foreach tb {cell_rise cell_fall rise_transition fall_transition} { dict set d $tb [lib::table [lib::group $t $tb]] }
        foreach pin {WE RE WADDR RADDR DIN} {
            set g [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
            if {$g eq ""} { error "no pin or bus $pin" }
            dict set d cap_$pin [lib::attr $g capacitance]
            foreach k {setup hold} {
                set tg [lib::timing $g CLK ${k}_rising]
                foreach rf {rise fall} {
                    lassign [lib::table [lib::group $tg ${rf}_constraint]] i1 - rows
                    dict set d $k/$rf/$pin [lindex $rows 0]
                    dict set d $k/slews/$pin $i1
                }
            }
        }
        set clk [lib::group $cell pin CLK]
        dict set d cap_CLK [list [lib::attr $clk rise_capacitance] [lib::attr $clk fall_capacitance]]
        set d [dict merge $d [lib::clk_figures $clk]]
        foreach ip [lib::groups $clk internal_power] {
            dict set d "E [lib::_unq [lib::attr $ip when]]" [lindex [lib::table [lib::group $ip rise_power]] 2 0 0]
        }
        # the old word's hold, stated in the header
        if {[regexp {DOUT holds the old word for ([0-9.]+) ns} $txt -> h]} { dict set d hold $h }
    } err]} { dc::cannot "Liberty $path: $err" }
    return $d
}
proc dc::entry {tab i j} { return [lindex [lindex $tab 2] $i $j] }
proc dc::index {axis x} {
    set i 0
    foreach a $axis { if {abs($a - $x) < 1e-9} { return $i }; incr i }
    return -1
}

# ---- the spec report --------------------------------------------------------------------
# -> dict {parameter view corner} -> {value unit limit status id}
proc dc::report {path n} {
    if {![file readable $path]} { dc::cannot "spec report $path missing" }
    set R {}
    set rows [spec::read_tsv $path]
    if {[lindex $rows 0] ne {block parameter view corner value unit limit brief status id}} { dc::cannot "spec report $path: not the report's header" }
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != 10} { dc::cannot "spec report $path: line '[join $r \t]' is not 10 fields" }
        lassign $r b pa v c val u lim br st id
        if {$b ne $n} continue
        dict set R [list $pa $v $c] [list $val $u $lim $st $id]
    }
    if {![dict size $R]} { dc::cannot "spec report $path holds no row of $n" }
    return $R
}

# ---- the comparisons --------------------------------------------------------------------
proc dc::views_table {n F} {
    variable corners; variable vlabel
    set sec "views table"
    set s [dc::section "### Timing, power and pins per corner"]
    if {![llength $s]} {
        dc::missing $sec "the table of timing, power and pins per corner" all "" Liberty
        return
    }
    set T [dc::table {*}$s 4]
    if {![llength $T]} { dc::missing $sec "the table of timing, power and pins per corner" all "" Liberty; return }
    lassign [lindex $T 0] hl hc
    foreach c $corners h [lrange $hc 1 end] {
        if {![string match "[dict get $vlabel $c] *" $h]} { dc::garbled $hl "column '$h' where the $c corner ([dict get $vlabel $c] ...) belongs" }
    }
    set rows {}
    foreach r [lrange $T 1 end] { lassign $r ln cells; dict set rows [lindex $cells 0] [list $ln [lrange $cells 1 end]] }
    # the row of a label (exact, or a pattern with {*}) -> {ln cells} or {}
    set pick {{rows lab} {
        foreach k [dict keys $rows] { if {[string match $lab $k]} { return [list $k {*}[dict get $rows $k]] } }
        return {}
    }}
    set tt [dict get $F tt]
    # CLK->DOUT at the table's point: the point is in the label
    set r [apply $pick $rows "CLK->DOUT rise / fall (ns, CLK * ns, * pF)"]
    set pt {}
    if {![llength $r]} {
        dc::missing $sec "CLK->DOUT rise / fall at the middle point" all "" Liberty
    } else {
        lassign $r lab ln cells
        if {![regexp {CLK (\S+) ns, (\S+) pF} $lab -> ps pl] || ![string is double -strict $ps] || ![string is double -strict $pl]} { dc::garbled $ln "no CLK slew and load in the label" }
        lassign [dict get $tt cell_rise] i1 i2
        set si [dc::index $i1 $ps]; set li [dc::index $i2 $pl]
        if {$si < 0 || $li < 0} { dc::garbled $ln "CLK $ps ns, $pl pF is not a point of the Liberty's tables" }
        set pt [list $si $li]
        foreach c $corners cell $cells {
            lassign [dc::nums $cell / $ln 2] a b
            dc::cmp $sec "CLK->DOUT rise (CLK $ps ns, $pl pF)" $c $a [dc::entry [dict get $F $c cell_rise] $si $li] "Liberty cell_rise"
            dc::cmp $sec "CLK->DOUT fall (CLK $ps ns, $pl pF)" $c $b [dc::entry [dict get $F $c cell_fall] $si $li] "Liberty cell_fall"
        }
    }
    set r [apply $pick $rows "CLK->DOUT over the table, rise (ns)"]
    if {![llength $r]} { dc::missing $sec "CLK->DOUT over the table" all "" Liberty } else {
        lassign $r - ln cells
        foreach c $corners cell $cells {
            lassign [dc::nums $cell .. $ln 2] a b
            set all [concat {*}[lindex [dict get $F $c cell_rise] 2]]
            dc::cmp $sec "CLK->DOUT rise, least entry" $c $a [tcl::mathfunc::min {*}$all] "Liberty cell_rise"
            dc::cmp $sec "CLK->DOUT rise, greatest entry" $c $b [tcl::mathfunc::max {*}$all] "Liberty cell_rise"
        }
    }
    set r [apply $pick $rows "DOUT transition rise / fall (ns, same point)"]
    if {![llength $r] || ![llength $pt]} { dc::missing $sec "DOUT transition at the middle point" all "" Liberty } else {
        lassign $r - ln cells
        lassign $pt si li
        foreach c $corners cell $cells {
            lassign [dc::nums $cell / $ln 2] a b
            dc::cmp $sec "DOUT rise_transition" $c $a [dc::entry [dict get $F $c rise_transition] $si $li] "Liberty rise_transition"
            dc::cmp $sec "DOUT fall_transition" $c $b [dc::entry [dict get $F $c fall_transition] $si $li] "Liberty fall_transition"
        }
    }
    set r [apply $pick $rows "DOUT keeps the old word for (ns, 10 % departure)"]
    foreach c $corners {
        if {![dict exists $F $c hold]} continue
        if {![llength $r]} { dc::missing $sec "DOUT keeps the old word" $c [dict get $F $c hold] "Liberty header"; continue }
        lassign $r - ln cells
        set cell [lindex $cells [lsearch $corners $c]]
        if {$cell eq "not measured"} {
            # the short form does not run the characterisation's reference (build/rf/<name>/liberty)
            if {$::dc::form eq "full"} { dc::missing $sec "DOUT keeps the old word" $c [dict get $F $c hold] "Liberty header" }
            continue
        }
        dc::cmp $sec "DOUT keeps the old word" $c [dc::num $cell $ln] [dict get $F $c hold] "Liberty header"
    }
    foreach pin {WADDR DIN WE RADDR RE} {
        foreach k {setup hold} {
            set r [apply $pick $rows "$pin $k (ns, CLK * ns)"]
            if {![llength $r]} { dc::missing $sec "$pin $k" all "" Liberty; continue }
            lassign $r lab ln cells
            if {![regexp {CLK (.*) ns\)$} $lab -> sl]} { dc::garbled $ln "no CLK slews in the label" }
            set sl [dc::nums $sl / $ln]
            set ax [dict get $tt $k/slews/$pin]
            if {[llength $sl] != [llength $ax]} { dc::garbled $ln "[llength $sl] CLK slews in the label, the Liberty has [llength $ax]" }
            foreach a $sl x $ax { if {abs($a - $x) > 1e-9} { dc::garbled $ln "CLK slews [join $sl { / }] in the label, the Liberty's are [join $ax { / }]" } }
            foreach c $corners cell $cells {
                set v [dc::nums $cell / $ln [llength $ax]]
                foreach a $v x $sl i [lsearch -all $v *] {
                    foreach rf {rise fall} {
                        dc::cmp $sec "$pin $k (CLK $x ns, ${rf}_constraint)" $c $a [lindex [dict get $F $c $k/$rf/$pin] $i] "Liberty ${k}_rising ${rf}_constraint"
                    }
                }
            }
        }
    }
    foreach {k lab} {period "minimum period (ns, 50 % duty)" mpwh "minimum CLK high (ns)" mpwl "minimum CLK low (ns)"} {
        set r [apply $pick $rows $lab]
        if {![llength $r]} { dc::missing $sec $lab all "" Liberty; continue }
        lassign $r - ln cells
        foreach c $corners cell $cells { dc::cmp $sec [string trim [lindex [split $lab (] 0]] $c [dc::num $cell $ln] [dict get $F $c $k] "Liberty CLK $k" }
    }
    set r [apply $pick $rows "CLK capacitance rise / fall (fF)"]
    if {![llength $r]} { dc::missing $sec "CLK capacitance" all "" Liberty } else {
        lassign $r - ln cells
        foreach c $corners cell $cells {
            lassign [dc::nums $cell / $ln 2] a b
            lassign [dict get $F $c cap_CLK] cr cf
            dc::cmp $sec "CLK rise_capacitance (fF)" $c $a [expr {$cr * 1e3}] "Liberty (pF x 1000)"
            dc::cmp $sec "CLK fall_capacitance (fF)" $c $b [expr {$cf * 1e3}] "Liberty (pF x 1000)"
        }
    }
    foreach pin {WE RE WADDR RADDR DIN} {
        set r [apply $pick $rows "$pin capacitance (fF, largest bit)"]
        if {![llength $r]} { dc::missing $sec "$pin capacitance" all "" Liberty; continue }
        lassign $r - ln cells
        foreach c $corners cell $cells { dc::cmp $sec "$pin capacitance (fF)" $c [dc::num $cell $ln] [expr {[dict get $F $c cap_$pin] * 1e3}] "Liberty (pF x 1000)" }
    }
    set r [apply $pick $rows "standby leakage (nW; block)"]
    if {![llength $r]} { dc::missing $sec "standby leakage" all "" Liberty } else {
        lassign $r - ln cells
        foreach c $corners cell $cells { dc::cmp $sec "standby leakage (nW)" $c [dc::num $cell $ln] [dict get $F $c leak] "Liberty cell_leakage_power" }
    }
    foreach {w lab} {"WE & !RE" "energy of a write cycle (pJ)" "!WE & RE" "energy of a read cycle (pJ)" \
                     "WE & RE" "energy of a read + write cycle (pJ)" "!WE & !RE" "energy of an idle clock cycle (pJ)"} {
        set r [apply $pick $rows $lab]
        if {![llength $r]} { dc::missing $sec $lab all "" Liberty; continue }
        lassign $r - ln cells
        foreach c $corners cell $cells {
            if {![dict exists $F $c "E $w"]} { dc::cannot "Liberty of $c has no internal_power when \"$w\"" }
            dc::cmp $sec [string trim [lindex [split $lab (] 0]] $c [dc::num $cell $ln] [dict get $F $c "E $w"] "Liberty internal_power ($w)"
        }
    }
}

# the CLK->DOUT tables, entry by entry with their axes
proc dc::cq_tables {F} {
    variable corners; variable vlabel
    set sec "CLK->DOUT tables"
    set s [dc::section "### CLK->DOUT, rise / fall (ns)"]
    if {![llength $s]} { dc::missing $sec "the CLK->DOUT tables" all "" Liberty; return }
    lassign $s a b
    foreach c $corners {
        set h [dc::find $a $b "\\*\\*[dict get $vlabel $c] *"]
        if {$h < 0} { dc::missing $sec "the CLK->DOUT table" $c "" Liberty; continue }
        lassign [dict get $F $c cell_rise] i1 i2
        set T [dc::table $h $b [expr {[llength $i2] + 1}]]
        lassign [lindex $T 0] hl hc
        set ld [dc::nums [join [lrange $hc 1 end] /] / $hl [llength $i2]]
        foreach x $ld y $i2 { if {abs($x - $y) > 1e-9} { dc::garbled $hl "loads [join $ld { / }], the Liberty's are [join $i2 { / }]" } }
        if {[llength $T] != [llength $i1] + 1} { dc::missing $sec "CLK->DOUT table rows" $c "[llength $i1] slews" Liberty; continue }
        set i 0
        foreach r [lrange $T 1 end] s $i1 {
            lassign $r ln cells
            if {abs([dc::num [lindex $cells 0] $ln] - $s) > 1e-9} { dc::garbled $ln "CLK slew [lindex $cells 0], the Liberty's is $s" }
            set j 0
            foreach cell [lrange $cells 1 end] l $i2 {
                lassign [dc::nums $cell / $ln 2] x y
                dc::cmp $sec "cell_rise CLK $s ns, $l pF" $c $x [dc::entry [dict get $F $c cell_rise] $i $j] "Liberty cell_rise"
                dc::cmp $sec "cell_fall CLK $s ns, $l pF" $c $y [dc::entry [dict get $F $c cell_fall] $i $j] "Liberty cell_fall"
                incr j
            }
            incr i
        }
    }
}

# the table of the Liberty against the pattern test: its Liberty column (the slower edge at
# CLK 0.03 ns, 0.01 pF, interpolated), its pattern-test column (R2, extracted), the difference
proc dc::bench_table {F ref} {
    variable corners
    set sec "Liberty against the pattern test"
    set s [dc::section "### Liberty against the transient benches"]
    if {![llength $s]} { dc::missing $sec "the table against the pattern test" all "" Liberty; return }
    set T [dc::table {*}$s 4]
    set seen {}
    foreach r [lrange $T 1 end] {
        lassign $r ln cells
        lassign $cells c tv lv pc
        if {$c ni $corners} { dc::garbled $ln "corner '$c'" }
        dict set seen $c 1
        set lib [expr {max([lib::lookup [dict get $F $c cell_rise] 0.03 0.01], [lib::lookup [dict get $F $c cell_fall] 0.03 0.01])}]
        dc::cmp $sec "Liberty's slower edge at CLK 0.03 ns, 0.01 pF" $c [dc::num $lv $ln] $lib "Liberty (interpolated)"
        if {[string match "not run*" $tv]} continue
        if {![regexp {^(\S+)} $tv -> t]} { dc::garbled $ln "no pattern-test figure" }
        set t [dc::num $t $ln]
        set k [list clk_to_out extracted $c]
        if {[dict exists $ref $k]} {
            lassign [dict get $ref $k] tvv tsrc
            if {$tvv eq "missing"} { dc::missing $sec "pattern test clock-to-out" $c missing $tsrc; continue }
            dc::cmp $sec "pattern test clock-to-out" $c $t $tvv $tsrc
            if {![regexp {^([-+][0-9.]+) %$} $pc -> p]} { dc::garbled $ln "'$pc' is not a difference in per cent" }
            dc::cmp $sec "Liberty - test (%)" $c $p [expr {($lib - $tvv) / $tvv * 100}] "Liberty and $tsrc"
        }
    }
    foreach c $corners { if {![dict exists $seen $c]} { dc::missing $sec "the row against the pattern test" $c "" Liberty } }
}

# the extracted view's timing table (## Timing, **extracted view**): from the
# characterisation whose figures the Liberty holds
proc dc::ext_timing {F} {
    variable corners
    set sec "extracted view timing"
    set s [dc::section "## Timing"]
    set h [expr {[llength $s] ? [dc::find {*}$s {\*\*extracted view\*\**}] : -1}]
    if {$h < 0} {
        if {$::dc::form eq "full"} { dc::missing $sec "the extracted view's timing table" all "" Liberty }
        return
    }
    set T [dc::table $h [lindex $s 1] 4]
    set rows {}
    foreach r [lrange $T 1 end] { lassign $r ln cells; dict set rows [lindex $cells 0] [list $ln [lrange $cells 1 end]] }
    foreach {k lab} {period "minimum clock period" mpwh "minimum CLK high" mpwl "minimum CLK low"} {
        if {![dict exists $rows $lab]} { dc::missing $sec $lab all "" Liberty; continue }
        lassign [dict get $rows $lab] ln cells
        foreach c $corners cell $cells { dc::cmp $sec $lab $c [dc::num $cell $ln] [dict get $F $c $k] "Liberty CLK $k" }
    }
    foreach pin {WADDR DIN WE RADDR RE} {
        foreach k {setup hold} {
            set lab "$pin $k"
            set v0 [dict get $F tt $k/rise/$pin]
            if {![dict exists $rows $lab]} { dc::missing $sec $lab all "" Liberty; continue }
            lassign [dict get $rows $lab] ln cells
            foreach c $corners cell $cells {
                set v [dc::nums $cell / $ln]
                set ax [dict get $F $c $k/slews/$pin]
                if {[llength $v] != [llength $ax]} {
                    dc::missing $sec "$lab ([llength $v] figures printed, the Liberty has [llength $ax] CLK slews)" $c [join [dict get $F $c $k/rise/$pin] " / "] Liberty
                    continue
                }
                foreach a $v x $ax i [lsearch -all $v *] {
                    dc::cmp $sec "$lab (CLK $x ns)" $c $a [lindex [dict get $F $c $k/rise/$pin] $i] "Liberty ${k}_rising rise_constraint"
                }
            }
        }
    }
}

# the figures table (pattern runs) against the reference ref: {parameter view corner} -> {value ...}
proc dc::figures {ref refname} {
    set sec "figures per corner"
    set s [dc::section "## Figures per corner"]
    if {![llength $s]} { dc::missing $sec "the table" all "" $refname; return }
    set T [dc::table {*}$s 6]
    lassign [lindex $T 0] hl hc
    set cs {}
    foreach h [lrange $hc 2 end] { lappend cs [lindex $h 0] }
    if {$cs ne {tt ss ff ffh}} { dc::garbled $hl "corners [join $cs {, }] where tt, ss, ff, ffh belong" }
    set rows {}
    foreach r [lrange $T 1 end] { lassign $r ln cells; dict set rows [lrange $cells 0 1] [list $ln [lrange $cells 2 end]] }
    foreach {lab pa} {"read clock-to-out, worst bit and word (ns)" clk_to_out "pattern bit errors" pattern_bit_errors \
                      "standby leakage per bit (pA, block / bits)" leakage_per_bit "energy per write cycle (fJ)" write_energy \
                      "energy per read cycle (fJ)" read_energy} {
        foreach v {schematic extracted} {
            set want [lmap c $cs {expr {[dict exists $ref [list $pa $v $c]] ? $c : [continue]}}]
            if {![llength $want]} continue
            if {![dict exists $rows [list $lab $v]]} { foreach c $want { dc::missing $sec "$lab, $v" $c [lindex [dict get $ref [list $pa $v $c]] 0] $refname }; continue }
            lassign [dict get $rows [list $lab $v]] ln cells
            foreach c $want {
                set cell [lindex $cells [lsearch $cs $c]]
                lassign [dict get $ref [list $pa $v $c]] rv rsrc
                if {$cell eq "not measured" || $rv eq "missing"} {
                    if {!($cell eq "not measured" && $rv eq "missing")} { dc::missing $sec "$lab, $v" $c $rv $refname }
                    continue
                }
                dc::cmp $sec "$lab, $v" $c [dc::num $cell $ln] $rv $rsrc
            }
        }
    }
}

# the datasheet's specification table -> dict {parameter view corner} -> {value unit limit status id ln}
proc dc::spec_table {} {
    set s [dc::section "## Specification rows"]
    if {![llength $s]} { return {} }
    set T [dc::table {*}$s 8]
    set S {}
    foreach r [lrange $T 1 end] {
        lassign $r ln cells
        lassign $cells id pa v c meas lim br st
        if {$meas eq "missing"} { set val missing; set u ""
        } elseif {[regexp {^(\S+) (\S+)$} $meas -> val u]} { set val [dc::num $val $ln]
        } else { dc::garbled $ln "measured '$meas' is not a figure and its unit" }
        dict set S [list $pa $v $c] [list $val $u $lim $st $id $ln "the datasheet's specification table"]
    }
    return $S
}
# the specification table against the report (rows of the parameters ps, or every row)
proc dc::spec_rows {S R ps} {
    variable C
    set sec "specification rows"
    dict for {k rv} $R {
        lassign $k pa v c
        if {[llength $ps] && $pa ni $ps} continue
        lassign $rv val u lim st id
        set fig "$id $pa $v"
        if {![dict exists $S $k]} { dc::missing $sec $fig $c $val "spec report"; continue }
        lassign [dict get $S $k] dv du dlim dst did
        if {$val eq "missing" || $dv eq "missing"} {
            if {$val ne $dv} { dc::missing $sec $fig $c $val "spec report" }
        } else {
            dc::cmp $sec $fig $c $dv $val "spec report"
        }
        foreach {what a b} [list status $dst $st limit $dlim $lim unit $du $u] {
            if {$val eq "missing" && $what eq "unit"} continue
            lappend C [list $sec "$fig ($what)" $c $a $b "" "" [expr {$a eq $b ? "ok" : "DIFF"}] "spec report"]
        }
    }
}
proc dc::area {R} {
    set sec "layout"
    set k [list area_per_bit extracted -]
    if {![dict exists $R $k]} return
    set s [dc::section "## Layout"]
    set h [expr {[llength $s] ? [dc::find {*}$s {*um2 per bit\*\**}] : -1}]
    if {$h < 0} {
        # no layout in the run that made the datasheet, nor in the report's: nothing to hold
        if {[lindex [dict get $R $k] 0] ne "missing"} { dc::missing $sec "area per bit" - [lindex [dict get $R $k] 0] "spec report" }
        return
    }
    if {![regexp {\*\*([0-9.]+) um2 per bit\*\*} [lindex $::dc::ds $h] -> a]} { dc::garbled $h "no area per bit" }
    dc::cmp $sec "area per bit (um2)" - [dc::num $a $h] [lindex [dict get $R $k] 0] "spec report"
}

proc dc::main {argv} {
    variable ds; variable file; variable C; variable corners
    if {[catch {param::merge [dict create -name "" -ds "" -form "" -views "" -report "" -out ""] $argv} o]} { dc::cannot $o }
    set n [dict get $o -name]
    set file [dict get $o -ds]
    if {![regexp {^rf[0-9]+x[0-9]+(m[0-9]+)?(d[0-9]+)?$} $n]} { dc::cannot "option -name '$n' is not a variant name (rf<words>x<bits>\[m<mux>\]\[d<drive>\])" }
    if {[dict get $o -form] ni {short full}} { dc::cannot "option -form '[dict get $o -form]' not allowed (short or full)" }
    set ::dc::form [dict get $o -form]
    if {$file eq ""} { dc::cannot "option -ds missing (the datasheet)" }
    if {![file readable $file]} { dc::cannot "datasheet $file missing" }
    set f [open $file]; fconfigure $f -encoding utf-8; set ds [split [read $f] \n]; close $f
    if {![string match "# $n: *" [lindex $ds 0]]} { dc::garbled 0 "not the title of $n's datasheet" }
    set views [dict get $o -views]
    if {$views eq ""} { set views [file join $::cetaf_root views $n] }
    set rep [dict get $o -report]
    if {$rep eq ""} { set rep [file join $::cetaf_root build spec report-$n.tsv] }
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $::cetaf_root build rf $n ds_compare [file tail $file].tsv] }
    set R [dc::report $rep $n]
    # the run line: the form
    set rl [dc::find 0 [expr {[llength $ds] - 1}] "Run: *"]
    if {$rl < 0} {
        lappend C [list run "the run that made it (Run: line)" - "(none)" "FORM=$::dc::form" "" "" MISSING "option -form"]
    } elseif {![regexp {\(FORM=(short|full)\)} [lindex $ds $rl] -> fm]} {
        dc::garbled $rl "no (FORM=short|full)"
    } else {
        lappend C [list run "form" - $fm $::dc::form "" "" [expr {$fm eq $::dc::form ? "ok" : "DIFF"}] "-form"]
    }
    # the reference of the pattern-run figures: the report (short form), or the
    # datasheet's own specification table (full form: the gate's report is of the short form)
    set S [dc::spec_table]
    if {$::dc::form eq "short"} {
        dc::spec_rows $S $R {}
        set ref [dict map {k v} $R { list [lindex $v 0] "spec report" }]
        set refname "spec report"
    } else {
        dc::spec_rows $S $R {area_per_bit}
        set ref [dict map {k v} $S { list [lindex $v 0] "the datasheet's specification table" }]
        set refname "the datasheet's specification table"
    }
    dc::figures $ref $refname
    dc::area $R
    if {$views eq "none"} {
        # no Liberty: the datasheet must say so, and print none of its figures
        set s [dc::section "## Views: Liberty per corner"]
        set ok [expr {![llength $s] || [dc::find {*}$s {\*Not characterised*}] >= 0}]
        if {$ok && [llength $s] && [llength [dc::section "### Timing, power and pins per corner"]]} { set ok 0 }
        lappend C [list views "Liberty figures printed without a Liberty" all [expr {$ok ? "none" : "some"}] none "" "" [expr {$ok ? "ok" : "DIFF"}] "-views none"]
    } else {
        set F {}
        foreach c $corners { dict set F $c [dc::libfig $n $views $c] }
        dc::views_table $n $F
        dc::cq_tables $F
        dc::bench_table $F $ref
        dc::ext_timing $F
    }
    # the record, and the verdict
    file mkdir [file dirname $out]
    set fo [open $out.tmp w]
    puts $fo [join {section figure corner datasheet source difference tolerance verdict source_name} \t]
    foreach r $C { puts $fo [join $r \t] }
    close $fo
    file rename -force $out.tmp $out
    set bad [lsearch -all -inline -not -index 7 $C ok]
    set nf [llength $C]
    foreach r $bad {
        lassign $r sec fig c s v d t vd src
        if {$vd eq "MISSING"} {
            puts "MISSING  $sec | $fig | $c: [expr {$v eq "" ? "the $src has it" : "$v ($src)"}], the datasheet does not print it"
        } elseif {$d eq ""} {
            puts "DIFF     $sec | $fig | $c: datasheet '$s', $src '$v'"
        } else {
            puts [format "DIFF     %s | %s | %s: datasheet %s, %s %s, difference %+.6g (tolerance %g)" $sec $fig $c $s $src $v $d $t]
        }
    }
    set secs [lsort -unique [lmap r $C {lindex $r 0}]]
    puts "ds_compare: $n, [file tail $file] (FORM=$::dc::form) against [expr {$views eq "none" ? "no Liberty" : $views}] and [file tail $rep]: [join [lmap s $secs {format "%s %d" $s [llength [lsearch -all -index 0 $C $s]]}] {, }] figures (record $out)"
    if {[llength $bad]} {
        set names [lmap r [lrange $bad 0 4] {format "%s %s" [lindex $r 1] [lindex $r 2]}]
        puts "ds_compare: FAIL $n [file tail $file]: [llength $bad] of $nf figures differ: [join $names {; }][expr {[llength $bad] > 5 ? "; ..." : ""}]"
        exit 1
    }
    puts "ds_compare: PASS $n [file tail $file]: $nf figures agree (tolerance: half a unit of the last printed digit)"
    exit 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "ds_compare.tcl"} {
    if {[catch {dc::main $::argv} err]} { puts "ds_compare: CANNOT JUDGE: $err"; exit 2 }
}
