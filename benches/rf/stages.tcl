# benches/rf/stages.tcl -- read-path stage breakdown of the register file:
# 50 % crossings of every node of the read path after the rising CLK edge,
# per read and per bit, from one transient of the block (schematic or
# extracted view), split into the two read paths:
#   discharge  (the cell stores 1: the read stack pulls RBL down)
#              CLK -> rclk -> group-0 predecoded line -> RWL -> RBL (falls)
#              -> sense output S (rises) -> latch node Y (falls) -> DOUT (rises)
#   hold       (the cell stores 0: RBL stays precharged, S stays low)
#              CLK -> rclk -> leb (falls) -> latch node Y (rises) -> DOUT (falls)
# Only reads where DOUT changes count (the clock-to-out of spec row R2 is
# the last 50 % DOUT crossing of such a read, benches/rf/readwrite.tcl); the
# worst bit of each path is the one with the latest DOUT crossing.
#
# Beside the transient, three small decks at the same corner give the
# figures a designer needs to explain the discharge stage:
#  - column DC: read-stack current (the cell's rg/ra, RWL = Q = VDD) and the
#    keeper current against V(RBL), the sense inverter's trip point;
#  - RBL capacitance: the devices and wire capacitance of the worst bit's
#    read bitline taken from the netlist under test (extracted view), every
#    other node held, discharged by a known current: total, devices only,
#    periphery only (so wire / cell devices / periphery), and the largest
#    couplings to other nets;
#  - a first-order estimate of the RBL stage from those: C * integral of
#    dV / (I_stack - I_keeper) from VDD to the trip point and to VDD/2.
# The column DC figures use the sizes of -params (not of an -ext netlist).
#
#   tclsh benches/rf/stages.tcl ?-params {name value ...}? ?-view extracted|schematic?
#        ?-corner ss? ?-period T? ?-ext netlist.spice? ?-tag name?
#        ?-extra_cells N? ?-column_scale F?      (experiments, extracted view)
# -params: any variant of rf::params (the extracted view reads
# build/rf/<name>/ext/<name>.spice, or -ext). FORM=short: the 'tight' pattern
# (tests/cases/rf/gen_patterns.tcl, pat::tight: 5 reads, every bit toggles);
# FORM=full: 'tight' followed by 'short' (every word written and read).
# Results: build/rf/<name>/<tag>/stages.tsv (every read x bit), summary.md
# (the tables), column.tsv. Exit 1 on any failure (bit errors included).
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]
source [file join $::cetaf_root tests cases rf gen_patterns.tcl]
namespace eval stg {
    # node order of the two paths (names of the probe dict)
    variable path_dis {clk rclk pd rwl rbl s y dout}
    variable path_hold {clk rclk leb y dout}
}

# ---------------------------------------------------------------------------
# probe nodes. Schematic: hierarchical names of the generated netlist.
# Extracted: the layout labels the internal nets on its Metal3 verticals
# (rclk, le, leb, rpd0_j, rbl<c>, s<c>, Xo<i>_Y); the read word lines carry
# no label, so the row's RWL is the net on the RWL pin of the row's first
# bitcell instance (Magic names them <name>_bitcell_<r*cols+c>, after the
# variant's bitcell master rf::cell_master), checked to be
# shared by the whole row and to sit on rbl<c> of every column.
# Returns {netlist-path probe-dict}; probe dict: key -> ngspice node.
proc stg::prepare {p view dir ext {extra 0} {cscale 1}} {
    set n [dict get $p name]
    set rows [dict get $p rows]; set cols [dict get $p cols]
    set pr [dict create]
    foreach k {rclk le leb pch} { dict set pr $k xdut.$k }
    if {[dict get $p mux] > 1} {
        for {set b 0} {$b < [dict get $p mux]} {incr b} {
            dict set pr le$b xdut.le$b; dict set pr leb$b xdut.leb$b
        }
    }
    set nb0 [lindex [lindex [rf::groups [dict get $p rbits]] 0] 1]
    for {set j 0} {$j < (1 << $nb0)} {incr j} { dict set pr pd$j xdut.rpd0_$j }
    for {set c 0} {$c < $cols} {incr c} {
        dict set pr rbl$c xdut.rbl$c; dict set pr s$c xdut.s$c
    }
    for {set i 0} {$i < [dict get $p bits]} {incr i} { dict set pr dout$i dout$i }
    if {$view eq "schematic"} {
        for {set r 0} {$r < $rows} {incr r} { dict set pr rwl$r xdut.rwl$r }
        for {set i 0} {$i < [dict get $p bits]} {incr i} { dict set pr y$i xdut.xo$i.y }
        return [list "" $pr]
    }
    # extracted: a probe-friendly copy (the '/' of Magic's hierarchical net
    # names would be read as a division in ngspice vector expressions)
    set src [expr {$ext ne "" ? $ext : [file join [rfb::builddir $p] ext $n.spice]}]
    if {![file exists $src]} { error "extracted netlist $src missing: build the layout of $n first (cells/rf/flow.tcl layout/publish)" }
    set f [open $src]; set txt [read $f]; close $f
    set txt [regsub -all {(\S)/(\S)} $txt {\1__\2}]
    if {$extra > 0} { set txt [stg::add_cells $txt $n $cols [dict get $p bits] $extra] }
    if {$cscale != 1} { set txt [stg::scale_column $txt $n $cscale] }
    set dst [file join $dir $n.spice]
    set f [open $dst.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $dst.tmp $dst
    # bitcell pin order and instances
    set flat [string map {"\n+" " "} $txt]
    set bc [rf::cell_master $n 0]
    if {![regexp -line "^\\.subckt $bc (.*)\$" $flat -> bpins]} { error "$src: no .subckt $bc" }
    set iRWL [lsearch -exact $bpins RWL]; set iRBL [lsearch -exact $bpins RBL]
    if {$iRWL < 0 || $iRBL < 0} { error "$src: $bc has no RWL/RBL pin ($bpins)" }
    set inst [dict create]
    foreach {- idx nets} [regexp -all -inline -line "^X${bc}_(\\d+) (.*) $bc\\s*\$" $flat] {
        dict set inst $idx $nets
    }
    if {[dict size $inst] != $rows * $cols} {
        error "$src: [dict size $inst] bitcell instances, want [expr {$rows * $cols}]"
    }
    for {set r 0} {$r < $rows} {incr r} {
        set wl [lindex [dict get $inst [expr {$r * $cols}]] $iRWL]
        for {set c 0} {$c < $cols} {incr c} {
            set nets [dict get $inst [expr {$r * $cols + $c}]]
            if {[lindex $nets $iRWL] ne $wl || [lindex $nets $iRBL] ne "rbl$c"} {
                error "$src: bitcell ${bc}_[expr {$r * $cols + $c}] is not on row $r's word line $wl / rbl$c (instance order changed?)"
            }
        }
        dict set pr rwl$r xdut.[string tolower $wl]
    }
    for {set i 0} {$i < [dict get $p bits]} {incr i} {
        if {![regexp "\\sXo${i}_Y\\s" $flat]} { error "$src: no net Xo${i}_Y (latch node of bit $i)" }
        dict set pr y$i xdut.xo${i}_y
    }
    foreach k {rclk le leb pch rpd0_0 rbl0 s0} {
        if {![regexp "\\s$k\\s" $flat]} { error "$src: no net $k" }
    }
    return [list $dst $pr]
}

# Experiment (-extra_cells N): N more cells of the netlist's own bitcell (<name>_bitcell)
# on every read bitline, as unselected rows (RWL = WWL = VSS) on the
# column's write bitlines: the read column of a block with N more rows,
# everything else (word-line length, decoder, periphery) unchanged.
proc stg::add_cells {txt n cols bits extra} {
    set flat [string map {"\n+" " "} $txt]
    set bc [rf::cell_master $n 0]
    if {![regexp -line "^\\.subckt $bc (.*)\$" $flat -> bpins]} { error "extra cells: no .subckt $bc" }
    set add ""
    for {set c 0} {$c < $cols} {incr c} {
        set i [expr {$c % $bits}]
        for {set k 0} {$k < $extra} {incr k} {
            set nets {}
            foreach pn $bpins {
                switch -- $pn {
                    RBL { lappend nets rbl$c }
                    WBL { lappend nets wbl$i }
                    WBLB { lappend nets wblb$i }
                    WWL - RWL - VSS { lappend nets VSS }
                    VDD { lappend nets VDD }
                    default { lappend nets xc${c}_${k}_[string map {# ""} $pn] }
                }
            }
            append add "Xxc${c}_$k [join $nets] $bc\n"
        }
    }
    set at [string first ".ends $n" $txt]
    if {$at < 0} { set at [string last ".ends" $txt] }
    return "[string range $txt 0 $at-1]$add[string range $txt $at end]"
}

# Experiment (-column_scale F): the read-column periphery devices of the
# extracted netlist (every transistor with a terminal on a read bitline:
# precharge, keeper, sense inverter) F times wider (w, ad, as scaled; the
# wiring stays): read drive 2 scales pre_w, keep_w, sense_wn/wp by 2.
proc stg::scale_column {txt n f} {
    set out {}; set in 0; set k 0
    foreach line [split $txt \n] {
        if {[regexp "^\\.subckt $n " $line]} { set in 1 }
        if {$in && [string match .ends* $line]} { set in 0 }
        if {$in && [regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos } $line -> d g s]
                && ([regexp {^rbl\d+$} $d] || [regexp {^rbl\d+$} $g] || [regexp {^rbl\d+$} $s])} {
            foreach par {w ad as} {
                if {[regexp " $par=(\[0-9.eE+-\]+)(\[a-z\]*)" $line -> v u]} {
                    set line [regsub " $par=\[0-9.eE+-\]+\[a-z\]*" $line " $par=[format %g [expr {$v * $f}]]$u"]
                }
            }
            incr k
        }
        lappend out $line
    }
    if {!$k} { error "column scale: no device on a read bitline in .subckt $n" }
    puts "stages: $k read-column devices scaled by $f (experiment)"
    return [join $out \n]
}

# first / last crossing of v in (ta, tb]; dir: rise | fall | any
proc stg::cross {tl vl v ta tb which dir} {
    set res ""
    set n [llength $tl]
    set i [rw::find $tl $ta]
    if {$i < 1} { set i 1 }
    set pt [lindex $tl $i-1]; set pv [lindex $vl $i-1]
    for {} {$i < $n} {incr i} {
        set ct [lindex $tl $i]; set cv [lindex $vl $i]
        if {$ct > $tb} break
        if {$ct > $ta && ($pv - $v) * ($cv - $v) < 0} {
            set up [expr {$cv > $pv}]
            if {$dir eq "any" || ($dir eq "rise") == $up} {
                set t [expr {$pt + ($v - $pv) * ($ct - $pt) / ($cv - $pv)}]
                if {$which eq "first"} { return $t }
                set res $t
            }
        }
        set pt $ct; set pv $cv
    }
    return $res
}

# the lowest and highest sample of a waveform between ta and tb -> {min max}
# (the RBL minimum of a read, reported: how far the read bitline fell)
proc stg::minmax {tl vl ta tb} {
    set ia [rw::find $tl $ta]; set ib [rw::find $tl $tb]
    return [stg::span [lrange $vl $ia $ib]]
}
# a list of numbers -> {smallest largest}
proc stg::span {l} {
    return [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
}

proc stg::cycles {p form} {
    set w [dict get $p words]; set b [dict get $p bits]
    set txt [pat::tight $w $b]
    if {$form eq "full"} { set txt [concat $txt [pat::short $w $b]] }
    set C {}
    foreach line $txt {
        lassign $line we wa wd re ra ex
        lappend C [list $we $wa [expr {$wd eq "-" ? "-" : "0x$wd"}] $re $ra [expr {$ex eq "-" ? "-" : "0x$ex"}]]
    }
    rfb::check_expect $C $w
    return $C
}

# ---------------------------------------------------------------------------
# the transient: every read x bit -> list of dicts
proc stg::transient {p o dir} {
    set view [dict get $o -view]; set corner [dict get $o -corner]
    lassign [stg::prepare $p $view $dir [dict get $o -ext] [dict get $o -extra_cells] [dict get $o -column_scale]] path pr
    if {$path ne ""} { set rfb::ext_override $path }
    set dut [rfb::dut $view $p $dir]
    set cycles [stg::cycles $p [rfb::form]]
    set T [dict get $o -period]
    set vdd [sim::vdd $corner]
    set bits [dict get $p bits]; set mux [dict get $p mux]; set cbits [dict get $p cbits]
    set nb0 [lindex [lindex [rf::groups [dict get $p rbits]] 0] 1]
    # nodes to keep: the rows and columns that are read
    set keys {rclk le leb pch}
    for {set j 0} {$j < (1 << $nb0)} {incr j} { lappend keys pd$j }
    set rowsr {}; set banks {}
    foreach c $cycles {
        lassign $c we wa wd re ra ex
        if {$re} { lappend rowsr [expr {$ra >> $cbits}]; lappend banks [expr {$ra & ($mux - 1)}] }
    }
    foreach r [lsort -unique -integer $rowsr] { lappend keys rwl$r }
    foreach b [lsort -unique -integer $banks] {
        if {$mux > 1} { lappend keys le$b leb$b }
        for {set i 0} {$i < $bits} {incr i} { lappend keys rbl[expr {$b * $bits + $i}] s[expr {$b * $bits + $i}] }
    }
    for {set i 0} {$i < $bits} {incr i} { lappend keys y$i }
    set vecs {}
    foreach k $keys { lappend vecs "v([dict get $pr $k])" }
    set so [dict create -corner $corner -period $T -setup 0.45 -tr 50e-12 -cl 10e-15 \
        -tail 0.5e-9 -step 20e-12 -tmax 40e-12 -save [join $vecs]]
    set wv waves_stages.txt
    set ctl "wrdata $wv v(clk)"
    for {set b 0} {$b < $bits} {incr b} { append ctl " v(dout$b)" }
    append ctl " [join $vecs]\n"
    lassign [rfb::deck $p $dut $cycles $so $ctl] deck times
    set dk [file join $dir stages.cir]
    set f [open $dk w]; puts $f $deck; close $f
    if {[file normalize [file dirname [lindex $dut 0]]] ne [file normalize $dir]} {
        file copy -force [lindex $dut 0] $dir
    }
    set t0 [clock seconds]
    sim::run $dk
    set simt [expr {[clock seconds] - $t0}]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    set names [concat $names [lrange $keys 0 end]]
    # the dout keys are already in names: drop the duplicates of the probe list
    set W [rfb::waves [file join $dir $wv] $names]
    set tl [dict get $W time]
    if {abs([lindex $tl end] - ([lindex $times end] + $T + 0.5e-9)) > 0.05e-9} {
        error "stages: the transient ended at [lindex $tl end] s, before the end of the pattern"
    }
    set h [expr {$vdd / 2}]
    set R {}; set nerr 0
    foreach c $cycles tk $times {
        lassign $c we wa wd re ra ex
        if {!$re || $ex eq "-"} continue
        set te [expr {$tk + 0.98 * $T}]
        set row [expr {$ra >> $cbits}]; set bank [expr {$ra & ($mux - 1)}]
        set pdk pd[expr {$row & ((1 << $nb0) - 1)}]
        set lek [expr {$mux > 1 ? "le$bank" : "le"}]; set lebk [expr {$mux > 1 ? "leb$bank" : "leb"}]
        # shared nodes of this read
        set t [dict create clk $tk]
        dict set t rclk [stg::cross $tl [dict get $W rclk] $h $tk $te first rise]
        dict set t pd   [stg::cross $tl [dict get $W $pdk] $h $tk $te first rise]
        dict set t rwl  [stg::cross $tl [dict get $W rwl$row] $h $tk $te first rise]
        dict set t le   [stg::cross $tl [dict get $W $lek] $h $tk $te first rise]
        dict set t leb  [stg::cross $tl [dict get $W $lebk] $h $tk $te first fall]
        # RWL slew 20-80 %
        set r20 [stg::cross $tl [dict get $W rwl$row] [expr {0.2 * $vdd}] $tk $te first rise]
        set r80 [stg::cross $tl [dict get $W rwl$row] [expr {0.8 * $vdd}] $tk $te first rise]
        dict set t rwl_slew [expr {$r20 ne "" && $r80 ne "" ? $r80 - $r20 : ""}]
        for {set i 0} {$i < $bits} {incr i} {
            set col [expr {$bank * $bits + $i}]
            set v [expr {($ex >> $i) & 1}]
            set d $t
            dict set d cycle [lsearch -exact $times $tk]; dict set d word $ra; dict set d bit $i
            dict set d value $v; dict set d path [expr {$v ? "discharge" : "hold"}]
            set dl [dict get $W dout$i]
            set d0 [rfb::at $tl $dl $tk]; set d1 [rfb::at $tl $dl $te]
            if {($v && $d1 < 0.8 * $vdd) || (!$v && $d1 > 0.2 * $vdd)} { incr nerr }
            dict set d toggled [expr {($d0 > $h) != ($d1 > $h)}]
            set rb [dict get $W rbl$col]
            dict set d rbl [stg::cross $tl $rb $h $tk $te first fall]
            lassign [stg::minmax $tl $rb $tk $te] rmin -
            dict set d rbl_min $rmin
            dict set d s [stg::cross $tl [dict get $W s$col] $h $tk $te first rise]
            # RBL when the read starts (RWL at 50 %: the precharge turn-off
            # kicks it above VDD) and when S crosses 50 % (sense on a slow ramp)
            dict set d rbl_at_rwl [expr {[dict get $t rwl] eq "" ? "" : [rfb::at $tl $rb [dict get $t rwl]]}]
            dict set d rbl_at_s [expr {[dict get $d s] eq "" ? "" : [rfb::at $tl $rb [dict get $d s]]}]
            dict set d y [stg::cross $tl [dict get $W y$i] $h $tk $te last [expr {$v ? "fall" : "rise"}]]
            dict set d dout [rfb::last_cross $tl $dl $h $tk $te]
            lappend R $d
        }
    }
    if {$nerr} { error "stages: $nerr bit errors in the transient (the read did not finish inside the latch window)" }
    return [list $R $simt [llength $cycles]]
}

# ---------------------------------------------------------------------------
# column DC at the corner: read-stack and keeper currents vs V(RBL), the
# sense inverter trip point, the leakage of an unselected cell storing 1.
# Devices sized as in the netlist (the cell's rg/ra from rf::params 'cell',
# keeper and sense inverter from rf::params). One swept source sets every
# copy of the bitline (0 V sources in series measure each current):
#   rba: read stack alone, rbk: keeper alone (gate S = 0), rbn: both,
#   rbl: an unselected cell (RWL = 0, Q = 1).
# The time to discharge a capacitance C from VDD to V is C * integral
# dV / I(V): returned per unit C as inv_* (s/F), for V = trip point, VDD/2.
proc stg::column_dc {p corner dir} {
    set cp [bitcell::params {*}[dict get $p cell]]
    set vdd [sim::vdd $corner]
    set l [dict get $p l]
    set d "* read column DC, [dict get $p name], corner $corner\n[sim::header $corner]"
    append d "Vdd vdd 0 $vdd\nVrwl rwl 0 $vdd\nVq q 0 $vdd\nVin in 0 0\n"
    append d "Vs rbs 0 0\nVa rba rbs 0\nVk rbk rbs 0\nVn rbn rbs 0\nVl rbl rbs 0\n"
    set stack {}
    # rbh: the same stack at half the drawn width
    append d "Vh rbh rbs 0\n"
    foreach {nd wl tag f} {rba rwl A 1 rbn rwl N 1 rbl 0 L 1 rbh rwl H 0.5} {
        append d [format "XR%sa %s %s m%s 0 sg13_lv_nmos w=%gu l=%gu ng=1 m=1\n" $tag $nd $wl $tag [expr {$f * [dict get $cp ra_w]}] [dict get $cp ra_l]]
        append d [format "XR%sg m%s q 0 0 sg13_lv_nmos w=%gu l=%gu ng=1 m=1\n" $tag $tag [expr {$f * [dict get $cp rg_w]}] [dict get $cp rg_l]]
    }
    foreach nd {rbk rbn} {
        append d [format "XK%s %s 0 vdd vdd sg13_lv_pmos w=%gu l=%gu ng=1 m=1\n" $nd $nd [dict get $p keep_w] [dict get $p keep_l]]
    }
    append d [format "XSP out in vdd vdd sg13_lv_pmos w=%gu l=%gu ng=1 m=1\n" [dict get $p sense_wp] $l]
    append d [format "XSN out in 0 0 sg13_lv_nmos w=%gu l=%gu ng=1 m=1\n" [dict get $p sense_wn] $l]
    set np 400
    set st [expr {$vdd / $np}]
    append d ".control\n"
    append d "dc vin 0 $vdd $st\nlet dv = v(out) - v(in)\nmeas dc vtrip when dv=0\n"
    append d "dc vs 0 [expr {$vdd + $st / 2}] $st\n"
    append d "let istk = -i(va)\nlet ikp = i(vk)\nlet inet = -i(vn)\nlet ilk = -i(vl)\nlet ihw = -i(vh)\n"
    append d "let i_full = istk\[$np\]\nlet i_half = istk\[[expr {$np / 2}]\]\n"
    append d "let k_full = ikp\[[expr {$np * 9 / 10}]\]\nlet k_half = ikp\[[expr {$np / 2}]\]\nlet leak = ilk\[$np\]\nlet i_halfw = ihw\[$np\]\n"
    append d "let invs = 1 / istk\nlet invn = 1 / inet\n"
    append d "let sh = mean(invs\[[expr {$np / 2}],$np\]) * [expr {$vdd / 2}]\n"
    append d "let nh = mean(invn\[[expr {$np / 2}],$np\]) * [expr {$vdd / 2}]\n"
    foreach k {i_full i_half k_full k_half leak i_halfw sh nh} { append d "echo $k = \$&$k\n" }
    append d "quit\n.endc\n.end\n"
    set dk [file join $dir column_dc.cir]
    set f [open $dk w]; puts $f $d; close $f
    set log [sim::run $dk]
    set r [dict create]
    foreach k {i_full i_half k_full k_half leak i_halfw vtrip} { dict set r $k [sim::value $log $k] }
    dict set r inv_stack_half [sim::value $log sh]
    dict set r inv_net_half [sim::value $log nh]
    # the same integral down to the trip point: a second run with the index known
    set it [expr {int([dict get $r vtrip] / $st)}]
    set tail "let st = mean(invs\[$it,$np\]) * [expr {$vdd - $it * $st}]\nlet nt = mean(invn\[$it,$np\]) * [expr {$vdd - $it * $st}]\necho st = \$&st\necho nt = \$&nt\nquit\n"
    set d2 [string map [list "quit\n.endc" "$tail.endc"] $d]
    set dk2 [file join $dir column_trip.cir]
    set f [open $dk2 w]; puts $f $d2; close $f
    set log2 [sim::run $dk2]
    dict set r inv_stack_trip [sim::value $log2 st]
    dict set r inv_net_trip [sim::value $log2 nt]
    return $r
}

# RBL capacitance of one column (the worst bit's) from the netlist under
# test: the devices and capacitors on rbl<c>, every other node held (word lines and storage nodes
# low, precharge off, S high so the keeper is off), discharged from VDD by
# 20 uA: C = I dt / dV between 0.9 and 0.5 VDD. Three decks: everything,
# devices only (no extracted capacitor, in the cells or outside),
# periphery devices only.
proc stg::rbl_cap {p corner dir path col} {
    set vdd [sim::vdd $corner]
    set f [open $path]; set txt [string map {"\n+" " "} [read $f]]; close $f
    set n [dict get $p name]
    set bc [rf::cell_master $n 0]
    # line by line (a regular expression over the whole netlist is slow)
    set bsub ""; set in ""
    set cells {}; set per {}; set caps {}
    set net rbl$col
    foreach line [split $txt \n] {
        if {[regexp {^\.subckt (\S+)} $line -> in]} {
            if {$in eq $bc} { append bsub "$line\n" }
            continue
        }
        if {$in eq $bc} { append bsub "$line\n" }
        if {[string match .ends* $line]} { set in ""; continue }
        if {$in ne $n} continue
        set fl [regexp -all -inline {\S+} $line]
        if {$net ni $fl} continue
        if {[lindex $fl end] eq $bc} { lappend cells $fl; continue }
        switch -glob -- [lindex $fl 0] {
            X* { lappend per $fl }
            C* { lappend caps $fl }
        }
    }
    if {![llength $per]} { error "rbl_cap: no device on $net in $path" }
    # map every other node: supplies, precharge off, S high, anything else low
    proc ::stg::_map {x net} {
        if {$x eq $net} { return rbl }
        if {$x eq "VDD" || $x eq "pch" || [regexp {^s(\d+)$} $x -> c] && "rbl$c" eq $net} { return vdd }
        return 0
    }
    set res {}
    # the cell without its extracted capacitors (devices only)
    set bdev ""
    foreach line [split $bsub \n] { if {![string match C* $line]} { append bdev "$line\n" } }
    foreach variant {all devices periphery} {
        set d "* RBL capacitance of $net, $n, corner $corner ($variant)\n[sim::header $corner]"
        if {$variant eq "all"} { append d "$bsub\n" }
        if {$variant eq "devices"} { append d "$bdev\n" }
        append d "Vdd vdd 0 $vdd\n"
        set k 0
        foreach fl $per {
            set out [list XP[incr k]]
            # the four terminals; model name and parameters stay as they are
            foreach x [lrange $fl 1 4] { lappend out [stg::_map $x $net] }
            append d "[join [concat $out [lrange $fl 5 end]]]\n"
        }
        if {$variant ne "periphery"} {
            foreach fl $cells {
                set out [list [lindex $fl 0]]
                foreach x [lrange $fl 1 end-1] { lappend out [stg::_map $x $net] }
                append d "[join $out] [lindex $fl end]\n"
            }
        }
        if {$variant eq "all"} {
            foreach fl $caps {
                lassign $fl cn a b v
                append d "$cn [stg::_map $a $net] [stg::_map $b $net] $v\n"
            }
        }
        append d "Idis rbl 0 20u\n.ic v(rbl)=$vdd\n"
        append d ".control\ntran 2p 6n uic\n"
        append d "meas tran t9 when v(rbl)=[expr {0.9 * $vdd}] fall=1\nmeas tran t5 when v(rbl)=[expr {0.5 * $vdd}] fall=1\n"
        append d "let c = 20e-6 * (t5 - t9) / [expr {0.4 * $vdd}]\necho crbl = \$&c\nquit\n.endc\n.end\n"
        set dk [file join $dir rblcap_$variant.cir]
        set fh [open $dk w]; puts $fh $d; close $fh
        set log [sim::run $dk]
        dict set res $variant [sim::value $log crbl]
    }
    dict set res ncells [llength $cells]
    dict set res nperiph [llength $per]
    # the extracted capacitors outside the cells, and the largest couplings
    # to other signal nets (a neighbour that moves changes what they cost)
    set cw 0.0; set cpl {}
    set mult [dict create f 1e-15 p 1e-12 a 1e-18 "" 1]
    foreach fl $caps {
        lassign $fl - a b v
        if {![regexp {^([0-9.eE+-]+)([fpa]?)$} $v -> x u]} continue
        set c [expr {$x * [dict get $mult $u]}]
        set cw [expr {$cw + $c}]
        set other [expr {$a eq $net ? $b : $a}]
        if {$other ni {VDD VSS 0}} { dict incr cpl $other 0; dict set cpl $other [expr {[dict get $cpl $other] + $c}] }
    }
    dict set res wire_sum $cw
    dict set res couplings [stg::largest_couplings $cpl 3]
    dict set res net $net
    return $res
}

# ---------------------------------------------------------------------------
# the n largest couplings of a dict net -> capacitance (reported as the RBL's
# largest couplings outside the cells): the LARGEST first -> {net c ...}
proc stg::largest_couplings {cpl n} {
    return [lrange [lsort -stride 2 -index 1 -real -decreasing $cpl] 0 [expr {2 * $n - 1}]]
}

# the worst path of pairs {path clk_to_out}: the LARGEST clock-to-out (the
# read a user's STA must allow for), the first on a tie -> {path clk_to_out};
# {"" -1} without a pair
proc stg::worst_path {pairs} {
    set w [list "" -1]
    foreach pr $pairs { if {[lindex $pr 1] > [lindex $w 1]} { set w $pr } }
    return $w
}

proc stg::fmt {x} { return [expr {$x eq "" ? "-" : [format %.0f [expr {$x * 1e12}]]}] }

# the worst read x bit of a path: the LATEST DOUT crossing after its CLK edge
# among the toggling bits (the clock-to-out a user's STA must allow for); the
# first on a tie, "" without one
proc stg::worst {R path} {
    set best ""; set bt -1
    foreach d $R {
        if {[dict get $d path] ne $path || ![dict get $d toggled] || [dict get $d dout] eq ""} continue
        set t [expr {[dict get $d dout] - [dict get $d clk]}]
        if {$t > $bt} { set bt $t; set best $d }
    }
    return $best
}

proc stg::table {d path vdd} {
    variable path_dis; variable path_hold
    set nodes [expr {$path eq "discharge" ? $path_dis : $path_hold}]
    set lab [dict create clk CLK rclk rclk pd "predecoded line" rwl RWL rbl "RBL (falls)" \
        s "sense output S" y "latch node Y" dout DOUT leb "leb (falls)"]
    set t "| stage | delay (ps) | at (ps after CLK) |\n|---|---|---|\n"
    set prev ""
    foreach k $nodes {
        set tk [dict get $d $k]
        set at [expr {$tk eq "" ? "" : $tk - [dict get $d clk]}]
        if {$prev ne ""} {
            set tp [dict get $d $prev]
            set dl [expr {$tk ne "" && $tp ne "" ? $tk - $tp : ""}]
            append t "| [dict get $lab $prev] -> [dict get $lab $k] | [stg::fmt $dl] | [stg::fmt $at] |\n"
        }
        set prev $k
    }
    append t "| **CLK -> DOUT** | **[stg::fmt [expr {[dict get $d dout] - [dict get $d clk]}]]** | |\n"
    return $t
}

proc stg::main {argv} {
    set form [rfb::form]
    set o [rfb::opts $argv [dict create -params {} -view extracted -corner ss -period "" \
        -ext "" -tag "" -extra_cells 0 -column_scale 1]]
    set cs [dict get $o -column_scale]
    if {![string is double -strict $cs] || $cs < 0.5 || $cs > 4} {
        error "option '-column_scale' = '$cs' not allowed (0.5 .. 4)"
    }
    if {$cs != 1 && [dict get $o -view] ne "extracted"} { error "option '-column_scale' needs -view extracted" }
    set xc [dict get $o -extra_cells]
    if {![string is integer -strict $xc] || $xc < 0 || $xc > 64} {
        error "option '-extra_cells' = '$xc' not allowed (0 .. 64)"
    }
    if {$xc && [dict get $o -view] ne "extracted"} { error "option '-extra_cells' needs -view extracted" }
    set p [rf::params {*}[dict get $o -params]]
    set view [dict get $o -view]; set corner [dict get $o -corner]
    set vdd [sim::vdd $corner]
    if {[dict get $o -period] eq ""} { dict set o -period [dict get $rw::period $corner] }
    set T [dict get $o -period]
    if {![string is double -strict $T] || $T < 1e-9 || $T > 50e-9} {
        error "option '-period' = '$T' not allowed (seconds, 1e-9 .. 50e-9)"
    }
    set tag [dict get $o -tag]
    if {$tag eq ""} { set tag stages_${view}_$corner }
    set dir [file join [rfb::builddir $p] $tag]
    file delete -force $dir
    file mkdir $dir
    set n [dict get $p name]
    lassign [stg::transient $p $o $dir] R simt ncyc
    # per read x bit
    set cols {cycle word bit value path toggled clk rclk pd rwl rwl_slew le leb rbl rbl_min rbl_at_rwl rbl_at_s s y dout}
    set f [open [file join $dir stages.tsv].tmp w]
    puts $f "# $n $view $corner T=[format %g $T] s FORM=$form; times in ps after the CLK edge, rbl_min in V"
    puts $f [join $cols \t]
    foreach d $R {
        set row {}
        foreach k $cols {
            set v [dict get $d $k]
            if {$k in {rclk pd rwl le leb rbl s y dout} && $v ne ""} { set v [format %.1f [expr {($v - [dict get $d clk]) * 1e12}]] }
            if {$k eq "clk"} { set v 0 }
            if {$k eq "rwl_slew" && $v ne ""} { set v [format %.1f [expr {$v * 1e12}]] }
            if {$k in {rbl_min rbl_at_rwl rbl_at_s} && $v ne ""} { set v [format %.3f $v] }
            lappend row $v
        }
        puts $f [join $row \t]
    }
    close $f
    file rename -force [file join $dir stages.tsv].tmp [file join $dir stages.tsv]
    set md "## $n[expr {$xc ? " with $xc more cells on every read bitline (experiment)" : ""}][expr {$cs != 1 ? " with the read-column periphery x$cs (experiment)" : ""}], $view, $corner ([format %.2f $vdd] V, [sim::temp $corner] C), T = [format %g [expr {$T * 1e9}]] ns, FORM=$form ($ncyc cycles, transient $simt s)\n\n"
    set pw {}
    foreach path {discharge hold} {
        set d [stg::worst $R $path]
        if {$d eq ""} { append md "### $path path: no read toggles DOUT on this path\n\n"; continue }
        set c2o [expr {[dict get $d dout] - [dict get $d clk]}]
        lappend pw [list $path $c2o]
        # spread over the bits of this path
        set ts {}
        foreach e $R {
            if {[dict get $e path] eq $path && [dict get $e toggled] && [dict get $e dout] ne ""} {
                lappend ts [expr {[dict get $e dout] - [dict get $e clk]}]
            }
        }
        append md "### $path path (cell stores [expr {$path eq "discharge" ? 1 : 0}]): worst bit [dict get $d bit], word [dict get $d word], cycle [dict get $d cycle]\n\n"
        append md [stg::table $d $path $vdd]
        append md "\nRWL slew 20-80 %: [stg::fmt [dict get $d rwl_slew]] ps; RBL when RWL crosses 50 %: [format %.3f [dict get $d rbl_at_rwl]] V"
        if {$path eq "discharge"} { append md ", when S crosses 50 %: [format %.3f [dict get $d rbl_at_s]] V" }
        append md "; RBL minimum in the read: [format %.3f [dict get $d rbl_min]] V; "
        lassign [stg::span $ts] tmin tmax
        append md "clock-to-out over the [llength $ts] toggling bits of this path: [stg::fmt $tmin] .. [stg::fmt $tmax] ps\n\n"
        puts [format "stages: %s %s %s %s path: worst bit %d word %d: CLK->DOUT %.0f ps" $n $view $corner $path \
            [dict get $d bit] [dict get $d word] [expr {$c2o * 1e12}]]
    }
    lassign [stg::worst_path $pw] worst wt
    append md "Worst clock-to-out of all reads: [stg::fmt $wt] ps, on the **$worst** path.\n\n"
    puts [format "stages: %s %s %s: worst clock-to-out %.1f ps on the %s path (sim %d s)" $n $view $corner [expr {$wt * 1e12}] $worst $simt]
    # column figures
    set cd [stg::column_dc $p $corner $dir]
    set cp [bitcell::params {*}[dict get $p cell]]
    append md "### Read column at $corner (sizes of -params: cell rg_w/ra_w [dict get $cp rg_w]/[dict get $cp ra_w] um, keeper [dict get $p keep_w]/[dict get $p keep_l], sense [dict get $p sense_wn]/[dict get $p sense_wp]; the capacitance from the netlist under test)\n\n"
    append md "| figure | value |\n|---|---|\n"
    append md [format "| read-stack current at V(RBL) = VDD / VDD/2 | %.1f / %.1f uA |\n" [expr {[dict get $cd i_full] * 1e6}] [expr {[dict get $cd i_half] * 1e6}]]
    if {[dict get $cp rg_w] / 2.0 >= 0.15 - 1e-9} {
        append md [format "| the same stack at half the drawn width (rg_w = ra_w = %g), V(RBL) = VDD | %.1f uA (%.0f %% of the full width) |\n" [expr {[dict get $cp rg_w] / 2.0}] [expr {[dict get $cd i_halfw] * 1e6}] [expr {100.0 * [dict get $cd i_halfw] / [dict get $cd i_full]}]]
    }
    append md [format "| leakage of one unselected cell storing 1, V(RBL) = VDD (x %d cells) | %.1f pA (%.2f nA) |\n" [expr {[dict get $p rows] + $xc - 1}] [expr {[dict get $cd leak] * 1e12}] [expr {[dict get $cd leak] * ([dict get $p rows] + $xc - 1) * 1e9}]]
    append md [format "| keeper current at V(RBL) = 0.9 VDD / VDD/2 | %.2f / %.2f uA |\n" [expr {[dict get $cd k_full] * 1e6}] [expr {[dict get $cd k_half] * 1e6}]]
    append md [format "| sense inverter trip point | %.3f V (VDD/2 = %.3f V) |\n" [dict get $cd vtrip] [expr {$vdd / 2}]]
    set extra {}
    set cpath [expr {$view eq "extracted" ? [file join $dir $n.spice] : ""}]
    if {$cpath ne ""} {
        # the column of the worst discharge bit
        set wd [stg::worst $R discharge]
        set col [expr {$wd eq "" ? 0 : ([dict get $wd word] & ([dict get $p mux] - 1)) * [dict get $p bits] + [dict get $wd bit]}]
        set cc [stg::rbl_cap $p $corner $dir $cpath $col]
        set ca [dict get $cc all]; set cdv [dict get $cc devices]; set cpe [dict get $cc periphery]
        append md [format "| RBL capacitance (%s, every other net held, 0.9 -> 0.5 VDD): total | %.1f fF |\n" [dict get $cc net] [expr {$ca * 1e15}]]
        append md [format "| - extracted wire and coupling, in the cells and outside (total - devices) | %.1f fF (outside the cells: %.1f fF) |\n" [expr {($ca - $cdv) * 1e15}] [expr {[dict get $cc wire_sum] * 1e15}]]
        append md [format "| - %d cells' read-stack devices (drain junction, gate overlap) | %.1f fF |\n" [dict get $cc ncells] [expr {($cdv - $cpe) * 1e15}]]
        append md [format "| - periphery (%d devices: precharge, keeper, sense gate) | %.1f fF |\n" [dict get $cc nperiph] [expr {$cpe * 1e15}]]
        set cl {}
        foreach {nn cv} [dict get $cc couplings] { lappend cl [format "%s %.2f" $nn [expr {$cv * 1e15}]] }
        append md "| largest couplings outside the cells (fF) | [join $cl {, }] |\n"
        foreach lab {trip half} lv [list [dict get $cd vtrip] [expr {$vdd / 2}]] {
            set dt [expr {$ca * [dict get $cd inv_net_$lab]}]
            set dt0 [expr {$ca * [dict get $cd inv_stack_$lab]}]
            append md [format "| C integral dV/I: VDD -> %s (stack only / stack - keeper) | %.0f / %.0f ps |\n" \
                [expr {$lab eq "trip" ? "trip point" : "VDD/2"}] [expr {$dt0 * 1e12}] [expr {$dt * 1e12}]]
            dict set extra est_$lab $dt
        }
        dict set extra c_total $ca; dict set extra c_wire [expr {$ca - $cdv}]; dict set extra c_cells [expr {$cdv - $cpe}]; dict set extra c_periph $cpe
    }
    append md "\n"
    set f [open [file join $dir column.tsv].tmp w]
    dict for {k v} [dict merge $cd $extra] { puts $f "$k\t$v" }
    close $f
    file rename -force [file join $dir column.tsv].tmp [file join $dir column.tsv]
    set f [open [file join $dir summary.md].tmp w]; puts -nonewline $f $md; close $f
    file rename -force [file join $dir summary.md].tmp [file join $dir summary.md]
    puts $md
    puts "stages: wrote [file join $dir stages.tsv], summary.md, column.tsv"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "stages.tcl"} {
    if {[catch {stg::main $::argv} err]} { puts stderr "stages: $err"; exit 1 }
}
