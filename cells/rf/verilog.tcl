# cells/rf/verilog.tcl -- writes the Verilog behavioural model of a register
# file, views/<name>/<name>.v, with every timing figure taken from its Liberty
# views (views/<name>/<name>_*.lib, read back with tools/liberty.tcl): none is
# typed in here.
#
#   tclsh cells/rf/verilog.tcl ?-params {..}? ?-dir views/<name>? ?-out file.v?
#   vm::figures p dir  -> dict of the figures the model uses, per corner
#                         (also used by tests/cases/views/spec_consistency.tcl)
#
# Behaviour (that of the circuit, benches/rf/readwrite.tcl):
#  - WE, WADDR, DIN, RE, RADDR are sampled at the rising CLK edge.
#  - write: the addressed word takes DIN (X address or WE: X written).
#  - read: DOUT keeps the old word until T_HOLD after the edge (the fastest
#    CLK->DOUT edge of the Liberty: the circuit's output latch opens and DOUT
#    may glitch from there), is X until T_CQ (the slower edge), then the word.
#  - no read (RE = 0): DOUT holds.
#  - a read and a write of the same word in one cycle: DOUT X (the write lands).
#  - timing-check violations (simulators that run the specify block) corrupt
#    the word written / DOUT.
# Core delays: the slow corner's (as the specify block), or the typical /
# fast corner's with +define+RF_CORNER_TYP / +define+RF_CORNER_FAST.
# All figures at the Liberty's middle CLK slew and middle DOUT load.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval vm {}

# figures of one Liberty file: dict with cq_rise cq_fall (ns, middle slew and
# load), slew load (that point), setup/hold per pin (worst over the CLK slew
# table), mpwh mpwl period
proc vm::lib_figures {path name} {
    set L [lib::parse $path]
    set cell [lib::group $L cell $name]
    set dout [lib::group $cell bus DOUT]
    set t [lib::timing $dout CLK rising_edge]
    set d {}
    foreach {k tb} {cq_rise cell_rise cq_fall cell_fall} {
        set tab [lib::table [lib::group $t $tb]]
        lassign $tab i1 i2
        set s [lindex $i1 [expr {([llength $i1] - 1) / 2}]]
        set l [lindex $i2 [expr {([llength $i2] - 1) / 2}]]
        dict set d $k [lib::lookup $tab $s $l]
        dict set d slew $s; dict set d load $l
    }
    foreach {pin kind} {WE bus WADDR bus DIN bus RE bus RADDR bus} {
        set g [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
        if {$g eq ""} { error "$path: no pin or bus $pin" }
        foreach what {setup hold} {
            set tg [lib::timing $g CLK ${what}_rising]
            set rows {}
            foreach rf {rise_constraint fall_constraint} {
                lappend rows {*}[lindex [lib::table [lib::group $tg $rf]] 2]
            }
            dict set d ${what}_$pin [vm::worst_constraint $rows]
        }
    }
    set clk [lib::group $cell pin CLK]
    set d [dict merge $d [lib::clk_figures $clk]]
    return $d
}

# The worst setup or hold time of a pin over its constraint tables (rows of
# numbers: the CLK-slew table of the rise and the fall constraint): the
# LARGEST. A setup time is how long before CLK the data must be stable, a
# hold time how long after: the larger figure is the stricter one for both,
# negative holds too (-0.05 ns asks more than -0.2 ns). The model's timing
# checks must flag every edge the circuit may miss. "" without a number.
proc vm::worst_constraint {rows} {
    set w ""
    foreach row $rows {
        foreach v $row { if {$w eq "" || $v > $w} { set w $v } }
    }
    return $w
}

# The model's DOUT window from the two CLK->DOUT edges (cell_rise,
# cell_fall): -> {T_HOLD T_CQ}. DOUT keeps the old word until the EARLIER
# edge (T_HOLD, the smallest: the output latch opens there, so a user may
# count on the old word no longer) and shows the new word from the LATER one
# (T_CQ, the largest: every bit has settled only then).
proc vm::dout_window {rise fall} {
    return [list [expr {min($rise, $fall)}] [expr {max($rise, $fall)}]]
}

# dict corner -> figures, from the variant's Liberty files in dir
proc vm::figures {p dir} {
    set n [dict get $p name]
    set out {}
    foreach c {tt ss ff} {
        set path [file join $dir [lv::file_name $n $c]]
        if {![file exists $path]} { error "model: $path missing (make views-lib-$n FORM=full)" }
        dict set out $c [vm::lib_figures $path $n]
    }
    return $out
}

# the Liberty's own four decimals (ns): a figure on a 0.5 ps point, e.g. 3.0625, must not round away
proc vm::ps {x} { return [format %.4f $x] }

proc vm::text {p dir} {
    set n [dict get $p name]
    set ab [dict get $p abits]; set bb [dict get $p bits]; set words [dict get $p words]
    set F [vm::figures $p $dir]
    set S [dict get $F ss]
    set A "\[[expr {$ab - 1}]:0\]"; set D "\[[expr {$bb - 1}]:0\]"
    set L {}
    lappend L "// $n: behavioural model of the CETAF $words x $bb 1W1R register file (IHP SG13G2, 1.2 V)."
    lappend L "// Generated by cells/rf/verilog.tcl from the Liberty views beside it"
    lappend L "// ([lv::file_name $n tt], [lv::file_name $n ss], [lv::file_name $n ff]); do not edit."
    lappend L "// Every timing figure below is read from those files (middle CLK slew [dict get $S slew] ns, DOUT load [dict get $S load] pF;"
    lappend L "// setup/hold: the worst over the CLK-slew table). Specify block: slow corner (1.08 V, 125 C)."
    lappend L "// Behaviour: inputs sampled at the rising CLK edge; write: the addressed word takes DIN; read: DOUT"
    lappend L "// keeps the old word until T_HOLD after the edge, is X until T_CQ, then shows the word; RE = 0: DOUT"
    lappend L "// holds. A read and a write of the same word in one cycle: DOUT X (the word is written)."
    lappend L "// Core delays: slow corner, or +define+RF_CORNER_TYP / +define+RF_CORNER_FAST. Simulators that apply"
    lappend L "// the specify path delays (SDF flows): +define+RF_SPECIFY_DELAYS makes the core delays zero."
    lappend L "`timescale 1ns/1ps"
    lappend L "`celldefine"
    lappend L "module $n ("
    lappend L "`ifdef USE_POWER_PINS"
    lappend L "  inout VDD,"
    lappend L "  inout VSS,"
    lappend L "`endif"
    lappend L "  input CLK,"
    lappend L "  input WE,"
    lappend L "  input $A WADDR,"
    lappend L "  input $D DIN,"
    lappend L "  input RE,"
    lappend L "  input $A RADDR,"
    lappend L "  output $D DOUT"
    lappend L ");"
    set first 1
    foreach {c def} {tt RF_CORNER_TYP ff RF_CORNER_FAST ss ""} {
        set f [dict get $F $c]
        if {$def ne ""} { lappend L "`[expr {$first ? "ifdef" : "elsif"} ] $def" } else { lappend L "`else" }
        set first 0
        lappend L "  // [lv::file_name $n $c]"
        lassign [vm::dout_window [dict get $f cq_rise] [dict get $f cq_fall]] thold tcq
        lappend L "  localparam real T_HOLD = [vm::ps $thold];"
        lappend L "  localparam real T_CQ = [vm::ps $tcq];"
    }
    lappend L "`endif"
    lappend L ""
    lappend L "  reg $D mem \[0:[expr {$words - 1}]\];"
    lappend L "  reg $D dout_r;"
    lappend L "  reg $D rdata;"
    lappend L "  reg wnotify, rnotify;"
    lappend L "  integer i;"
    lappend L "  assign DOUT = dout_r;"
    lappend L ""
    lappend L "`ifdef RF_SPECIFY_DELAYS"
    lappend L "  localparam real D_HOLD = 0.0;"
    lappend L "  localparam real D_CQ = 0.0;"
    lappend L "`else"
    lappend L "  localparam real D_HOLD = T_HOLD;"
    lappend L "  localparam real D_CQ = T_CQ;"
    lappend L "`endif"
    lappend L ""
    lappend L "  always @(posedge CLK) begin"
    lappend L "    // read first: the word read is the one stored before this edge"
    lappend L "    if (RE === 1'b1) begin"
    lappend L "      if (^RADDR === 1'bx) rdata = {$bb\{1'bx\}};"
    lappend L "      else if (WE !== 1'b0 && (^WADDR === 1'bx || WADDR == RADDR)) rdata = {$bb\{1'bx\}};"
    lappend L "      else rdata = mem\[RADDR\];"
    lappend L "      dout_r <= #(D_HOLD) {$bb\{1'bx\}};"
    lappend L "      dout_r <= #(D_CQ) rdata;"
    lappend L "    end else if (RE !== 1'b0) begin"
    lappend L "      dout_r <= #(D_HOLD) {$bb\{1'bx\}};"
    lappend L "    end"
    lappend L "    if (WE === 1'b1) begin"
    lappend L "      if (^WADDR === 1'bx) for (i = 0; i < $words; i = i + 1) mem\[i\] = {$bb\{1'bx\}};"
    lappend L "      else mem\[WADDR\] = DIN;"
    lappend L "    end else if (WE !== 1'b0) begin"
    lappend L "      if (^WADDR === 1'bx) for (i = 0; i < $words; i = i + 1) mem\[i\] = {$bb\{1'bx\}};"
    lappend L "      else mem\[WADDR\] = {$bb\{1'bx\}};"
    lappend L "    end"
    lappend L "  end"
    lappend L ""
    lappend L "  // timing-check violations (simulators that run the specify block)"
    lappend L "  always @(wnotify) begin"
    lappend L "    if (^WADDR === 1'bx) for (i = 0; i < $words; i = i + 1) mem\[i\] = {$bb\{1'bx\}};"
    lappend L "    else mem\[WADDR\] = {$bb\{1'bx\}};"
    lappend L "  end"
    lappend L "  always @(rnotify) dout_r = {$bb\{1'bx\}};"
    lappend L ""
    lappend L "  // slow corner ([lv::file_name $n ss]), ns"
    lappend L "  specify"
    lappend L "    specparam tCQr = [vm::ps [dict get $S cq_rise]];"
    lappend L "    specparam tCQf = [vm::ps [dict get $S cq_fall]];"
    foreach pin {WADDR DIN WE RADDR RE} {
        lappend L "    specparam tSU_$pin = [vm::ps [dict get $S setup_$pin]];"
        lappend L "    specparam tH_$pin = [vm::ps [dict get $S hold_$pin]];"
    }
    lappend L "    specparam tWH = [vm::ps [dict get $S mpwh]];"
    lappend L "    specparam tWL = [vm::ps [dict get $S mpwl]];"
    lappend L "    specparam tPER = [vm::ps [dict get $S period]];"
    lappend L "    (posedge CLK *> (DOUT : DIN)) = (tCQr, tCQf);"
    # the address and data checks only when the port works (&&& WE / RE)
    foreach {pin ref nt} {WADDR "posedge CLK &&& WE" wnotify DIN "posedge CLK &&& WE" wnotify WE "posedge CLK" wnotify
                          RADDR "posedge CLK &&& RE" rnotify RE "posedge CLK" rnotify} {
        lappend L "    \$setuphold($ref, $pin, tSU_$pin, tH_$pin, $nt);"
    }
    lappend L "    \$width(posedge CLK, tWH, 0, wnotify);"
    lappend L "    \$width(negedge CLK, tWL, 0, wnotify);"
    lappend L "    \$period(posedge CLK, tPER, wnotify);"
    lappend L "  endspecify"
    lappend L "endmodule"
    lappend L "`endcelldefine"
    return [join $L \n]\n
}

proc vm::main {argv} {
    set o [param::merge [dict create -params {} -dir "" -out ""] $argv]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $::cetaf_root views $n] }
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $dir $n.v] }
    set txt [vm::text $p $dir]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $out.tmp $out
    puts "wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vm::main $::argv} err]} { puts stderr "verilog: $err"; exit 1 }
}
