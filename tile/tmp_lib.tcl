# tile/tmp_lib.tcl -- TEMPORARY Liberty of a register-file macro for the tile,
# used only while views/<name>/<name>_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib
# do not exist (the real, characterised views come from the Liberty work).
# Written into build/ only, never committed.
#
#   tclsh tile/tmp_lib.tcl -name rf16x16 -dir build/tile/rf16x16/tmp_lib ?-params {name value ..}?
#
# Figures: the extracted-view rows of the committed datasheet
# (datasheets/<name>.md): clock-to-out (worst bit and word), DOUT first change
# (used as the arc's lower bound only in the comment: a single-table Liberty
# cannot carry it), WADDR/DIN/RADDR setup and hold (WE and RE take the WADDR
# and RADDR figures), minimum period (CLK pulse widths = half of it). Input
# capacitance from the gate area on each pin net (ANTENNAGATEAREA of the LEF)
# times 13 fF/um2 (about eps_ox / 2.6 nm): an estimate. Output transition
# 0.2 ns: not measured. Scalar tables. Corners: typ = tt, slow = ss, fast = ff.
source [file join [file dirname [file normalize [info script]]] .. cells rf params.tcl]
source [file join [file dirname [file normalize [info script]]] .. cells rf netlist.tcl]

namespace eval tmplib {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable corners {typ {tt 1.20 27 typ_1p20V_27C} slow {ss 1.08 125 slow_1p08V_125C} fast {ff 1.32 -40 fast_1p32V_m40C}}
}

# the datasheet row 'label' of view 'view' (extracted): dict corner -> value
proc tmplib::row {txt label view cols} {
    foreach line [split $txt \n] {
        set c [lmap x [split $line |] {string trim $x}]
        if {[lindex $c 1] eq $label && ($view eq "" || [lindex $c 2] eq $view)} {
            set d {}
            set i [expr {$view eq "" ? 2 : 3}]
            foreach k $cols { dict set d $k [string trimleft [lindex $c $i] "<= "]; incr i }
            return $d
        }
    }
    error "datasheet: no row '$label' ($view)"
}

proc tmplib::write {name dir prm} {
    variable root; variable corners
    set ds [file join $root datasheets $name.md]
    set lefp [file join $root views $name $name.lef]
    foreach f [list $ds $lefp] { if {![file exists $f]} { error "temporary Liberty of $name needs $f" } }
    set f [open $ds]; set txt [read $f]; close $f
    # timing tables: first the schematic view block, then the extracted one
    set ext [string range $txt [string first "**extracted view**" $txt] end]
    set tco [tmplib::row $txt "read clock-to-out, worst bit and word (ns)" extracted {tt ss ff ffh}]
    set first [tmplib::row $txt "DOUT hold after CLK (ns, first change)" extracted {tt ss ff ffh}]
    set tp {}
    foreach k {"minimum clock period" "WADDR setup" "WADDR hold" "DIN setup" "DIN hold" "RADDR setup" "RADDR hold"} {
        dict set tp $k [tmplib::row $ext $k "" {tt ss ff}]
    }
    set f [open $lefp]; set lef [read $f]; close $f
    set p [rf::params {*}$prm]
    set ab [dict get $p abits]; set nb [dict get $p bits]
    set files {}
    file mkdir $dir
    foreach {corner cd} $corners {
        lassign $cd pc v t sfx
        set out [file join $dir ${name}_$sfx.lib]
        set L {}
        lappend L "/* TEMPORARY Liberty of $name, corner $corner ($pc $v V $t C), written by tile/tmp_lib.tcl"
        lappend L "   from datasheets/$name.md (extracted view) for the tile until views/$name/*.lib exist."
        lappend L "   Scalar figures; input capacitance estimated from gate area; DOUT transition not measured."
        lappend L "   DOUT first change after CLK (hold side, not modelled here): [dict get $first $pc] ns. */"
        lappend L "library (${name}_$sfx) {"
        lappend L "  technology (cmos) ; delay_model : table_lookup ;"
        lappend L "  time_unit : \"1ns\" ; voltage_unit : \"1V\" ; current_unit : \"1uA\" ; pulling_resistance_unit : \"1kohm\" ;"
        lappend L "  leakage_power_unit : \"1nW\" ; capacitive_load_unit (1, pf) ;"
        lappend L "  slew_upper_threshold_pct_rise : 80 ; slew_lower_threshold_pct_rise : 20 ;"
        lappend L "  slew_upper_threshold_pct_fall : 80 ; slew_lower_threshold_pct_fall : 20 ;"
        lappend L "  input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;"
        lappend L "  output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;"
        lappend L "  nom_process : 1 ; nom_voltage : $v ; nom_temperature : $t ;"
        lappend L "  operating_conditions ($sfx) { process : 1 ; voltage : $v ; temperature : $t ; }"
        lappend L "  default_operating_conditions : $sfx ;"
        lappend L "  voltage_map (VDD, $v) ; voltage_map (VSS, 0) ;"
        lappend L "  type (A${ab}) { base_type : array ; data_type : bit ; bit_width : $ab ; bit_from : [expr {$ab - 1}] ; bit_to : 0 ; downto : true ; }"
        lappend L "  type (D${nb}) { base_type : array ; data_type : bit ; bit_width : $nb ; bit_from : [expr {$nb - 1}] ; bit_to : 0 ; downto : true ; }"
        lappend L "  cell ($name) {"
        lappend L "    area : [tmplib::area $lef] ; interface_timing : true ; dont_use : true ; dont_touch : true ;"
        lappend L "    memory () { type : ram ; address_width : $ab ; word_width : $nb ; }"
        lappend L "    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }"
        lappend L "    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }"
        set per [dict get $tp "minimum clock period" $pc]
        lappend L "    pin (CLK) { direction : input ; clock : true ; capacitance : [tmplib::cap $lef CLK] ;"
        lappend L "      related_power_pin : VDD ; related_ground_pin : VSS ;"
        lappend L "      timing () { related_pin : CLK ; timing_type : min_pulse_width ;"
        lappend L "        rise_constraint (scalar) { values (\"[format %.3f [expr {$per / 2.0}]]\") ; }"
        lappend L "        fall_constraint (scalar) { values (\"[format %.3f [expr {$per / 2.0}]]\") ; } }"
        lappend L "    }"
        foreach {pin kind bus} [list WE WADDR "" WADDR WADDR A$ab DIN DIN D$nb RE RADDR "" RADDR RADDR A$ab] {
            set su [dict get $tp "$kind setup" $pc]; set ho [dict get $tp "$kind hold" $pc]
            set c [tmplib::cap $lef [expr {$bus eq "" ? $pin : "$pin\\\[0\\\]"}]]
            lappend L "    [expr {$bus eq "" ? "pin ($pin)" : "bus ($pin)"}] {"
            if {$bus ne ""} { lappend L "      bus_type : $bus ;" }
            lappend L "      direction : input ; capacitance : $c ; related_power_pin : VDD ; related_ground_pin : VSS ;"
            foreach {tt v} [list setup_rising $su hold_rising $ho] {
                lappend L "      timing () { related_pin : CLK ; timing_type : $tt ;"
                lappend L "        rise_constraint (scalar) { values (\"$v\") ; } fall_constraint (scalar) { values (\"$v\") ; } }"
            }
            lappend L "    }"
        }
        set d [dict get $tco $pc]
        lappend L "    bus (DOUT) { bus_type : D$nb ; direction : output ; max_capacitance : 0.1 ;"
        lappend L "      related_power_pin : VDD ; related_ground_pin : VSS ;"
        lappend L "      memory_read () { address : RADDR ; }"
        lappend L "      timing () { related_pin : CLK ; timing_type : rising_edge ;"
        lappend L "        cell_rise (scalar) { values (\"$d\") ; } cell_fall (scalar) { values (\"$d\") ; }"
        lappend L "        rise_transition (scalar) { values (\"0.2\") ; } fall_transition (scalar) { values (\"0.2\") ; } }"
        lappend L "    }"
        lappend L "  }" "}"
        set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
        file rename -force $out.tmp $out
        lappend files $corner $out
    }
    return $files
}

proc tmplib::area {lef} {
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lef -> w h
    return [format %.2f [expr {$w * $h}]]
}

# pF from the pin's gate area in the LEF (13 fF/um2)
proc tmplib::cap {lef pin} {
    if {![regexp "PIN $pin\\s.*?ANTENNAGATEAREA (\\d+\\.\\d+) ;" $lef -> a]} { error "no ANTENNAGATEAREA for $pin in the LEF" }
    return [format %.4f [expr {$a * 0.013}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "tmp_lib.tcl"} {
    set o [dict create -name rf16x16 -dir "" -params {}]
    foreach {k v} $::argv { dict set o $k $v }
    if {[catch {
        foreach {c f} [tmplib::write [dict get $o -name] [dict get $o -dir] [dict get $o -params]] { puts "tmp_lib: $c $f" }
    } err]} { puts stderr "tmp_lib: $err"; exit 1 }
}
