# cells/rf/liberty.tcl -- writes the Liberty views of a register file, one per
# corner, from the figures benches/rf/liberty.tcl measured on the extracted
# netlist (build/rf/<name>/liberty/<corner>/*.tsv). Nothing here is a model or
# a typed-in number: a missing measurement is an error.
#
#   tclsh cells/rf/liberty.tcl ?-params {..}? ?-corners "tt ss ff"? ?-dir views/<name>? ?-only all|clk?
#       -> <dir>/<name>_typ_1p20V_27C.lib, <name>_slow_1p08V_125C.lib, <name>_fast_1p32V_m40C.lib
#   -only clk: the committed files of views/<name>/ with only their CLK minimum_period and
#       min_pulse_width replaced by the measurements (and the header's note on their definition)
#   lv::file_name name corner  -> the kit-style file name of a corner
#
# NLDM: CLK->DOUT cell_rise/cell_fall and rise/fall_transition over CLK
# transition x DOUT load; setup/hold of WADDR, DIN, WE, RADDR, RE as 1-D
# tables over the CLK transition (rise_constraint = fall_constraint: every
# trial changes bits both ways, benches/rf/timing.tcl); min_pulse_width and
# minimum_period on CLK; internal power per cycle kind on CLK; pin
# capacitances; cell_leakage_power; memory(), pg_pins, bus types.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
namespace eval lv {
    # corner -> kit label (libs.ref/sg13g2_sram: typ / slow / fast)
    variable label [dict create tt typ ss slow ff fast]
    # constraint tests -> {pin setup|hold}
    variable tests [dict create ws {WADDR setup} wh {WADDR hold} ds {DIN setup} dh {DIN hold} \
        wes {WE setup} weh {WE hold} rs {RADDR setup} rh {RADDR hold} res {RE setup} reh {RE hold}]
}

proc lv::corner_tag {c} {
    variable label
    set cs [spec::read_corners]
    if {![dict exists $label $c]} { error "parameter 'corner' = '$c' not allowed (one of: [join [dict keys $label] {, }])" }
    set v [string map {. p} [format %.2f [dict get $cs $c vdd]]]
    set t [dict get $cs $c temp]
    set t [expr {$t < 0 ? "m[expr {-$t}]" : $t}]
    return "[dict get $label $c]_${v}V_${t}C"
}
proc lv::file_name {name c} { return "${name}_[lv::corner_tag $c].lib" }

proc lv::kv {dir item} {
    set path [file join $dir $item.tsv]
    if {![file exists $path]} { error "liberty: $path missing: run benches/rf/liberty.tcl -what $item (FORM=full) first" }
    set f [open $path]; set txt [read $f]; close $f
    if {![regexp -line {FORM=full} $txt]} { error "liberty: $path is not from the full form (FORM=full)" }
    set d {}
    foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lindex $r 1] }
    return $d
}

# the comment lines on the minimum period and pulse widths (their definition)
proc lv::clk_note {chardir} {
    set d [lv::kv $chardir period]
    return [list "   Minimum period and CLK pulse widths: the shortest at which the 'worst' pattern (tests/cases/rf; the CLK" \
        "   low time: 'worst' then 'clk_low') reads every bit right, DOUT sampled 0.98 T after each rising edge, AND its" \
        "   latest clock-to-out and largest DOUT transition stay within [expr {round([dict get $d arc_tol] * 100)}] % of this file's CLK->DOUT at CLK" \
        "   [dict get $d clk_slew_ns] ns, [dict get $d load_pF] pF; 50 % duty / the other phase a whole bench period; CLK [dict get $d clk_slew_ns] ns (20-80 %, CLK's" \
        "   max_transition), resolution [dict get $d resolution_ns] ns (benches/rf/liberty.tcl items period, mpwh, mpwl)." {*}[lv::terms_note $chardir]]
}
# a line for each item whose trials judged fewer than the four arcs (benches/rf/liberty.tcl -terms)
proc lv::terms_note {chardir} {
    set l {}
    foreach w {period mpwh mpwl} nm {"minimum period" "CLK high time" "CLK low time"} {
        set d [lv::kv $chardir $w]
        if {[dict exists $d arc_terms] && [llength [dict get $d arc_terms]] != 4} {
            set why [expr {[dict exists $d arc_terms_why] ? [dict get $d arc_terms_why] : ""}]
            if {$why eq ""} { error "liberty: the $w record judged only [dict get $d arc_terms] and gives no reason (arc_terms_why)" }
            lappend l "   The $nm judged only [join [dict get $d arc_terms] {, }]: $why."
        }
    }
    return $l
}
# the CLK transition of the minimum period and pulse widths (ns): CLK's max_transition
# (the figures hold up to it); the three items must agree
proc lv::clk_slew {chardir} {
    set s {}
    foreach w {period mpwh mpwl} {
        set d [lv::kv $chardir $w]
        if {![dict exists $d clk_slew_ns]} { error "liberty: $w.tsv has no clk_slew_ns" }
        lappend s [dict get $d clk_slew_ns]
    }
    if {[llength [lsort -unique -real $s]] != 1} { error "liberty: period, mpwh and mpwl were measured at different CLK transitions ($s)" }
    return [lindex $s 0]
}
# -only clk: the minimum period and pulse widths of a committed Liberty file
# replaced by new measurements (their definition changed); every other entry
# and line kept. -> the new text
proc lv::update_clk {txt chardir} {
    foreach w {period mpwh mpwl} {
        set d [lv::kv $chardir $w]
        lassign [dict get $d value] rel v
        if {$rel ne "="} { error "liberty: $w is '$rel $v' (outside the search window): not a figure" }
        set TM($w) [lv::f $v]
    }
    set n 0
    incr n [regsub {(timing_type : min_pulse_width;\s*rise_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \}\s*fall_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \})} $txt "\\1$TM(mpwh)\\2$TM(mpwl)\\3" txt]
    incr n [regsub {(timing_type : minimum_period;\s*rise_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \}\s*fall_constraint \(scalar\) \{ values \(")[-0-9.]+("\); \})} $txt "\\1$TM(period)\\2$TM(period)\\3" txt]
    if {$n != 2} { error "liberty: the CLK min_pulse_width / minimum_period entries were not found ($n of 2 replaced)" }
    if {[regsub {(pin \(CLK\) \{[^\}]*?max_transition : )[0-9.]+;} $txt "\\1[lv::clk_slew $chardir];" txt] != 1} {
        error "liberty: CLK's max_transition was not found"
    }
    set note [join [lv::clk_note $chardir] \n]
    if {[regsub {(\n   Minimum period and CLK pulse widths:[^\n]*\n(?:[^\n]*\n)*?[^\n]*\(benches/rf/liberty.tcl items period, mpwh, mpwl\)\.(?:\n   The [^\n]* judged only [^\n]*)*)} $txt "\n$note" txt] == 0} {
        if {[regsub {( \*/\nlibrary )} $txt "\n$note */\nlibrary " txt] != 1} { error "liberty: no header comment to note the new definition in" }
    }
    return $txt
}

proc lv::q {l} { return "\"[join $l {, }]\"" }
proc lv::f {x} { return [format %.4f $x] }
proc lv::fl {l} { set o {}; foreach x $l { lappend o [lv::f $x] }; return $o }

# the Liberty text of one corner
proc lv::text {p c chardir} {
    variable tests
    set n [dict get $p name]
    set cs [spec::read_corners]
    set vdd [dict get $cs $c vdd]; set temp [dict get $cs $c temp]
    set tag [lv::corner_tag $c]
    set ab [dict get $p abits]; set bb [dict get $p bits]
    set cq [lv::kv $chardir cq]
    set ref [lv::kv $chardir ref]
    set pw [lv::kv $chardir power]
    set caps [lv::kv $chardir caps]
    set slews [dict get $cq slews]; set loads [dict get $cq loads]
    set maxtr [lv::axis_max $slews]
    set T {}
    dict for {t pt} $tests { dict set T $t [lv::kv $chardir $t] }
    set cons_idx [dict get [dict get $T ws] slew_index]
    set cons_slews {}
    foreach i $cons_idx { lappend cons_slews [lindex $slews $i] }
    foreach t [dict keys $tests] {
        if {[dict get [dict get $T $t] slew_index] ne $cons_idx} { error "liberty: $t measured at other CLK slews than ws" }
    }
    foreach w {period mpwh mpwl} {
        set d [lv::kv $chardir $w]
        lassign [dict get $d value] rel v
        if {$rel ne "="} { error "liberty: $w at $c is '$rel $v' (outside the search window): not a figure" }
        set TM($w) $v
    }
    set plan [file join $::cetaf_root build rf $n layout plan.txt]
    if {![file exists $plan]} { error "liberty: $plan missing (make rf-publish)" }
    set f [open $plan]; set txt [read $f]; close $f
    regexp -line {^bbox\t(\S+)\t(\S+)\t(\S+)\t(\S+)} $txt -> x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]

    set L {}
    lappend L "/* $n, $tag: [dict get $p words] x [dict get $p bits] 1W1R register file, IHP SG13G2."
    lappend L "   Generated by cells/rf/liberty.tcl from ngspice runs on the extracted netlist"
    lappend L "   (benches/rf/liberty.tcl, FORM=full; kit corner [dict get $cs $c lib], $vdd V, $temp C)."
    lappend L "   CLK->DOUT: worst bit of words A/B read in turn (every bit moves), bench period [dict get $ref period_ns] ns."
    lappend L "   Setup/hold: bisection over write/read trials, resolution [dict get [dict get $T ws] resolution_ns] ns, data edges"
    lappend L "   [format %.3f [dict get [dict get $T ws] data_slew_ns]] ns (20-80 %); one table over the CLK transition, rise = fall constraint."
    lappend L "   DOUT holds the old word for [format %.3f [dict get $ref dout_hold_ns]] ns after CLK (10 % departure, middle slew/load)."
    lappend L {*}[lv::clk_note $chardir]
    lappend L "   Each bisection trial: a whole transient of the extracted block. */"
    lappend L "library ($n\_$tag) \{"
    lappend L "  technology (cmos);"
    lappend L "  delay_model : table_lookup;"
    lappend L "  comment : \"CETAF register file $n, generated from SPICE (extracted netlist)\";"
    lappend L "  date : \"[clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]\";"
    lappend L "  revision : 1.0;"
    lappend L "  time_unit : \"1ns\";"
    lappend L "  voltage_unit : \"1V\";"
    lappend L "  current_unit : \"1uA\";"
    lappend L "  pulling_resistance_unit : \"1kohm\";"
    lappend L "  leakage_power_unit : \"1nW\";"
    lappend L "  capacitive_load_unit (1, pf);"
    lappend L "  nom_process : 1;"
    lappend L "  nom_temperature : $temp;"
    lappend L "  nom_voltage : $vdd;"
    lappend L "  voltage_map (VDD, $vdd);"
    lappend L "  voltage_map (VSS, 0);"
    lappend L "  operating_conditions ($tag) \{"
    lappend L "    process : 1;"
    lappend L "    temperature : $temp;"
    lappend L "    voltage : $vdd;"
    lappend L "    tree_type : balanced_tree;"
    lappend L "  \}"
    lappend L "  default_operating_conditions : $tag;"
    lappend L "  input_threshold_pct_rise : 50;"
    lappend L "  input_threshold_pct_fall : 50;"
    lappend L "  output_threshold_pct_rise : 50;"
    lappend L "  output_threshold_pct_fall : 50;"
    lappend L "  slew_lower_threshold_pct_rise : 20;"
    lappend L "  slew_upper_threshold_pct_rise : 80;"
    lappend L "  slew_lower_threshold_pct_fall : 20;"
    lappend L "  slew_upper_threshold_pct_fall : 80;"
    lappend L "  slew_derate_from_library : 1;"
    lappend L "  default_max_transition : $maxtr;"
    lappend L "  default_fanout_load : 1;"
    lappend L "  default_input_pin_cap : 0;"
    lappend L "  default_output_pin_cap : 0;"
    lappend L "  default_inout_pin_cap : 0;"
    lappend L "  default_cell_leakage_power : 0;"
    lappend L "  default_leakage_power_density : 0;"
    lappend L "  lu_table_template (${n}_delay) \{"
    lappend L "    variable_1 : input_net_transition;"
    lappend L "    variable_2 : total_output_net_capacitance;"
    lappend L "    index_1 ([lv::q $slews]);"
    lappend L "    index_2 ([lv::q $loads]);"
    lappend L "  \}"
    lappend L "  lu_table_template (${n}_constraint) \{"
    lappend L "    variable_1 : related_pin_transition;"
    lappend L "    index_1 ([lv::q $cons_slews]);"
    lappend L "  \}"
    lappend L "  type (${n}_addr) \{"
    lappend L "    base_type : array;"
    lappend L "    data_type : bit;"
    lappend L "    bit_width : $ab;"
    lappend L "    bit_from : [expr {$ab - 1}];"
    lappend L "    bit_to : 0;"
    lappend L "    downto : true;"
    lappend L "  \}"
    lappend L "  type (${n}_data) \{"
    lappend L "    base_type : array;"
    lappend L "    data_type : bit;"
    lappend L "    bit_width : $bb;"
    lappend L "    bit_from : [expr {$bb - 1}];"
    lappend L "    bit_to : 0;"
    lappend L "    downto : true;"
    lappend L "  \}"
    lappend L "  cell ($n) \{"
    lappend L "    area : [format %.2f $area];"
    lappend L "    interface_timing : true;"
    lappend L "    dont_touch : true;"
    lappend L "    dont_use : true;"
    lappend L "    cell_leakage_power : [format %.4f [dict get $pw leakage_nW]];"
    lappend L "    pg_pin (VDD) \{"
    lappend L "      pg_type : primary_power;"
    lappend L "      voltage_name : VDD;"
    lappend L "    \}"
    lappend L "    pg_pin (VSS) \{"
    lappend L "      pg_type : primary_ground;"
    lappend L "      voltage_name : VSS;"
    lappend L "    \}"
    lappend L "    memory () \{"
    lappend L "      type : ram;"
    lappend L "      address_width : $ab;"
    lappend L "      word_width : $bb;"
    lappend L "    \}"
    # ---- CLK --------------------------------------------------------------
    lappend L "    pin (CLK) \{"
    lappend L "      direction : input;"
    lappend L "      clock : true;"
    lappend L {*}[lv::cap_lines $caps CLK "      "]
    # CLK's max_transition: the CLK transition of the minimum period and pulse widths
    lappend L "      max_transition : [lv::clk_slew $chardir];"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      timing () \{"
    lappend L "        related_pin : \"CLK\";"
    lappend L "        timing_type : min_pulse_width;"
    lappend L "        rise_constraint (scalar) { values (\"[lv::f $TM(mpwh)]\"); }"
    lappend L "        fall_constraint (scalar) { values (\"[lv::f $TM(mpwl)]\"); }"
    lappend L "      \}"
    lappend L "      timing () \{"
    lappend L "        related_pin : \"CLK\";"
    lappend L "        timing_type : minimum_period;"
    lappend L "        rise_constraint (scalar) { values (\"[lv::f $TM(period)]\"); }"
    lappend L "        fall_constraint (scalar) { values (\"[lv::f $TM(period)]\"); }"
    lappend L "      \}"
    # energy of a whole clock cycle of each kind, on the rising edge
    foreach {when key} {"WE & !RE" energy_write_pJ "!WE & RE" energy_read_pJ "WE & RE" energy_both_pJ "!WE & !RE" energy_idle_pJ} {
        lappend L "      internal_power () \{"
        lappend L "        when : \"$when\";"
        lappend L "        rise_power (scalar) { values (\"[lv::f [dict get $pw $key]]\"); }"
        lappend L "        fall_power (scalar) { values (\"0\"); }"
        lappend L "      \}"
    }
    lappend L "    \}"
    # ---- enables and buses -------------------------------------------------
    foreach {pin bus} [list WE "" RE "" WADDR [list ${n}_addr $ab] DIN [list ${n}_data $bb] RADDR [list ${n}_addr $ab]] {
        set su {}; set ho {}
        dict for {t pt} $tests {
            lassign $pt pp kind
            if {$pp ne $pin} continue
            set vals {}
            foreach i $cons_idx { lappend vals [dict get [dict get $T $t] value/$i] }
            if {$kind eq "setup"} { set su $vals } else { set ho $vals }
        }
        if {$bus eq ""} {
            lappend L "    pin ($pin) \{"
            set ind "      "
            lappend L "${ind}direction : input;"
            lappend L {*}[lv::cap_lines $caps $pin $ind]
        } else {
            lassign $bus type w
            lappend L "    bus ($pin) \{"
            set ind "      "
            lappend L "${ind}bus_type : $type;"
            lappend L "${ind}direction : input;"
            set cl {}
            for {set i 0} {$i < $w} {incr i} {
                lappend cl [dict get $caps rise/$pin\[$i\]] [dict get $caps fall/$pin\[$i\]]
            }
            lappend L "${ind}capacitance : [format %.5f [lv::max_cap $cl]];"
            if {$pin eq "DIN"} {
                lappend L "${ind}memory_write () \{"
                lappend L "${ind}  address : WADDR;"
                lappend L "${ind}  clocked_on : \"CLK\";"
                lappend L "${ind}\}"
            }
            for {set i 0} {$i < $w} {incr i} {
                lappend L "${ind}pin ($pin\[$i\]) \{"
                lappend L {*}[lv::cap_lines $caps $pin\[$i\] "${ind}  "]
                lappend L "${ind}\}"
            }
        }
        lappend L "${ind}max_transition : $maxtr;"
        lappend L "${ind}related_power_pin : VDD;"
        lappend L "${ind}related_ground_pin : VSS;"
        foreach kind {setup hold} vals [list $su $ho] {
            lappend L "${ind}timing () \{"
            lappend L "${ind}  related_pin : \"CLK\";"
            lappend L "${ind}  timing_type : ${kind}_rising;"
            foreach rf {rise_constraint fall_constraint} {
                lappend L "${ind}  $rf (${n}_constraint) \{"
                lappend L "${ind}    index_1 ([lv::q $cons_slews]);"
                lappend L "${ind}    values ([lv::q [lv::fl $vals]]);"
                lappend L "${ind}  \}"
            }
            lappend L "${ind}\}"
        }
        lappend L "    \}"
    }
    # ---- DOUT ---------------------------------------------------------------
    lappend L "    bus (DOUT) \{"
    lappend L "      bus_type : ${n}_data;"
    lappend L "      direction : output;"
    lappend L "      max_capacitance : [lv::axis_max $loads];"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      memory_read () \{"
    lappend L "        address : RADDR;"
    lappend L "      \}"
    lappend L "      timing () \{"
    lappend L "        related_pin : \"CLK\";"
    lappend L "        timing_type : rising_edge;"
    lappend L "        timing_sense : non_unate;"
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        lappend L "        $tb (${n}_delay) \{"
        lappend L "          index_1 ([lv::q $slews]);"
        lappend L "          index_2 ([lv::q $loads]);"
        set rows {}
        for {set si 0} {$si < [llength $slews]} {incr si} { lappend rows [lv::q [lv::fl [dict get $cq $tb/$si]]] }
        lappend L "          values ([join $rows ", \\\n                  "]);"
        lappend L "        \}"
    }
    lappend L "      \}"
    lappend L "    \}"
    lappend L "  \}"
    lappend L "\}"
    return [join $L \n]\n
}

# The capacitance a pin or bus states: the LARGEST of its rise and fall
# figures (and of its bits'): STA loads the driving net with it, and a
# smaller figure would make that driver look faster than it is. (lc::caps
# refuses a figure that is not positive.)
proc lv::max_cap {caps} { return [tcl::mathfunc::max {*}$caps] }

# The largest point of a table axis (CLK transition, DOUT load): the
# max_transition and max_capacitance limits state the range the NLDM tables
# cover, the LARGEST point (STA flags a slew or load beyond it; the smallest
# would flag nets inside the tables and allow nothing). Liberty axes are
# ascending, so it is their last point.
proc lv::axis_max {axis} { return [tcl::mathfunc::max {*}$axis] }

proc lv::cap_lines {caps pin ind} {
    set r [dict get $caps rise/$pin]; set f [dict get $caps fall/$pin]
    return [list "${ind}capacitance : [format %.5f [lv::max_cap [list $r $f]]];" \
                 "${ind}rise_capacitance : [format %.5f $r];" \
                 "${ind}fall_capacitance : [format %.5f $f];"]
}

proc lv::main {argv} {
    set o [dict merge [dict create -params {} -corners {tt ss ff} -dir "" -only all] $argv]
    foreach k [dict keys $o] { if {$k ni {-params -corners -dir -only}} { error "unknown option '$k' (allowed: -params, -corners, -dir, -only)" } }
    if {[dict get $o -only] ni {all clk}} { error "option '-only' = '[dict get $o -only]' not allowed (all or clk)" }
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root views $n] }
    # every corner's text first: a missing figure leaves no file written
    set out {}
    foreach c [dict get $o -corners] {
        set chardir [file join $::cetaf_root build rf $n liberty $c]
        if {[dict get $o -only] eq "clk"} {
            set src [file join $::cetaf_root views $n [lv::file_name $n $c]]
            if {![file exists $src]} { error "liberty: $src missing: -only clk updates a committed Liberty file" }
            set f [open $src]; set txt [read $f]; close $f
            dict set out [file join $dir [lv::file_name $n $c]] [lv::update_clk $txt $chardir]
        } else {
            dict set out [file join $dir [lv::file_name $n $c]] [lv::text $p $c $chardir]
        }
    }
    file mkdir $dir
    dict for {path txt} $out {
        set f [open $path.tmp w]; puts -nonewline $f $txt; close $f
        file rename -force $path.tmp $path
        puts "wrote $path"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lv::main $::argv} err]} { puts stderr "liberty: $err"; exit 1 }
}
