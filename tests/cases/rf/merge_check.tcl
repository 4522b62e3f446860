# tests/cases/rf/merge_check.tcl -- cells/rf/merge.tcl (the parallel-device
# merge of the extracted simulation netlist, called by cells/rf/flow.tcl publish):
#  1. tests/cases/rf/merge_cases.spice: the devices that must merge become
#     one with m = their number and the (m-weighted) mean areas, drain/source
#     areas exchanged for a member with D/S exchanged; other L, other gate,
#     source or bulk net, other type, other per-finger w or ng, a clipped
#     junction perimeter, partly given areas, another parameter value, and a
#     twin in another subcircuit stay; every other line is kept as it was
#  2. damaged copies (a device with 3 nets, a value that is no number, a
#     token that is no name=value, a .subckt without .ends, a .ends without
#     .subckt, an empty file, a missing file) and bad parameters of the
#     command line fail with a message naming the file or parameter, and
#     leave no output
#  3. the same circuit: tests/cases/rf/merge_driver.spice (NAND2 + inverter,
#     narrow fingers, D/S alternating) against its merged netlist, at tt, ss
#     and ff: DC output and supply currents over an input sweep and two
#     output sweeps (their ends are the off-state leakage), and a transient
#     (output waveform, supply charge). The merged driver agrees within 1e-6
#     of each current plus the model's own GMIN (1e-15 S per instance, not
#     scaled by m) of the removed instances at vdd, and within 1e-6 of vdd
#     and of the charge; the same fingers merged into one device of summed w
#     (the wrong merge in this kit) must differ by more than 1 %, so that the
#     comparison can tell another circuit. A merge that keeps a flipped
#     member's drain area on the source fails it thousands of times over.
# Writes build/rf/merge_check/. Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. cells rf merge.tcl]
source [file join $here .. .. .. tools sim.tcl]
set dir [file join $::cetaf_root build rf merge_check]
file delete -force $dir
file mkdir $dir
set fails {}
proc fail {msg} { lappend ::fails $msg; puts "merge_check: FAIL $msg" }

proc readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc writef {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

# device lines of a netlist: name -> {scope nets model params(dict lower-case)}
proc devices {path} {
    set out [dict create]; set scope ""
    foreach l [merge::logical [readf $path]] {
        set tok [regexp -all -inline {\S+} [lindex $l 1]]
        switch -glob -- [string tolower [lindex $tok 0]] {
            .subckt { set scope [lindex $tok 1] }
            .ends   { set scope "" }
            x* {
                if {[string match sg13_lv_* [lindex $tok 5]]} {
                    set p [dict create]
                    foreach a [lrange $tok 6 end] {
                        regexp {^([^=]+)=(.*)$} $a -> k v
                        dict set p [string tolower $k] [merge::num $v]
                    }
                    dict set out [lindex $tok 0] [list $scope [lrange $tok 1 4] [lindex $tok 5] $p]
                }
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- 1. cases
set in [file join $here merge_cases.spice]
set out [file join $dir cases.spice]
if {[catch {merge::netlist $in $out} r]} {
    fail "the crafted netlist did not merge: $r"
    set r {}
}
if {[file exists $out]} {
    puts "merge_check: [merge::summary $in $r]"
    set before [devices $in]; set after [devices $out]
    # expected: name -> same | gone | {m as ad ps pd} (as/ad/ps/pd "" = none given)
    set exp [dict create \
        XA1 {4 0.175e-12 0.11e-12 1.7e-6 1.225e-6} XA2 gone XA3 gone XA4 gone \
        XB1 same XC1 same XC2 same XC3 same XD1 same XE1 same XE2 same \
        XF1 {3 0.3e-12 0.2e-12 2e-6 1.5e-6} XF2 gone \
        XG1 same XG2 same \
        XH1 {2 "" "" "" ""} XH2 gone XH3 same \
        XK1 {2 0.1e-12 0.1e-12 1.2e-6 1.2e-6} XK2 gone XK3 same \
        XM1 {2 0.2e-12 0.1e-12 2e-6 1.2e-6} XM2 gone]
    if {[lsort [dict keys $before]] ne [lsort [dict keys $exp]]} {
        fail "the test's table does not list every device of $in"
    }
    dict for {name e} $exp {
        set has [dict exists $after $name]
        if {$e eq "gone"} {
            if {$has} { fail "$name must have been merged into its group's first device, it is still there" }
            continue
        }
        if {!$has} { fail "$name is missing from the merged netlist"; continue }
        lassign [dict get $before $name] s0 n0 m0 p0
        lassign [dict get $after $name] s1 n1 m1 p1
        if {$s0 ne $s1 || $n0 ne $n1 || $m0 ne $m1} { fail "$name: subcircuit, nets or model changed ($s0 $n0 $m0 -> $s1 $n1 $m1)" }
        if {$e eq "same"} {
            if {$p0 ne $p1} { fail "$name must stay as it was: '$p0' -> '$p1'" }
            continue
        }
        lassign $e m as ad ps pd
        if {![dict exists $p1 m] || [dict get $p1 m] != $m} { fail "$name: want m=$m, got '[expr {[dict exists $p1 m] ? [dict get $p1 m] : {none}}]'" }
        foreach k {w l ng} {
            set a [expr {[dict exists $p0 $k] ? [dict get $p0 $k] : ""}]
            set b [expr {[dict exists $p1 $k] ? [dict get $p1 $k] : ""}]
            if {$a ne $b} { fail "$name: $k changed ($a -> $b): the per-finger width must be kept" }
        }
        foreach k {as ad ps pd} want [list $as $ad $ps $pd] {
            if {$want eq ""} {
                if {[dict exists $p1 $k]} { fail "$name: $k given ([dict get $p1 $k]) where no member gave one" }
            } elseif {![dict exists $p1 $k] || abs([dict get $p1 $k] - $want) > 1e-9 * $want} {
                fail "$name: want $k=$want, got '[expr {[dict exists $p1 $k] ? [dict get $p1 $k] : {none}}]'"
            }
        }
    }
    # every other line as it was
    set keep0 [lmap l [split [readf $in] \n] { if {[regexp {^(X[A-Z]\d|\+)} $l]} continue; set l }]
    set keep1 [lmap l [split [readf $out] \n] { if {[regexp {^(X[A-Z]\d|\+)} $l]} continue; set l }]
    if {$keep0 ne $keep1} { fail "lines other than the devices changed" }
    if {[dict get $r before] != 23 || [dict get $r after] != 16} {
        fail "device lines [dict get $r before] -> [dict get $r after], want 23 -> 16"
    }
    if {[dict get $r flat] ne {merge_b 44 31}} {
        fail "devices to evaluate '[dict get $r flat]', want 'merge_b 44 31' (2 + 2 x 21 -> 1 + 2 x 15)"
    }
}

# ---------------------------------------------------------------- 2. damaged input, bad parameters
set good [readf $in]
set damage [dict create \
    nets    [list [string map {"XC1 y b VSS VSS" "XC1 y b VSS"} $good] "XC1 of sg13_lv_nmos has 3 nets"] \
    number  [list [string map {"w=0.42u" "w=0.4x2u"} $good] "w='0.4x2u' is not a number"] \
    token   [list [string map {"XD1 y a VSS VSS sg13_lv_pmos ad=0.1p" "XD1 y a VSS VSS sg13_lv_pmos ad=0.1p 7"} $good] "'7' is not name=number"] \
    noends  [list [string range $good 0 [string last ".ends" $good]-1] ".subckt merge_b has no .ends"] \
    extraends [list "$good.ends\n" ".ends without .subckt"] \
    empty   [list "" "is empty"]]
dict for {what d} $damage {
    lassign $d txt want
    set bad [file join $dir bad_$what.spice]
    writef $bad $txt
    set o [file join $dir bad_$what.out.spice]
    if {![catch {merge::netlist $bad $o} err]} {
        fail "damaged netlist ($what) was accepted"
    } elseif {[string first $want $err] < 0 || [string first $bad $err] < 0} {
        fail "damaged netlist ($what): message '$err' does not name the file and '$want'"
    } else {
        puts "merge_check: damaged ($what) refused: $err"
    }
    if {[llength [glob -nocomplain $o*]]} { fail "damaged netlist ($what) left output [glob -nocomplain $o*]" }
}
set missing [file join $dir no_such.spice]
if {![catch {merge::netlist $missing [file join $dir x.spice]} err] || [string first $missing $err] < 0} {
    fail "a missing netlist was not refused by name ($err)"
}
set tool [file join $here .. .. .. cells rf merge.tcl]
foreach {args want} [list \
        [list -in $in -out [file join $dir cli.spice] -model x] "unknown parameter '-model'" \
        [list -out [file join $dir cli.spice]]                   "-in and -out are required" \
        [list -in $in -out [file join $dir cli.spice] -models ""] "parameter -models is empty" \
        [list -in $in -out]                                       "-name value pairs"] {
    if {![catch {exec tclsh $tool {*}$args 2>@1} err] || [string first $want $err] < 0} {
        fail "merge.tcl $args: want an error '$want', got '$err'"
    }
    if {[file exists [file join $dir cli.spice]]} { fail "merge.tcl $args left output" }
}
if {[catch {exec tclsh $tool -in $in -out [file join $dir cli.spice]} msg] || ![string match "merge: *23 device lines -> 16*" $msg]} {
    fail "merge.tcl from the command line: '$msg'"
}

# ---------------------------------------------------------------- 3. the same circuit
# wrdata: pairs of columns (x y) per vector
proc cols {path n} {
    set rows {}
    foreach l [split [string trim [readf $path]] \n] {
        set v [regexp -all -inline {\S+} $l]
        if {[llength $v] != 2 * $n} { error "$path: a row of [llength $v] columns, want [expr {2 * $n}]" }
        set row {}
        for {set i 0} {$i < $n} {incr i} { lappend row [lindex $v [expr {2 * $i + 1}]] }
        lappend rows $row
    }
    if {![llength $rows]} { error "$path: no rows" }
    return $rows
}
# column b against column a -> {worst |b-a| / (1e-6 |a| + floor), worst |b-a| / |a|}
# (|a| at least 1e-6 of the sweep's largest, so that a zero crossing is not divided by 0)
proc worst {rows a b floor} {
    set big 0.0; set w 0.0; set rel 0.0
    foreach r $rows { set big [expr {max($big, abs([lindex $r $a]))}] }
    foreach r $rows {
        set x [lindex $r $a]; set y [lindex $r $b]
        set w [expr {max($w, abs($y - $x) / (1e-6 * abs($x) + $floor))}]
        set rel [expr {max($rel, abs($y - $x) / max(abs($x), 1e-6 * $big, 1e-30))}]
    }
    return [list $w $rel]
}
set drv [file join $here merge_driver.spice]
set dm [file join $dir drv_merged.spice]
if {[catch {merge::netlist $drv $dm} r]} {
    fail "the driver did not merge: $r"
} else {
    puts "merge_check: [merge::summary $drv $r]"
    if {[dict get $r before] != 16 || [dict get $r after] != 6} { fail "driver: [dict get $r before] -> [dict get $r after] devices, want 16 -> 6" }
    set removed [expr {[dict get $r before] - [dict get $r after]}]
    # the wrong merge, for contrast: one device of summed w (and summed areas), ng=1
    set wrong {}
    foreach line [split [readf $dm] \n] {
        if {[regexp {^(X\S+ \S+ \S+ \S+ \S+ \S+) w=(\S+)u l=(\S+) as=(\S+) ad=(\S+) ps=(\S+) pd=(\S+) m=(\d+)$} $line -> h w l as ad ps pd m]} {
            set line [format "%s w=%gu l=%s as=%g ad=%g ps=%g pd=%g" $h [expr {$w * $m}] $l \
                [expr {$as * $m}] [expr {$ad * $m}] [expr {$ps * $m}] [expr {$pd * $m}]]
        }
        lappend wrong $line
    }
    set dw [file join $dir drv_summedw.spice]
    writef $dw [string map {".subckt drv " ".subckt drv_w "} [join $wrong \n]]
    writef $dm [string map {".subckt drv " ".subckt drv_m "} [readf $dm]]
    foreach corner {tt ss ff} {
        set vdd [sim::vdd $corner]
        set d "* merge check: driver unmerged (1), merged (2), summed w (3); $corner\n"
        append d [sim::header $corner]
        append d ".include [file join $here merge_driver.spice]\n.include $dm\n.include $dw\n"
        # tolerances 1000 times tighter than the defaults (reltol 1e-7 and below
        # ends in 'timestep too small' and a DC sweep off by percents at pA)
        append d ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
        append d "Va a 0 DC 0 PULSE(0 $vdd 100p 30p 30p 700p 1.6n)\nVb b 0 $vdd\n"
        # outputs held by a source (DC sweeps) and free with a load (transient)
        # the held output: one source Vy, one 0 V ammeter per copy
        append d "Vy y 0 [expr {$vdd / 2}]\n"
        foreach k {1 2 3} s {drv drv_m drv_w} {
            append d "Vd$k vd$k 0 $vdd\nVy$k y y$k 0\nXd$k a b y$k vd$k 0 $s\n"
            append d "Ve$k ve$k 0 $vdd\nXe$k a b z$k ve$k 0 $s\nCz$k z$k 0 3f\n"
        }
        set step [expr {$vdd / 60.0}]
        append d ".control\n"
        append d "dc Va 0 $vdd $step\nwrdata $dir/$corner.dca.txt i(vd1) i(vd2) i(vd3) i(vy1) i(vy2) i(vy3)\n"
        append d "alter Va dc=0\ndc Vy 0 $vdd $step\n"
        append d "wrdata $dir/$corner.dcy0.txt i(vd1) i(vd2) i(vy1) i(vy2)\n"
        append d "alter Va dc=$vdd\ndc Vy 0 $vdd $step\n"
        append d "wrdata $dir/$corner.dcy1.txt i(vd1) i(vd2) i(vy1) i(vy2)\n"
        append d "alter Va dc=0\ntran 2p 1.6n\n"
        append d "wrdata $dir/$corner.tran.txt v(z1) v(z2) v(z3) i(ve1) i(ve2) i(ve3)\n"
        append d "quit\n.endc\n.end\n"
        set deck [file join $dir equiv_$corner.spice]
        writef $deck $d
        if {[catch {sim::run $deck} log]} { fail "$corner: equivalence deck failed: $log"; continue }
        if {[catch {
            # allowance per point: 1e-6 of the current, plus the model's own GMIN
            # (1e-15 S between drain and source of every instance, PSP103 `GMIN,
            # not scaled by m) of the instances the merge removed, at vdd
            set floor [expr {$removed * 1e-15 * $vdd}]
            set rows {}
            set ra [cols $dir/$corner.dca.txt 6]
            lappend rows "input sweep, supply current" [worst $ra 0 1 $floor] [worst $ra 0 2 $floor]
            lappend rows "input sweep, output current" [worst $ra 3 4 $floor] [worst $ra 3 5 $floor]
            foreach s {y0 y1} what {"output sweep (a=0), " "output sweep (a=vdd), "} {
                set ry [cols $dir/$corner.dc$s.txt 4]
                lappend rows "${what}supply current" [worst $ry 0 1 $floor] {}
                lappend rows "${what}output current" [worst $ry 2 3 $floor] {}
                # its end with the output at the rail the off side holds: off-state leakage
                set lk [lindex $ry [expr {$s eq "y0" ? 0 : "end"}]]
                puts [format "merge_check: %s off-state supply current (a = y = %s): unmerged %.6e A, merged %.6e A" \
                    $corner [expr {$s eq "y0" ? 0 : "vdd"}] [lindex $lk 0] [lindex $lk 1]]
            }
            set rt [cols $dir/$corner.tran.txt 6]
            set ts [lmap l [split [string trim [readf $dir/$corner.tran.txt]] \n] { lindex $l 0 }]
            set dv {0.0 0.0}; set q {0.0 0.0 0.0}; set tp ""; set rp ""
            foreach r $rt t $ts {
                set dv [list [expr {max([lindex $dv 0], abs([lindex $r 1] - [lindex $r 0]))}] \
                             [expr {max([lindex $dv 1], abs([lindex $r 2] - [lindex $r 0]))}]]
                if {$tp ne ""} {
                    set q [lmap qi $q i {3 4 5} { expr {$qi + ($t - $tp) * ([lindex $r $i] + [lindex $rp $i]) / 2} }]
                }
                set tp $t; set rp $r
            }
            # transient: the output waveform within 1e-6 vdd, the supply charge within 1e-6
            lappend rows "transient, output voltage" \
                [list [expr {[lindex $dv 0] / (1e-6 * $vdd)}] [expr {[lindex $dv 0] / $vdd}]] \
                [list "" [expr {[lindex $dv 1] / $vdd}]]
            set q0 [lindex $q 0]
            lappend rows "transient, supply charge" \
                [list [expr {abs([lindex $q 1] - $q0) / (1e-6 * abs($q0))}] [expr {abs([lindex $q 1] - $q0) / abs($q0)}]] \
                [list "" [expr {abs([lindex $q 2] - $q0) / abs($q0)}]]
            set wm 0.0; set ww 0.0
            foreach {what m w} $rows {
                set wm [expr {max($wm, [lindex $m 0])}]
                if {$w ne ""} { set ww [expr {max($ww, [lindex $w 1])}] }
                puts [format "merge_check: %s %-40s merged: %.2e of the allowance (%.1e relative)%s" $corner $what \
                    [lindex $m 0] [lindex $m 1] [expr {$w eq "" ? "" : [format "; summed w: %.1e relative" [lindex $w 1]]}]]
            }
            if {$wm > 1} { fail "$corner: the merged driver differs from the unmerged one by [format %.2f $wm] times the allowance" }
            if {$ww < 0.01} { fail "$corner: the summed-w driver differs by only [format %.1e $ww]: the comparison cannot tell another circuit" }
        } err]} { fail "$corner: the results of $deck could not be read: $err" }
    }
}

if {[llength $fails]} { puts "merge_check: FAIL, [llength $fails] failure(s)"; exit 1 }
puts "merge_check: pass (merge cases, damaged input and parameters refused, merged driver = unmerged at tt ss ff)"
