# cells/rf/datasheet_views.tcl -- the datasheet section on the views of a
# register file (Liberty per corner, Verilog model), sourced by
# cells/rf/datasheet.tcl: ds::views p out -> markdown lines (and a PNG beside out).
# Figures are read back from the Liberty files (tools/liberty.tcl) and from
# the characterisation and model-check results in build/; nothing typed in.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
source [file join $::cetaf_root taf plot.tcl]

proc ds::kv {path} {
    set d {}
    if {![file exists $path]} { return $d }
    foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lindex $r 1] }
    return $d
}

# the Liberty of a corner -> dict of figures (empty if the file is missing)
proc ds::libfig {p c} {
    set n [dict get $p name]
    set path [file join $::cetaf_root views $n [lv::file_name $n $c]]
    if {![file exists $path]} { return {} }
    set L [lib::parse $path]
    set cell [lib::group $L cell $n]
    set d [dict create path $path leak_nW [lib::attr $cell cell_leakage_power] area [lib::attr $cell area]]
    set t [lib::timing [lib::group $cell bus DOUT] CLK rising_edge]
    foreach tb {cell_rise cell_fall rise_transition fall_transition} { dict set d $tb [lib::table [lib::group $t $tb]] }
    foreach pin {WE WADDR DIN RE RADDR} {
        set g [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
        dict set d cap_$pin [lib::attr $g capacitance]
        foreach k {setup hold} {
            lassign [lib::table [lib::group [lib::timing $g CLK ${k}_rising] rise_constraint]] i1 - rows
            dict set d ${k}_$pin [lindex $rows 0]
            dict set d cons_slews $i1
        }
    }
    set clk [lib::group $cell pin CLK]
    dict set d cap_CLK [list [lib::attr $clk rise_capacitance] [lib::attr $clk fall_capacitance]]
    set d [dict merge $d [lib::clk_figures $clk]]
    foreach ip [lib::groups $clk internal_power] {
        dict set d "E [lib::attr $ip when]" [lindex [lib::table [lib::group $ip rise_power]] 2 0 0]
    }
    return $d
}

# The range of a list of figures -> {smallest largest}: the best and the
# worst entry of a CLK->DOUT table (the datasheet's "over the table" row: a
# delay's worst is its LARGEST), the top of the plot's delay axis.
proc ds::range {l} {
    return [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
}
# The Liberty's figure set against the pattern test's worst clock-to-out
# (the latest DOUT edge of either direction): the SLOWER of the Liberty's
# CLK->DOUT rise and fall at that point, the LARGER.
proc ds::slower {rise fall} { return [expr {max($rise, $fall)}] }

proc ds::views {p out} {
    set n [dict get $p name]
    set b [file join $::cetaf_root build rf $n]
    set cn [dict create tt "typ 1.20 V 27 C" ss "slow 1.08 V 125 C" ff "fast 1.32 V -40 C"]
    set F {}
    foreach c {tt ss ff} { dict set F $c [ds::libfig $p $c] }
    set L {}
    lappend L "## Views: Liberty per corner and Verilog model"
    if {![llength [dict get $F tt]] || ![llength [dict get $F ss]] || ![llength [dict get $F ff]]} {
        lappend L "*Not characterised: views/$n/ has no Liberty of every corner (\`make views-$n FORM=full\`).*"
        lappend L ""
        return $L
    }
    set files {}
    foreach c {tt ss ff} { lappend files "\`views/$n/[lv::file_name $n $c]\`" }
    lappend L "- Liberty (NLDM): [join $files {, }]; written by \`cells/rf/liberty.tcl\` from ngspice runs on the"
    lappend L "  **extracted** netlist (\`benches/rf/liberty.tcl\`, \`make views-$n FORM=full\`). Delays CLK 50 % to DOUT 50 %,"
    lappend L "  transitions 20-80 % (as the kit's standard cells). OpenSTA reads each file without a warning (\`views-sta\`)."
    lappend L "- Verilog: \`views/$n/$n.v\` (\`cells/rf/verilog.tcl\`), behavioural, every timing number read from the Liberty files."
    lappend L "  DOUT keeps the old word until the faster CLK->DOUT edge, is X until the slower one, then shows the word:"
    lappend L "  the output latch opens at the first and the read bitline resolves at the second (see Function)."
    set ref [ds::kv [file join $b liberty ss ref.tsv]]
    set cq [ds::kv [file join $b liberty ss cq.tsv]]
    lassign [dict get $F tt cell_rise] slews loads
    set ms [lindex $slews [expr {([llength $slews] - 1) / 2}]]
    set ml [lindex $loads [expr {([llength $loads] - 1) / 2}]]
    set csl [dict get $F tt cons_slews]
    lappend L "- CLK->DOUT tables: [llength $slews] CLK slews ([join $slews {, }] ns) x [llength $loads] loads ([join $loads {, }] pF)."
    lappend L "  Words A/B read in turn, every DOUT bit moving against its neighbours (the slowest coupling case of the pattern"
    lappend L "  test); worst bit. One transient per slew puts a different load on each DOUT bit; an entry is the worst bit at"
    lappend L "  the middle load plus the mean shift of the bits that carried that load (the load acts on the output driver,"
    lappend L "  the same in every column)[expr {[dict exists $cq cq_resid_ps] ? "; the largest spread of that shift between bits was [dict get $cq cq_resid_ps] ps (slow corner)" : ""}]."
    lappend L "- Setup/hold: one table over the CLK transition ([join $csl {, }] ns), data edges [expr {[dict exists [ds::kv [file join $b liberty ss ws.tsv]] data_slew_ns] ? [format %.3f [dict get [ds::kv [file join $b liberty ss ws.tsv]] data_slew_ns]] : "?"}] ns (20-80 %);"
    lappend L "  bisection of full write/read trials on the extracted netlist (\`benches/rf/timing.tcl\`), resolution"
    lappend L "  [expr {[dict exists [ds::kv [file join $b liberty ss ws.tsv]] resolution_ns] ? [dict get [ds::kv [file join $b liberty ss ws.tsv]] resolution_ns] : "?"}] ns. Every trial changes the bits both ways, so rise and fall constraint are the same figure. A table"
    lappend L "  over the CLK slew because the input latches close from the CLK pin itself (a NOR gate whose threshold is not"
    lappend L "  at 50 %): a slower CLK edge moves setup and hold; two points, because each is a bisection of ~8 transients"
    lappend L "  of the whole extracted block. The data pins' own slew is not an axis (not characterised)."
    lappend L ""
    lappend L "### Timing, power and pins per corner (from the Liberty files)"
    lappend L "| figure | [dict get $cn tt] | [dict get $cn ss] | [dict get $cn ff] |"
    lappend L "|---|---|---|---|"
    set row "| CLK->DOUT rise / fall (ns, CLK $ms ns, $ml pF) |"
    foreach c {tt ss ff} {
        append row [format " %.3f / %.3f |" [lib::lookup [dict get $F $c cell_rise] $ms $ml] [lib::lookup [dict get $F $c cell_fall] $ms $ml]]
    }
    lappend L $row
    set row "| CLK->DOUT over the table, rise (ns) |"
    foreach c {tt ss ff} {
        append row [format " %.3f .. %.3f |" {*}[ds::range [concat {*}[lindex [dict get $F $c cell_rise] 2]]]]
    }
    lappend L $row
    set row "| DOUT transition rise / fall (ns, same point) |"
    foreach c {tt ss ff} {
        append row [format " %.3f / %.3f |" [lib::lookup [dict get $F $c rise_transition] $ms $ml] [lib::lookup [dict get $F $c fall_transition] $ms $ml]]
    }
    lappend L $row
    set row "| DOUT keeps the old word for (ns, 10 % departure) |"
    foreach c {tt ss ff} {
        set r [ds::kv [file join $b liberty $c ref.tsv]]
        append row [expr {[dict exists $r dout_hold_ns] ? [format " %.3f |" [dict get $r dout_hold_ns]] : " not measured |"}]
    }
    lappend L $row
    foreach pin {WADDR DIN WE RADDR RE} {
        foreach k {setup hold} {
            set row "| $pin $k (ns, CLK [join $csl { / }] ns) |"
            foreach c {tt ss ff} { append row " [join [lmap v [dict get $F $c ${k}_$pin] {format %.3f $v}] { / }] |" }
            lappend L $row
        }
    }
    foreach {k nm} {period "minimum period (ns, 50 % duty)" mpwh "minimum CLK high (ns)" mpwl "minimum CLK low (ns)"} {
        set row "| $nm |"
        foreach c {tt ss ff} { append row [format " %.3f |" [dict get $F $c $k]] }
        lappend L $row
    }
    set row "| CLK capacitance rise / fall (fF) |"
    foreach c {tt ss ff} { lassign [dict get $F $c cap_CLK] r f; append row [format " %.1f / %.1f |" [expr {$r * 1e3}] [expr {$f * 1e3}]] }
    lappend L $row
    foreach pin {WE RE WADDR RADDR DIN} {
        set row "| $pin capacitance (fF, largest bit) |"
        foreach c {tt ss ff} { append row [format " %.2f |" [expr {[dict get $F $c cap_$pin] * 1e3}]] }
        lappend L $row
    }
    set row "| standby leakage (nW; block) |"
    foreach c {tt ss ff} { append row [format " %.1f |" [dict get $F $c leak_nW]] }
    lappend L $row
    foreach {w nm} {"WE & !RE" "energy of a write cycle (pJ)" "!WE & RE" "energy of a read cycle (pJ)" "WE & RE" "energy of a read + write cycle (pJ)" "!WE & !RE" "energy of an idle clock cycle (pJ)"} {
        set row "| $nm |"
        foreach c {tt ss ff} { append row [format " %.3f |" [dict get $F $c "E $w"]] }
        lappend L $row
    }
    lappend L ""
    lappend L "Energies: VDD energy of a whole clock cycle (clock, latches, decoders, array), every bit of the word flipping"
    lappend L "(write) or every DOUT moving (read), with the DOUT loads' own C V^2 taken out (the Liberty's internal power per"
    lappend L "rising CLK edge, per \`when\` of WE/RE). Leakage: DC operating point of the whole block in a stored state."
    lappend L ""
    # ---- the tables ---------------------------------------------------------
    lappend L "### CLK->DOUT, rise / fall (ns): rows CLK transition (ns), columns DOUT load (pF)"
    foreach c {tt ss ff} {
        lappend L ""
        lappend L "**[dict get $cn $c]**"
        lappend L ""
        lappend L "| CLK \\ load | [join $loads { | }] |"
        lappend L "|---[string repeat {|---} [llength $loads]]|"
        lassign [dict get $F $c cell_rise] - - rr
        lassign [dict get $F $c cell_fall] - - ff
        set i 0
        foreach s $slews {
            set row "| $s |"
            foreach r [lindex $rr $i] f [lindex $ff $i] { append row [format " %.3f / %.3f |" $r $f] }
            lappend L $row
            incr i
        }
    }
    lappend L ""
    # ---- against the benches -----------------------------------------------
    lappend L "### Liberty against the transient benches"
    lappend L "Pattern test (\`benches/rf/readwrite.tcl\`, extracted, every pattern word and bit, DOUT load 10 fF, CLK and"
    lappend L "data edges 50 ps 0-100 % = 0.03 ns 20-80 %): its worst clock-to-out (last 50 % crossing) against the Liberty's"
    lappend L "slower edge at CLK 0.03 ns, 0.01 pF."
    lappend L ""
    lappend L "| corner | pattern test (ns) | Liberty (ns) | Liberty - test |"
    lappend L "|---|---|---|---|"
    foreach c {tt ss ff} {
        set res [file join $b readwrite_extracted $c results.tsv]
        set d [ds::results $res]
        set lv [ds::slower [lib::lookup [dict get $F $c cell_rise] 0.03 0.01] [lib::lookup [dict get $F $c cell_fall] 0.03 0.01]]
        if {[dict exists $d $c clk_to_out_ns]} {
            set tv [dict get $d $c clk_to_out_ns]
            lappend L [format "| %s | %.3f (%s) | %.3f | %+.1f %% |" $c $tv [dict get $d $c note] $lv [expr {($lv - $tv) / $tv * 100}]]
        } else {
            lappend L [format "| %s | not run in this build | %.3f | |" $c $lv]
        }
    }
    lappend L ""
    # datasheet timing bench (benches/rf/timing.tcl, CLK edge 0.03 ns) against the Liberty interpolated there
    set have 0
    set rows {}
    foreach c {tt ss ff} {
        set tf [file join $b timing_extracted timing_$c.tsv]
        if {![file exists $tf]} continue
        foreach r [spec::read_tsv $tf] {
            lassign $r cc what rel val
            set map [dict create ws {WADDR setup} wh {WADDR hold} ds {DIN setup} dh {DIN hold} rs {RADDR setup} rh {RADDR hold}]
            if {![dict exists $map $what] || $rel ne "="} continue
            lassign [dict get $map $what] pin k
            set tab [list [dict get $F $c cons_slews] {} [list [dict get $F $c ${k}_$pin]]]
            lappend rows [format "| %s | %s %s | %.3f | %.3f |" $c $pin $k $val [lib::lookup $tab 0.03]]
            incr have
        }
    }
    if {$have} {
        lappend L "Setup/hold from the datasheet timing bench (\`benches/rf/timing.tcl\`, same trials, CLK edge 0.03 ns, its own"
        lappend L "resolution) against the Liberty table interpolated at 0.03 ns:"
        lappend L ""
        lappend L "| corner | figure | timing bench (ns) | Liberty (ns) |"
        lappend L "|---|---|---|---|"
        lappend L {*}$rows
        lappend L ""
    }
    set mcs [file join $b model_check summary.tsv]
    if {[file exists $mcs]} {
        lappend L "Verilog model against the transistor level (\`benches/rf/model_check.tcl\`): the pattern test's stimulus fed to"
        lappend L "\`views/$n/$n.v\` with the record's corner's core delays, DOUT sampled at the same moments (t + 0.98 T):"
        lappend L ""
        lappend L "| corner | simulator | read cycles | bits differing |"
        lappend L "|---|---|---|---|"
        foreach r [spec::read_tsv $mcs] { lassign $r c sim nr nb; lappend L "| $c | $sim | $nr | $nb |" }
        lappend L ""
    }
    # ---- plot ----------------------------------------------------------------
    set png [file join [file dirname $out] ${n}_views.png]
    # rise dark, fall light
    set cols [dict create tt {"#1f4e9c" "#7fb2e5"} ss {"#b2182b" "#f4a582"} ff {"#1a7837" "#a6dba0"}]
    set s1 {}; set s2 {}
    # the delay axis from 0 to the largest entry of every table plotted
    set ally 0
    set si [expr {([llength $slews] - 1) / 2}]; set li [expr {([llength $loads] - 1) / 2}]
    foreach c {tt ss ff} {
        foreach tb {cell_rise cell_fall} tag {rise fall} col [dict get $cols $c] {
            lassign [dict get $F $c $tb] - - rows
            set ys [lindex $rows $si]
            lappend ally {*}[concat {*}$rows]
            lappend s1 [list "$c $tag" $col [lmap l $loads {expr {$l * 1e3}}] $ys]
            lappend s2 [list "$c $tag" $col $slews [lmap r $rows {lindex $r $li}]]
        }
    }
    set ymax [lindex [ds::range $ally] 1]
    set yr [list 0 [expr {ceil($ymax * 2) / 2.0}]]
    set yt {}
    for {set y 0} {$y <= [lindex $yr 1] + 1e-9} {set y [expr {$y + 0.5}]} { lappend yt [format %g $y] }
    plot::png $png -cols 2 -w 460 -h 300 -panels [list \
        [dict create title "CLK->DOUT vs DOUT load (CLK [lindex $slews $si] ns)" xlabel "load (fF)" ylabel "delay (ns)" \
            xr [list 0 [expr {[lindex $loads end] * 1e3}]] yr $yr xticks [lmap l $loads {format %g [expr {$l * 1e3}]}] yticks $yt series $s1] \
        [dict create title "CLK->DOUT vs CLK slew ([expr {[lindex $loads $li] * 1e3}] fF)" xlabel "CLK transition 20-80 % (ns)" ylabel "delay (ns)" \
            xr [list 0 [lindex $slews end]] yr $yr xticks {0 0.1 0.2 0.3 0.4 0.5} yticks $yt series $s2]]
    lappend L "!\[CLK->DOUT against load and CLK slew, rise and fall, per corner\]([file tail $png])"
    lappend L ""
    lappend L "Limits of the views: the data pins' setup/hold are for [expr {[dict exists [ds::kv [file join $b liberty ss ws.tsv]] data_slew_ns] ? [format %.3f [dict get [ds::kv [file join $b liberty ss ws.tsv]] data_slew_ns]] : "?"}] ns data edges only; CLK->DOUT is the worst of"
    lappend L "two words (A/B, every address bit different), not of every word (the pattern-test row above shows the gap);"
    lappend L "one Liberty per corner (no OCV derates)."
    lappend L ""
    return $L
}
