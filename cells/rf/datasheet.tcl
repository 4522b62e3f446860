# cells/rf/datasheet.tcl -- writes datasheets/<name>.md (or -out FILE) from the figures the
# benches measured in this build (nothing here is typed in by hand: a figure
# that was not measured is printed as "not measured").
#   tclsh cells/rf/datasheet.tcl ?-params {..}? ?-out FILE?
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools spec_report.tcl]
namespace eval ds {}
# the views section (Liberty per corner, Verilog model): ds::views
source [file join [file dirname [file normalize [info script]]] datasheet_views.tcl]
# rfb::waves: the pattern bench's waveform file (the worst read's plot)
source [file join [file dirname [file normalize [info script]]] .. .. benches rf lib.tcl]

# The run that makes this datasheet: {form commit date}. The commit is the tree's HEAD,
# with "+ uncommitted changes" when tracked files differ from it ("unknown" outside git).
proc ds::run {} {
    set form [expr {[info exists ::env(FORM)] && $::env(FORM) eq "full" ? "full" : "short"}]
    set commit unknown
    if {![catch {exec git -C $::cetaf_root rev-parse --short=7 HEAD 2>/dev/null} h]} {
        set commit $h
        if {![catch {exec git -C $::cetaf_root status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""} {
            append commit " + uncommitted changes"
        }
    }
    return [list $form $commit [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]]
}

# The worst read of the extracted ss pattern run: DOUT against CLK over its cycle, from
# the waveforms the bench kept (build/rf/<name>/readwrite_extracted/ss/waves_rw_ss.txt)
# and the CLK edge of the read it took for the clock-to-out (results.tsv worst_clk_ns).
# Writes <name>_worst_read.png beside the datasheet -> markdown lines (a line saying
# why when the run, its waveforms or its worst read's edge are missing).
proc ds::worst_read {p out runtxt} {
    set n [dict get $p name]
    set dir [file join $::cetaf_root build rf $n readwrite_extracted ss]
    set L {}
    lappend L "## Worst read at ss, extracted: DOUT against CLK"
    set res [ds::results [file join $dir results.tsv]]
    set wv [file join $dir waves_rw_ss.txt]
    set why ""
    if {![dict exists $res ss]} {
        set why "the extracted ss pattern run did not run in this build"
    } elseif {![file exists $wv]} {
        set why "its waveforms ($wv) are not kept"
    } elseif {![dict exists $res ss worst_clk_ns] || ![string is double -strict [dict get $res ss worst_clk_ns]]} {
        set why "its results name no CLK edge of the worst read (worst_clk_ns: a run of benches/rf/readwrite.tcl before 2026-12-19)"
    }
    if {$why ne ""} {
        lappend L "*Not plotted: $why.*"
        lappend L ""
        return $L
    }
    set d [dict get $res ss]
    set bits [dict get $p bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves $wv $names]
    set tk [expr {[dict get $d worst_clk_ns] * 1e-9}]
    set T [expr {[dict get $d period_ns] * 1e-9}]
    set cq [dict get $d clk_to_out_ns]
    set wb [dict get $d worst_bit]
    # the read's cycle: a quarter period before its CLK edge to the next edge
    set ta [expr {$tk - 0.25 * $T}]; set tb [expr {$tk + $T}]
    set X {}; set Y {}
    foreach nm $names { dict set Y $nm {} }
    set tl [dict get $W time]
    set i0 [lsearch -sorted -real -bisect $tl $ta]
    if {$i0 < 0} { set i0 0 }
    for {set i $i0} {$i < [llength $tl]} {incr i} {
        set t [lindex $tl $i]
        if {$t > $tb} break
        lappend X [expr {($t - $tk) * 1e9}]
        foreach nm $names { dict lappend Y $nm [lindex [dict get $W $nm] $i] }
    }
    if {[llength $X] < 10} { error "datasheet: the ss waveforms hold [llength $X] points in the worst read's cycle ($wv)" }
    set vdd [dict get $d vdd]
    set S {}
    for {set b 0} {$b < $bits} {incr b} {
        if {$b == $wb} continue
        lappend S [list "" "#c8c8c8" $X [dict get $Y dout$b]]
    }
    lappend S [list "CLK" "#000000" $X [dict get $Y clk]]
    lappend S [list "DOUT\[$wb\] (worst)" "#b2182b" $X [dict get $Y dout$wb]]
    set x0 [expr {-0.25 * $T * 1e9}]; set x1 [expr {$T * 1e9}]
    set xt {}
    for {set x [expr {ceil($x0)}]} {$x <= $x1 + 1e-9} {set x [expr {$x + 1}]} { lappend xt [format %g $x] }
    set png [file join [file dirname $out] ${n}_worst_read.png]
    plot::png $png -cols 1 -w 760 -h 340 -panels [list \
        [dict create title "$n extracted ss: read of word [dict get $d worst_word], clock-to-out [format %.3f $cq] ns (DOUT\[$wb\])" \
            xlabel "time from the CLK edge (ns)" ylabel "V" xr [list $x0 $x1] yr [list 0 [expr {max(1.2, ceil($vdd * 10) / 10.0)}]] \
            xticks $xt yticks {0 0.3 0.6 0.9 1.2} series $S \
            vlines [list [list 0 "#000000"] [list $cq "#b2182b"] [list [expr {0.98 * $T * 1e9}] "#888888"]]]]
    lappend L "The read that set the extracted ss clock-to-out of this run ([format %.3f $cq] ns: word [dict get $d worst_word], DOUT\[$wb\],"
    lappend L "the last 50 % crossing after the CLK edge at [format %.3f [dict get $d worst_clk_ns]] ns of the transient), from the pattern bench's own"
    lappend L "waveforms (\`benches/rf/readwrite.tcl\`, [dict get $d note]; period [format %.1f [dict get $d period_ns]] ns, DOUT load"
    lappend L "[format %g [expr {[dict get $d dout_load_pF] * 1e3}]] fF, CLK edge [format %g [dict get $d clk_slew_ns]] ns 20-80 %). Dashed: the CLK edge (50 %), the clock-to-out,"
    lappend L "and the moment the bench samples DOUT (0.98 T). The other DOUT bits in grey. Run: $runtxt."
    lappend L ""
    lappend L "!\[DOUT against CLK, worst read at ss, extracted\]([file tail $png])"
    lappend L ""
    return $L
}

# The floor plan the layout step wrote (rflay::floor_read) -> markdown
# lines: each kind of region, its boxes' area and its share of the block
proc ds::floor_table {dir} {
    if {[catch {rflay::floor_read $dir} F]} { return [list "- Floor plan: not drawn ($F)."] }
    set plan [ds::tsv [file join $dir plan.txt]]
    lassign [lindex $plan 0] - x0 y0 x1 y1
    set A [expr {($x1 - $x0) * ($y1 - $y0)}]
    set area {}; set nb {}; set lab {}
    foreach r $F {
        lassign $r k lb a b c d
        dict set lab $k $lb
        dict incr nb $k
        if {![dict exists $area $k]} { dict set area $k 0.0 }
        dict set area $k [expr {[dict get $area $k] + ($c - $a) * ($d - $b)}]
    }
    set L {}
    lappend L "| region (picture number) | boxes | area (um2) | share of the block |"
    lappend L "|---|---|---|---|"
    set i 0
    dict for {k lb} $lab {
        incr i
        lappend L [format "| %d %s | %d | %.0f | %.1f %% |" $i $lb [dict get $nb $k] [dict get $area $k] [expr {100.0 * [dict get $area $k] / $A}]]
    }
    return $L
}

proc ds::tsv {path} {
    if {![file exists $path]} { return {} }
    return [spec::read_tsv $path]
}

# results.tsv of a bench folder -> dict corner -> dict of figures
proc ds::results {path} {
    set out {}
    if {![file exists $path]} { return $out }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set hdr {}; set note ""
    foreach l $lines {
        if {[string index $l 0] eq "#"} { set note [string trim [string range $l 1 end]]; continue }
        set fl [split $l \t]
        if {![llength $hdr]} { set hdr $fl; continue }
        set d {}
        foreach k $hdr v $fl { dict set d $k $v }
        dict set d note $note
        dict set out [dict get $d corner] $d
    }
    return $out
}

# the extracted view's timing from the Liberty characterisation (FORM=full,
# build/rf/<name>/liberty/<corner>/<item>.tsv) -> markdown lines, or {} when
# any figure of any corner is missing
proc ds::char_timing {b} {
    set items [dict create period "minimum clock period" mpwh "minimum CLK high" mpwl "minimum CLK low" \
        ws "WADDR setup" wh "WADDR hold" ds "DIN setup" dh "DIN hold" wes "WE setup" weh "WE hold" \
        rs "RADDR setup" rh "RADDR hold" res "RE setup" reh "RE hold"]
    set V {}; set slews ""; set res ""
    foreach c {tt ss ff} {
        foreach w [dict keys $items] {
            set path [file join $b liberty $c $w.tsv]
            if {![file exists $path]} { return {} }
            set f [open $path]; set txt [read $f]; close $f
            if {![string match "*FORM=full*" $txt]} { return {} }
            set d {}
            foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lindex $r 1] }
            set res [dict get $d resolution_ns]
            if {[dict exists $d value]} {
                lassign [dict get $d value] rel v
                dict set V $w $c "[expr {$rel eq "=" ? "" : "$rel "}][format %.3f $v]"
            } else {
                set vals {}
                foreach i [dict get $d slew_index] { lappend vals [format %.3f [dict get $d value/$i]] }
                dict set V $w $c [join $vals " / "]
                set slews [dict get $d slew_index]
            }
        }
    }
    set ax {}
    foreach r [ds::tsv [file join $b liberty tt cq.tsv]] { if {[lindex $r 0] eq "slews"} { set ax [lindex $r 1] } }
    if {![llength $ax]} { return {} }
    set sl [lmap i $slews {lindex $ax $i}]
    set L {}
    lappend L "**extracted view** (ns; resolution $res ns; from the Liberty characterisation, \`benches/rf/liberty.tcl\` FORM=full:"
    lappend L "period and pulse widths at a 0.12 ns CLK edge (CLK's max_transition) with every CLK->DOUT arc within 5 % of the"
    lappend L "Liberty's, setup/hold at CLK slews [join $sl { / }] ns (20-80 %), data edges 0.03 ns)"
    lappend L ""
    lappend L "| parameter | tt 1.20 V 27 C | ss 1.08 V 125 C | ff 1.32 V -40 C |"
    lappend L "|---|---|---|---|"
    dict for {w nm} $items {
        lappend L "| $nm | [dict get $V $w tt] | [dict get $V $w ss] | [dict get $V $w ff] |"
    }
    lappend L ""
    return $L
}

proc ds::fmt {d key f} {
    if {![dict exists $d $key]} { return "not measured" }
    return [format $f [dict get $d $key]]
}

proc ds::main {argv} {
    set o [dict merge [dict create -params {} -out ""] $argv]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set root $::cetaf_root
    set b [file join $root build rf $n]
    set corners [spec::read_corners]
    set spec [spec::read_spec [file join $root spec spec.tsv] $corners]
    set meas [spec::read_meas [file join $root build spec meas]]
    # one results.tsv per corner (make runs the corners in parallel)
    foreach v {schematic extracted} {
        set R($v) {}
        foreach path [lsort [glob -nocomplain [file join $b readwrite_$v * results.tsv]]] {
            set R($v) [dict merge $R($v) [ds::results $path]]
        }
        # leakage-only corners (ffh) come from the DC operating point of
        # another corner's end state (benches/rf/readwrite.tcl leak_extra)
        dict for {c d} $R($v) {
            if {![dict exists $d leak_extra_pA]} continue
            dict for {lc lv} [dict get $d leak_extra_pA] {
                dict set R($v) $lc [dict create corner $lc leak_per_bit_pA $lv \
                    note "" ileak_uA [expr {$lv * [dict get $p words] * [dict get $p bits] * 1e-6}]]
            }
        }
    }
    set L {}
    lappend L "# $n: [dict get $p words] x [dict get $p bits] 1W1R register file (IHP SG13G2, 1.2 V)"
    lappend L ""
    lassign [ds::run] form commit date
    set runtxt "\`make $n[expr {$form eq "full" ? " FORM=full" : ""}]\` (FORM=$form), commit $commit, $date"
    lappend L "Generated by \`cells/rf/datasheet.tcl\` from the figures of the last \`make $n\` run"
    lappend L "($date). Every number below comes from a bench that ran;"
    lappend L "a figure that was not measured in that run says so."
    lappend L ""
    lappend L "Run: $runtxt. The Liberty figures are those of the committed \`views/$n/\` (their own run is named in each file's header)."
    lappend L ""
    lappend L "## Function"
    lappend L "- One write port and one independent read port, synchronous to \`CLK\` (rising edge)."
    lappend L "- **Write:** \`WE\`, \`WADDR\` and \`DIN\` are captured at the rising edge; the word is written while \`CLK\` is high."
    lappend L "- **Read:** \`RE\` and \`RADDR\` are captured at the rising edge; \`DOUT\` is valid one clock-to-out after the edge and is"
    lappend L "  held (output latch) until the next read. Between the edge and the clock-to-out \`DOUT\` may change more than once"
    lappend L "  (the latch is transparent while the read bitline resolves): sample it no earlier than the clock-to-out."
    lappend L "  The output latch opens with \`CLK\` high and closes a few gate delays after \`CLK\` falls, so the high phase must"
    lappend L "  cover most of the clock-to-out: with a 50 % duty cycle the minimum period is about twice the clock-to-out"
    lappend L "  (see Timing). The benches run at 3.0 ns (tt), 5.0 ns (ss) and 2.0 ns (ff); ffh is a leakage corner only"
    lappend L "  (DC operating point of the state the ff transient left)."
    lappend L "- Both ports may work in the same cycle on different words. A read and a write of the **same** word in the same"
    lappend L "  cycle return an undefined value (the written word itself is correct)."
    lappend L "- Circuit: input latches (closed while \`CLK\` is high, reopened only after the word lines are off), 2-bit"
    lappend L "  predecoders with the clocked enable in group 0, NAND word-line drivers (read on the left, write on the right),"
    lappend L "  differential write-bitline drivers, a clocked read-bitline precharge with a weak keeper, a sense inverter and"
    lappend L "  a jam output latch. All transistor level, \`sg13_lv_nmos\`/\`sg13_lv_pmos\` only; the bitcell is the project's"
    lappend L "  8T cell (cells/bitcell)."
    lappend L ""
    lappend L "## Pins"
    lappend L "| pin | direction | function |"
    lappend L "|---|---|---|"
    set ab [expr {[dict get $p abits] - 1}]; set bb [expr {[dict get $p bits] - 1}]
    foreach {pn dir fn} [list CLK in "clock, rising edge active" WE in "write enable (captured at the rising edge)" \
        "WADDR\[$ab:0\]" in "write word address" "DIN\[$bb:0\]" in "write data" RE in "read enable (captured at the rising edge)" \
        "RADDR\[$ab:0\]" in "read word address" "DOUT\[$bb:0\]" out "read data, held until the next read" \
        VDD supply "1.2 V (1.08 .. 1.32 V)" VSS supply "ground"] {
        lappend L "| \`$pn\` | $dir | $fn |"
    }
    lappend L ""
    lappend L "Pins are Metal4 stubs (0.2 x 0.85 um) centred on the ORFS ihp-sg13g2 Metal4 tracks (0.42 um pitch): \`DOUT\` on"
    lappend L "the top edge, the inputs on the bottom edge. \`VDD\`/\`VSS\` are vertical Metal4 stripes over the Metal3 straps at the"
    lappend L "left and right edges (tied to every Metal1 rail). LEF: \`views/$n/$n.lef\` (\`make lef\`)."
    lappend L ""

    # ---- timing -------------------------------------------------------------
    lappend L "## Timing"
    lappend L "Setup: latest change of the input before the rising \`CLK\` edge (50 %) that still works; hold: earliest change"
    lappend L "after it (negative = the change may come before the edge). Bisection over full transient write/read trials"
    lappend L "(\`benches/rf/timing.tcl\`). Minimum period and CLK pulse widths: the shortest at which the 'worst' pattern (the CLK"
    lappend L "low time: 'worst' then 'clk_low') reads every bit right AND its latest clock-to-out and largest DOUT transition stay"
    lappend L "within 5 % of the Liberty's CLK->DOUT, with CLK at 0.12 ns (20-80 %), the largest CLK transition the Liberty allows"
    lappend L "(the schematic view, which has no Liberty: within 5 % of the same pattern's at the bench period)."
    lappend L ""
    set names [dict create period "minimum clock period" ws "WADDR setup" wh "WADDR hold" ds "DIN setup" dh "DIN hold" rs "RADDR setup" rh "RADDR hold"]
    # the extracted view's figures come from the Liberty characterisation (the
    # same bisection, benches/rf/liberty.tcl) when it ran: nothing is simulated twice
    set CH [ds::char_timing $b]
    foreach view {schematic extracted} {
        set T {}
        foreach c {tt ss ff} {
            foreach r [ds::tsv [file join $b timing_$view timing_$c.tsv]] {
                lassign $r cc what rel val tp res
                dict set T $what $c "[expr {$rel eq "=" ? "" : "$rel "}]$val"
                dict set T res $res
            }
        }
        if {$view eq "extracted" && [llength $CH]} {
            lappend L {*}$CH
            continue
        }
        if {![dict size $T]} {
            lappend L "*$view view: not characterised in this run (\`make rf-timing\`, part of \`make $n FORM=full\`).*"
            lappend L ""
            continue
        }
        lappend L "**$view view** (ns; resolution [dict get $T res] ns)"
        lappend L ""
        lappend L "| parameter | tt 1.20 V 27 C | ss 1.08 V 125 C | ff 1.32 V -40 C |"
        lappend L "|---|---|---|---|"
        dict for {k nm} $names {
            set row "| $nm |"
            foreach c {tt ss ff} {
                append row " [expr {[dict exists $T $k $c] ? [dict get $T $k $c] : "not measured"}] |"
            }
            lappend L $row
        }
        lappend L ""
    }

    # ---- figures per corner and view ------------------------------------------------
    lappend L "## Figures per corner, before and after layout"
    lappend L "Pattern test, clock-to-out, energies and leakage: \`benches/rf/readwrite.tcl\` (one transient per corner and view;"
    lappend L "the extracted view is the full [dict get $p words]x[dict get $p bits] netlist extracted from the layout with parasitic capacitance). DOUT load"
    set tm {}
    foreach view {schematic extracted} { dict for {c d} $R($view) { if {[dict exists $d tmax_ps]} { lappend tm [dict get $d tmax_ps] } } }
    set tm [lsort -unique -integer $tm]
    lappend L "10 fF, input edges 50 ps, step 20 ps, [expr {[llength $tm] ? "[join $tm { / }] ps" : "40 ps"}] maximum (40 ps in the full form; the short form takes 60 ps at tt and 80 ps at ss)."
    lappend L ""
    lappend L "| figure | view | tt | ss | ff | ffh (1.32 V 125 C) |"
    lappend L "|---|---|---|---|---|---|"
    foreach {key nm f} {period_ns "test clock period (ns)" %.2f clk_to_out_ns "read clock-to-out, worst bit and word (ns)" %.3f \
                        dout_hold_ns "DOUT hold after CLK (ns, first change)" %.3f \
                        bit_errors "pattern bit errors" %d bits_compared "bits compared" %d \
                        leak_per_bit_pA "standby leakage per bit (pA, block / bits)" %.1f ileak_uA "standby current, block (uA)" %.4f \
                        e_write_fJ "energy per write cycle (fJ)" %.0f e_read_fJ "energy per read cycle (fJ)" %.0f} {
        foreach view {schematic extracted} {
            set row "| $nm | $view |"
            foreach c {tt ss ff ffh} {
                set d [expr {[dict exists $R($view) $c] ? [dict get $R($view) $c] : {}}]
                append row " [ds::fmt $d $key $f] |"
            }
            lappend L $row
        }
    }
    set notes {}
    foreach view {schematic extracted} {
        foreach c {tt ss ff ffh} {
            if {[dict exists $R($view) $c note]} { lappend notes [dict get $R($view) $c note] }
        }
    }
    lappend L ""
    lappend L "[string toupper [join [lsort -unique $notes] {; }] 0 0] (files in tests/cases/rf/, written by tests/cases/rf/gen_patterns.tcl)."
    lappend L "The energies are those of a whole clock cycle with one write (no read) or one read (no write), including the"
    lappend L "clock and latches. Leakage: DC operating point of the whole block (periphery included) in the state the"
    lappend L "pattern left, clock low, ports idle."
    lappend L ""

    # ---- the worst read at ss ----------------------------------------------------------
    lappend L {*}[ds::worst_read $p [expr {[dict get $o -out] ne "" ? [dict get $o -out] : [file join $root datasheets $n.md]}] $runtxt]

    # ---- spec rows -----------------------------------------------------------------
    lappend L "## Specification rows"
    lappend L "| id | parameter | view | corner | measured | limit | brief | status |"
    lappend L "|---|---|---|---|---|---|---|---|"
    foreach row $spec {
        if {[dict get $row block] ne $n} continue
        foreach v [dict get $row views] {
            foreach c [dict get $row vc $v] {
                set key [list $n [dict get $row parameter] $v $c]
                set cv [expr {$c eq "-" ? "" : [dict get $corners $c vdd]}]
                lassign [spec::verdict [dict get $row op] [dict get $row limit] [expr {[dict exists $meas $key] ? [dict get $meas $key] : {}}] $cv] val st
                lappend L "| [dict get $row id] | [dict get $row parameter] | $v | $c | [expr {$val eq "" ? "missing" : "$val [dict get $row unit]"}] | [spec::limit_text [dict get $row op] [dict get $row limit]] | [dict get $row brief] | $st |"
            }
        }
    }
    lappend L ""

    # ---- views (Liberty, Verilog) ---------------------------------------------------
    lappend L {*}[ds::views $p [expr {[dict get $o -out] ne "" ? [dict get $o -out] : [file join $root datasheets $n.md]}]]

    # ---- layout -----------------------------------------------------------------------
    lappend L "## Layout"
    set plan [ds::tsv [file join $b layout plan.txt]]
    set drc [ds::tsv [file join $b layout signoff_drc.tsv]]
    set lvs [ds::tsv [file join $b layout signoff_lvs.tsv]]
    if {[llength $plan]} {
        lassign [lindex $plan 0] - x0 y0 x1 y1
        set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
        set nb [expr {[dict get $p words] * [dict get $p bits]}]
        lassign [bitcell::pitch {*}[dict get $p cell]] bw bh
        lappend L [format "- Block bounding box %.2f x %.2f um = %.0f um2, **%.2f um2 per bit** (array alone %.2f um2 per bit: bitcell %.3f x %.3f um)." \
            $w $h [expr {$w * $h}] [expr {$w * $h / $nb}] [expr {$bw * $bh}] $bw $bh]
    } else {
        lappend L "- Layout not built in this run."
    }
    if {[llength $drc] > 1} {
        lassign [lindex $drc 1] - mg kl
        lappend L "- DRC: kit KLayout deck (\`--antenna --no_density\`) $kl errors, Magic drc(full) $mg errors, whole block."
    }
    if {[llength $lvs] > 1} {
        lappend L "- LVS (netgen, whole block, pins and sizes): [lindex $lvs 1 1]."
    }
    lappend L "- Floor plan: read word-line drivers left of the array, write drivers right; read column circuits (precharge,"
    lappend L "  keeper, sense, output latch) above, write column circuits (data latch, bitline drivers) below, then the"
    lappend L "  predecoders, clock generation and input latches. Rows of transistors between Metal1 rails; Metal2 inside the"
    lappend L "  rows, Metal3 between them and to the pins; Metal4 for the pin stubs and the supply stripes; Metal5 and up free."
    if {[dict get $p mux] > 1} {
        set m [dict get $p mux]
        lappend L "- Column mux $m: the $m columns of a bit are interleaved (physical column = bit * $m + bank), so a bit's"
        lappend L "  write driver and output latch span its $m columns. The write bitlines of a bit are shared by its columns"
        lappend L "  (one driver); each bank has its own write word line per row (the cell rows carry $m write word-line"
        lappend L "  tracks on Metal3, a bank's cells strap their access gates to their own track, \`cells/bitcell/wwl.tcl\`),"
        lappend L "  so a write opens only the addressed bank's cells. The read word line is shared: every column has its own"
        lappend L "  read bitline, precharge and sense inverter, and the output latch takes the addressed bank's."
    }
    lappend L ""
    lappend L "Floor plan: the regions as the generator placed them (\`cells/rf/layout.tcl\` rflay::floor, written with the layout"
    lappend L "as \`floorplan.tsv\`), drawn over the GDS (KLayout, the kit's layer colours, \`cells/rf/flow.tcl png\`). Run: $runtxt."
    lappend L ""
    lappend L {*}[ds::floor_table [file join $b layout]]
    lappend L ""
    lappend L "!\[layout with its floor plan\]($n.png)"
    lappend L ""
    lappend L "## Limits of this version"
    lappend L "- The generator takes words, bits and mux (\`cells/rf/params.tcl\`); the schematic supports mux 1, 2 and 4, the"
    lappend L "  layout mux [::join [rflay::muxes] { and }] only (a clear error otherwise)."
    lappend L "- DOUT is not glitch-free during the clock-to-out window (see Function)."
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $root datasheets $n.md] }
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts $f [join $L \n]
    close $f
    file rename -force $out.tmp $out
    puts "wrote $out"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} {
    if {[catch {ds::main $::argv} err]} { puts stderr "datasheet: $err"; exit 1 }
}
