# cells/rf/merge.tcl -- the simulation netlist of an extracted view with its
# parallel transistors merged into one device each (fewer devices to evaluate),
# as extraction tools do for simulation. The LVS netlist is never touched.
#
#   tclsh cells/rf/merge.tcl -in extracted.spice -out merged.spice ?-models {sg13_lv_nmos sg13_lv_pmos}?
#   (or source it: merge::netlist IN OUT ?MODELS? -> dict of counts)
#
# Parallel: the same model, gate and bulk net, the same drain/source pair (in
# either order), the same l, w and ng and the same further parameters, within
# one .subckt (never across subcircuits). A group of N becomes one device with
# the multiplier m = N (the sum of their m): w, l and ng are kept, so the
# per-finger width is the drawn one (the kit's narrow-width effect, its
# w-dependent iginvlw and its cfrw/ng make a summed w or ng another circuit),
# and as/ad/ps/pd are the mean of the group (drain and source areas exchanged
# where a member's drain is the group's source). PSP 103 (SWJUNCAP=3, SWGEO=1)
# takes the junction of one device as AS, AD (bottom) and PS - WE, PD - WE
# (STI edge, clipped at 0) and WE (gate edge) and scales all currents and
# charges by m, so m copies of the mean give the summed junction exactly as
# long as no member's PS - WE or PD - WE hits the clip: a device with
# ps or pd (per finger) less than its per-finger w + 50 nm (WE <= w + 20 nm in
# this kit: WOT -10 nm nmos, +15 nm pmos) is kept as it is. A device whose
# areas are not all given (the kit's model then computes them itself) merges
# only with devices where none is given. The only other difference is the
# forward-bias limit VMAX of the junction current (IMAX), reached only far
# beyond any bias of a 1.2 V circuit.
# Every device line of the listed models must be a name, four nets, the model
# and name=number parameters (SPICE scale suffixes); anything else, an
# unreadable or empty file, a .subckt without .ends or a .ends without
# .subckt is an error naming the file and line, and no output is left.
# Counts: device lines before/after, and the devices to evaluate (every
# subcircuit instance expanded) of the top subcircuit(s) before/after.

namespace eval merge {
    # junction clip margin (m), see above
    variable guard 50e-9
}

# SPICE number with scale suffix -> double; "" if not a number
proc merge::num {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $s -> v u]} {
        return ""
    }
    set sc [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $u]]
    return [expr {double($v) * $sc}]
}

# key text of a number (the same value written differently: one key)
proc merge::k {v} { return [format %.12g $v] }

# logical lines of a SPICE text: list of {first-line-number text physical-lines}
proc merge::logical {txt} {
    set out {}
    set ln 0
    foreach line [split $txt \n] {
        incr ln
        if {[string index $line 0] eq "+" && [llength $out]} {
            lassign [lindex $out end] l0 t0 p0
            lset out end [list $l0 "$t0 [string range $line 1 end]" [concat $p0 [list $line]]]
        } else {
            lappend out [list $ln $line [list $line]]
        }
    }
    return $out
}

proc merge::netlist {in out {models {sg13_lv_nmos sg13_lv_pmos}}} {
    variable guard
    if {$in eq "" || $out eq ""} { error "merge: -in and -out are required" }
    if {![llength $models]} { error "merge: parameter -models is empty" }
    set models [lmap m $models { string tolower $m }]
    if {![file isfile $in] || ![file readable $in]} { error "merge: cannot read netlist '$in'" }
    set f [open $in]; set txt [read $f]; close $f
    if {[string trim $txt] eq ""} { error "merge: netlist '$in' is empty" }
    set lines [merge::logical $txt]

    # pass 1: parse; items: {raw physical-lines} or {dev index}
    set items {}; set devs {}
    set scope ""; set nsub 0
    set inst [dict create]   ;# scope -> list of instantiated subckt names
    set own [dict create]    ;# scope -> device lines of the listed models
    foreach l $lines {
        lassign $l ln t phys
        set tok [regexp -all -inline {\S+} $t]
        set t0 [string tolower [lindex $tok 0]]
        if {$t0 eq ".subckt"} {
            if {$scope ne ""} { error "merge: $in line $ln: .subckt inside .subckt $scope" }
            set scope [lindex $tok 1]
            if {$scope eq ""} { error "merge: $in line $ln: .subckt without a name" }
            if {[dict exists $own $scope]} { error "merge: $in line $ln: .subckt $scope defined twice" }
            dict set own $scope 0; dict set inst $scope {}
            incr nsub
        } elseif {$t0 eq ".ends"} {
            if {$scope eq ""} { error "merge: $in line $ln: .ends without .subckt" }
            set scope ""
        } elseif {[string match x* $t0]} {
            # nets up to the first name=value token; the token before it the model
            set eq [lsearch -glob $tok *=*]
            if {$eq < 0} { set eq [llength $tok] }
            set model [string tolower [lindex $tok $eq-1]]
            if {$model in $models} {
                if {$eq != 6} { error "merge: $in line $ln: device [lindex $tok 0] of $model has [expr {$eq - 2}] nets, want 4 (d g s b)" }
                set p [dict create]
                foreach a [lrange $tok 6 end] {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $a -> k v]} {
                        error "merge: $in line $ln: device [lindex $tok 0]: '$a' is not name=number"
                    }
                    set x [merge::num $v]
                    if {$x eq ""} { error "merge: $in line $ln: device [lindex $tok 0]: $k='$v' is not a number" }
                    set k [string tolower $k]
                    if {[dict exists $p $k]} { error "merge: $in line $ln: device [lindex $tok 0]: $k given twice" }
                    dict set p $k [list $v $x]
                }
                foreach k {w l} {
                    if {![dict exists $p $k] || [lindex [dict get $p $k] 1] <= 0} {
                        error "merge: $in line $ln: device [lindex $tok 0]: no positive $k"
                    }
                }
                foreach k {ng m} {
                    if {[dict exists $p $k] && [lindex [dict get $p $k] 1] <= 0} {
                        error "merge: $in line $ln: device [lindex $tok 0]: $k must be positive"
                    }
                }
                lappend devs [dict create ln $ln scope $scope name [lindex $tok 0] \
                    nets [lrange $tok 1 4] model [lindex $tok 5] p $p phys $phys]
                lappend items [list dev [expr {[llength $devs] - 1}]]
                if {$scope ne ""} { dict incr own $scope }
                continue
            }
            if {$scope ne "" && $eq >= 2} { dict lappend inst $scope [lindex $tok $eq-1] }
        }
        lappend items [list raw $phys]
    }
    if {$scope ne ""} { error "merge: $in: .subckt $scope has no .ends (truncated netlist?)" }
    if {!$nsub} { error "merge: $in: no .subckt (not an extracted netlist)" }
    if {![llength $devs]} { error "merge: $in: no device of [join $models {, }]" }

    # pass 2: groups
    set groups [dict create]   ;# key -> list of device indices
    set gkey {}                ;# device index -> key
    set i 0
    foreach d $devs {
        set p [dict get $d p]
        lassign [dict get $d nets] dn g sn b
        set w [lindex [dict get $p w] 1]; set l [lindex [dict get $p l] 1]
        set ng [expr {[dict exists $p ng] ? [lindex [dict get $p ng] 1] : 1.0}]
        set areas [lmap k {as ad ps pd} { expr {[dict exists $p $k] ? [lindex [dict get $p $k] 1] : 0.0} }]
        set given 0
        foreach x $areas {
            if {$x < 0} { error "merge: $in line [dict get $d ln]: device [dict get $d name]: negative area or perimeter" }
            if {$x > 0} { incr given }
        }
        set ok 1
        if {$given == 4} {
            set cls given
            lassign $areas as ad ps pd
            set wf [expr {$w / $ng}]
            if {$ps / $ng < $wf + $guard || $pd / $ng < $wf + $guard} { set ok 0 }
        } elseif {$given == 0} {
            set cls computed
        } else {
            set ok 0
        }
        set rest {}
        foreach k [lsort [dict keys $p]] {
            if {$k ni {w l ng m as ad ps pd}} { lappend rest $k [merge::k [lindex [dict get $p $k] 1]] }
        }
        if {$ok} {
            set key [list [dict get $d scope] [string tolower [dict get $d model]] $g $b \
                [lsort [list $dn $sn]] [merge::k $l] [merge::k $w] [merge::k $ng] $cls $rest]
        } else {
            set key [list single $i]
        }
        dict lappend groups $key $i
        lappend gkey $key
        incr i
    }

    # pass 3: write
    set outtxt {}
    set nmerged 0
    foreach it $items {
        lassign $it kind v
        if {$kind eq "raw"} { foreach pl $v { lappend outtxt $pl }; continue }
        set mem [dict get $groups [lindex $gkey $v]]
        if {[lindex $mem 0] != $v} continue     ;# merged into the group's first device
        if {[llength $mem] == 1} { foreach pl [dict get [lindex $devs $v] phys] { lappend outtxt $pl }; continue }
        incr nmerged
        set d0 [lindex $devs $v]
        lassign [dict get $d0 nets] dn0
        set mt 0.0; set sum {as 0.0 ad 0.0 ps 0.0 pd 0.0}
        foreach j $mem {
            set p [dict get [lindex $devs $j] p]
            set m [expr {[dict exists $p m] ? [lindex [dict get $p m] 1] : 1.0}]
            set mt [expr {$mt + $m}]
            set flip [expr {[lindex [dict get [lindex $devs $j] nets] 0] ne $dn0}]
            foreach k {as ad ps pd} {
                set kk [expr {$flip ? [string map {s d d s} $k] : $k}]
                if {[dict exists $p $kk]} { dict set sum $k [expr {[dict get $sum $k] + $m * [lindex [dict get $p $kk] 1]}] }
            }
        }
        set p0 [dict get $d0 p]
        set line "[dict get $d0 name] [join [dict get $d0 nets]] [dict get $d0 model]"
        foreach k [dict keys $p0] {
            if {$k in {as ad ps pd m}} continue
            append line " $k=[lindex [dict get $p0 $k] 0]"
        }
        if {[lindex $gkey $v 8] eq "given"} {
            foreach k {as ad ps pd} { append line " $k=[format %.12g [expr {[dict get $sum $k] / $mt}]]" }
        }
        append line " m=[expr {$mt == round($mt) ? round($mt) : [format %.12g $mt]}]"
        lappend outtxt $line
    }
    set after [expr {[llength $devs] - [tcl::mathop::+ 0 {*}[lmap {k m} $groups { expr {[llength $m] - 1} }]]}]

    # devices to evaluate: every subcircuit instance expanded, for the top cells
    set ownafter [dict create]
    dict for {s -} $own { dict set ownafter $s 0 }
    dict for {key mem} $groups {
        set s [dict get [lindex $devs [lindex $mem 0]] scope]
        if {$s ne ""} { dict incr ownafter $s }
    }
    set used [concat {*}[dict values $inst]]
    set flat {}
    foreach s [dict keys $own] {
        if {$s in $used} continue
        lappend flat $s [merge::flat $s $own $inst {}] [merge::flat $s $ownafter $inst {}]
    }

    set tmp $out.tmp[pid]
    if {[catch {
        set f [open $tmp w]; puts -nonewline $f "[join $outtxt \n]"; close $f
        file rename -force $tmp $out
    } err]} {
        catch {close $f}; file delete -force $tmp
        error "merge: cannot write '$out': $err"
    }
    return [dict create before [llength $devs] after $after groups $nmerged flat $flat]
}

proc merge::flat {s own inst seen} {
    if {$s in $seen} { error "merge: subcircuit $s instantiates itself" }
    set n [dict get $own $s]
    foreach c [dict get $inst $s] {
        if {[dict exists $own $c]} { incr n [merge::flat $c $own $inst [concat $seen [list $s]]] }
    }
    return $n
}

# one line for a log: counts of a merge::netlist result
proc merge::summary {in r} {
    set s "merge: [file tail $in]: [dict get $r before] device lines -> [dict get $r after] ([dict get $r groups] groups of parallel devices merged)"
    foreach {top b a} [dict get $r flat] {
        append s "; devices to evaluate in $top: $b -> $a"
        if {$b} { append s " ([format %.1f [expr {100.0 * ($b - $a) / $b}]] % fewer)" }
    }
    return $s
}

if {[info exists ::argv0] && [file tail $::argv0] eq "merge.tcl"} {
    if {[catch {
        if {[llength $::argv] % 2} { error "merge: options must be -name value pairs" }
        set o [dict create -in "" -out "" -models {sg13_lv_nmos sg13_lv_pmos}]
        foreach {k v} $::argv {
            if {![dict exists $o $k]} { error "merge: unknown parameter '$k' (allowed: [join [dict keys $o] {, }])" }
            dict set o $k $v
        }
        set r [merge::netlist [dict get $o -in] [dict get $o -out] [dict get $o -models]]
        puts [merge::summary [dict get $o -in] $r]
    } err]} {
        puts stderr $err
        exit 1
    }
}
