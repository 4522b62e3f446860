# cells/rf/lef_flow.tcl -- LEF view of one register-file variant (make lef-one).
#
#   tclsh cells/rf/lef_flow.tcl -name rf16x16 ?-fault pin_moved|pin_offgrid?
#   tclsh cells/rf/lef_flow.tcl -list        the variant names (spec/variants.tsv)
#
# 1. the variant's parameters: spec/variants.tsv when it exists (columns
#    'words bits mux drive', optional 'name' and header line), else rf16x16;
# 2. the layout (cells/rf/flow.tcl layout) unless build/rf/<name>/layout holds
#    a GDS and extracted netlist newer than every generator source;
# 3. views/<name>/<name>.lef (cells/rf/lef.tcl);
# 4. the LEF against the GDS (cells/rf/lef_check.py: pins on labels of their
#    net, on the track grid, minimum area, SIZE = boundary, OBS coverage);
# 5. OpenROAD reads tech LEF + cell LEF + this LEF: no warning or error, the
#    master is a BLOCK with every pin.
# -fault: the planted fault of cells/rf/lef.tcl written to build/lef/fault/;
# then steps 4-5 must FAIL, and this script exits 0 only if they did.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval lefflow {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
}

# default name of a variant (preamble: rf<words>x<bits>, m<mux> if mux>1, d<drive> if drive>1)
proc lefflow::vname {words bits mux drive} {
    set n rf${words}x${bits}
    if {$mux > 1} { append n m$mux }
    if {$drive > 1} { append n d$drive }
    return $n
}

# variants: dict name -> generator parameters
proc lefflow::variants {} {
    variable root
    set f [file join $root spec variants.tsv]
    set d [dict create rf16x16 {}]
    if {![file exists $f]} { return $d }
    set d {}
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set cols {words bits mux drive}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # tab-separated columns (free text allowed), else white space
        set w [expr {[string first \t $line] >= 0 ? [lmap x [split $line \t] {string trim $x}] : [regexp -all -inline {\S+} $line]}]
        if {"words" in $w} { set cols $w; continue }
        set v [dict create mux 1 drive 1]
        if {[llength $w] == [llength $cols]} {
            foreach c $cols x $w { dict set v $c $x }
        } elseif {![string is double [lindex $w 0]]} {
            dict set v name [lindex $w 0]
            foreach c {words bits mux drive} x [lrange $w 1 end] { if {$x ne ""} { dict set v $c $x } }
        } else {
            foreach c {words bits mux drive} x $w { if {$x ne ""} { dict set v $c $x } }
        }
        foreach k {words bits} { if {![dict exists $v $k]} { error "spec/variants.tsv: line '$line' has no '$k'" } }
        set n [expr {[dict exists $v name] ? [dict get $v name] : [lefflow::vname [dict get $v words] [dict get $v bits] [dict get $v mux] [dict get $v drive]]}]
        set prm [list name $n words [dict get $v words] bits [dict get $v bits] mux [dict get $v mux]]
        # read drive only once the generator knows it
        if {[dict exists [rf::defaults] drive]} { lappend prm drive [dict get $v drive] } \
            elseif {[dict get $v drive] != 1} { error "variant $n: read drive [dict get $v drive] is not a parameter of cells/rf/params.tcl yet" }
        dict set d $n $prm
    }
    return $d
}

proc lefflow::run {args} {
    # exec with the output shown; returns {rc output}
    set rc [catch {exec {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}

proc lefflow::main {argv} {
    variable root; variable py; variable flow
    set o [dict create -name rf16x16 -fault none -list 0]
    if {$argv eq "-list"} { puts [join [dict keys [lefflow::variants]] " "]; return }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: -name, -fault, -list)" }
        dict set o $k $v
    }
    set vs [lefflow::variants]
    set n [dict get $o -name]
    if {![dict exists $vs $n]} { error "parameter 'RF_NAME' = '$n' is not a variant (allowed: [join [dict keys $vs] {, }])" }
    set prm [dict get $vs $n]
    set p [rf::params {*}$prm]
    set fault [dict get $o -fault]
    set t0 [clock milliseconds]
    # 2. layout, when missing or older than the generator
    set ld [file join $root build rf $n layout]
    set gds [file join $ld $n.gds]
    set ext [file join $ld $n.lvs.spice]
    set src [concat [glob [file join $root cells rf *.tcl]] [glob [file join $root cells bitcell *.tcl]]]
    set newest 0
    foreach s $src {
        if {[file tail $s] in {lef.tcl lef_flow.tcl datasheet.tcl}} continue
        set newest [expr {max($newest, [file mtime $s])}]
    }
    if {![file exists $gds] || ![file exists $ext] || [file mtime $gds] < $newest} {
        puts "lef: layout of $n missing or older than cells/rf, cells/bitcell: building it"
        lassign [lefflow::run tclsh [file join $root cells rf flow.tcl] layout -params $prm] rc out
        puts $out
        if {$rc} { error "layout of $n failed" }
    }
    # 3. LEF
    set out [expr {$fault eq "none" ? [file join $root views $n $n.lef] : [file join $root build lef fault $n.$fault.lef]}]
    lassign [lefflow::run tclsh [file join $root cells rf lef.tcl] -params $prm -out $out -fault $fault -ext $ext] rc txt
    puts $txt
    if {$rc} { error "LEF writer failed" }
    # 4. LEF against the GDS
    lassign [lefflow::run $py [file join $root cells rf lef_check.py] $out $gds [join [rf::pins $p] " "]] rc4 txt
    puts $txt
    # 5. OpenROAD reads it and places it on the pin grid in every orientation
    #    the LEF allows: no warning, no error (MPL-0002: pins off the tracks),
    #    the macro left where it was put
    set plat [file join $flow platforms ihp-sg13g2]
    set od [file join $root build lef $n]
    file mkdir $od
    set fh [open $out]; set lt [read $fh]; close $fh
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lt -> W H
    regexp {origin x a multiple of (\S+) um, y a multiple of (\S+) um} $lt -> gx gy
    if {![regexp {keeping the pins on tracks: ([A-Z0-9 ]+)\.} $lt -> orients]} { error "$out states no orientations" }
    set px [format %.3f [expr {100 * $gx}]]; set py [format %.3f [expr {100 * $gy}]]
    set dw [expr {int(($px + $W + 50) * 1000)}]; set dh [expr {int(($py + $H + 50) * 1000)}]
    set sc [file join $od read_place.tcl]
    set f [open $sc w]
    puts $f "# generated by cells/rf/lef_flow.tcl"
    puts $f "read_lef [file join $plat lef sg13g2_tech.lef]"
    puts $f "read_lef [file join $plat lef sg13g2_stdcell.lef]"
    puts $f "read_lef $out"
    puts $f "set db \[ord::get_db\]"
    puts $f "set m \[\$db findMaster $n\]"
    puts $f "puts \"master \[\$m getName\] \[\$m getType\] \[expr {\[\$m getWidth\] / 1000.0}\] x \[expr {\[\$m getHeight\] / 1000.0}\] um, \[llength \[\$m getMTerms\]\] pins\""
    puts $f "set block \[odb::dbBlock_create \[odb::dbChip_create \$db \[\$db getTech\]\] top\]"
    puts $f "set inst \[odb::dbInst_create \$block \$m u_rf\]"
    puts $f "\$block setDieArea \[odb::new_Rect 0 0 $dw $dh\]"
    puts $f "\$block setCoreArea \[odb::new_Rect 0 0 $dw $dh\]"
    puts $f "source [file join $plat make_tracks.tcl]"
    puts $f "foreach o {$orients} {"
    puts $f "    \$inst setPlacementStatus NONE"
    puts $f "    place_macro -macro_name u_rf -location {$px $py} -orientation \$o"
    puts $f "    puts \"placed \$o at \[\$inst getLocation\]\""
    puts $f "}"
    close $f
    lassign [lefflow::run openroad -no_init -no_splash -exit $sc] rc5 txt
    set bad [regexp -all -line -inline {.*(?:ERROR|WARNING|Error).*} $txt]
    set npin [llength [lsort -unique [rf::pins $p]]]
    if {![regexp "master $n BLOCK \[0-9.\]+ x \[0-9.\]+ um, $npin pins" $txt]} {
        lappend bad "master $n not read as a BLOCK with $npin pins"
    }
    set loc "[expr {int(round($px * 1000))}] [expr {int(round($py * 1000))}]"
    foreach o $orients {
        if {![regexp "placed $o at $loc" $txt]} { lappend bad "placed $o not at ($px, $py): [regexp -inline -line "placed $o at .*" $txt]" }
    }
    if {$rc5 || [llength $bad]} {
        set rc5 1
        puts "lef: OpenROAD FAIL with $out: [join $bad {; }]"
    } else {
        puts "lef: OpenROAD [lindex [regexp -inline -line {master .*} $txt] 0]; place_macro at ($px, $py) on the grid in $orients: kept there, no MPL-0002 (no warning, no error)"
    }
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$fault ne "none"} {
        if {$rc4 || $rc5} {
            set by {}
            if {$rc4} { lappend by "the LEF-vs-GDS check" }
            if {$rc5} { lappend by "OpenROAD" }
            puts "lef: planted fault '$fault' CAUGHT by [join $by { and }] ($dt s)"
            return
        }
        error "planted fault '$fault' NOT caught"
    }
    if {$rc4 || $rc5} { error "$n: LEF check failed" }
    puts "lef: $n done ($dt s)"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lef_flow.tcl"} {
    if {[catch {lefflow::main $::argv} err]} {
        puts stderr "lef: $err"
        exit 1
    }
}
