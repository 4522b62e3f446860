# benches/cosim/lib.tcl -- shared by the co-simulation benches (make cosim):
# options, the register-file variant and its datasheet timing, Verilator
# d_cosim builds, the XSPICE bridges, waveform reading.
#
#   cs::form                      -> short | full (from $FORM)
#   cs::variant name              -> loader organisation + rf::params of the variant
#   cs::rf_timing name corner     -> dict period co hold sample (s), from
#                                    datasheets/<name>.md (extracted view)
#   cs::build top files vopts dir -> {so inputs outputs}; 'ngspice -- vlnggen'
#   cs::bridges ...               -> adc_bridge / dac_bridge / d_cosim lines
#   cs::check_log log so          -> fails on "d_cosim failed to load" and
#                                    mismatched port counts
#   cs::dist v thrs, cs::closest ds, cs::latest ts, cs::span xs
#                                 -> the extremes the runs judge and report
set cs_dir [file dirname [file normalize [info script]]]
source [file join $cs_dir .. .. taf cosim.tcl]
source [file join $cs_dir .. .. taf loader.tcl]
source [file join $cs_dir .. rf lib.tcl]
source [file join $cs_dir .. rf readwrite.tcl]
namespace eval cs {}

proc cs::form {} {
    set f [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    if {$f ni {short full}} { error "FORM = '$f' not allowed (one of: short, full)" }
    return $f
}

proc cs::opts {argv defaults} {
    if {[llength $argv] % 2} { error "options must be -name value pairs: '$argv'" }
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { error "unknown option '$k' (allowed: [join [dict keys $defaults] {, }])" }
        dict set o $k $v
    }
    return $o
}

# the variant: loader organisation (address map) and the generator's params
proc cs::variant {name nw} {
    set org [loader::org -variant $name -nw $nw]
    set gp [list name $name words [dict get $org words] bits [dict get $org bits] mux [dict get $org mux]]
    if {[dict exists [rf::defaults] drive]} { lappend gp drive [dict get $org drive] }
    return [list $org [rf::params {*}$gp]]
}

# One figure row of the datasheet's per-corner table, extracted view.
proc cs::ds_row {lines cols figure corner path} {
    foreach l $lines {
        set f [lmap x [split [string trim $l |] |] { string trim $x }]
        if {[lindex $f 0] eq $figure && [lindex $f 1] eq "extracted"} {
            set i [lsearch -exact $cols $corner]
            set v [lindex $f $i]
            if {![string is double -strict $v]} { error "$path: '$figure' at $corner is '$v', not a number" }
            return [expr {$v * 1e-9}]
        }
    }
    error "$path: no row '$figure' (extracted view)"
}

# Read timing of the variant at a corner, from its datasheet: the test clock
# period, the worst clock-to-out and the DOUT hold after CLK (first change),
# extracted view. DOUT of the read at edge k is valid from k*T + t_co until
# (k+1)*T + t_hold (if the next cycle reads); the strobe is put in the middle
# of that window, and must fall inside the cycle (the reader's capture logic).
proc cs::rf_timing {name corner} {
    set path [file join $::cetaf_root datasheets $name.md]
    if {![file exists $path]} { error "no datasheet $path for the read timing of $name (make $name FORM=full writes it)" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set cols ""
    foreach l $lines {
        if {[string match "| figure | view |*" $l]} {
            set cols [lmap x [split [string trim $l |] |] { lindex [string trim $x] 0 }]
            break
        }
    }
    if {[lsearch -exact $cols $corner] < 2} { error "$path: no column for corner '$corner' in the per-corner table" }
    set T    [cs::ds_row $lines $cols "test clock period (ns)" $corner $path]
    set co   [cs::ds_row $lines $cols "read clock-to-out, worst bit and word (ns)" $corner $path]
    set hold [cs::ds_row $lines $cols "DOUT hold after CLK (ns, first change)" $corner $path]
    set ts [expr {($co + $T + $hold) / 2.0}]
    if {$ts <= $co || $ts >= $T} {
        error "$path: sampling point [format %.3f [expr {$ts*1e9}]] ns at $corner is not inside (clock-to-out, period) = ([format %.3f [expr {$co*1e9}]], [format %.3f [expr {$T*1e9}]]) ns"
    }
    return [dict create period $T co $co hold $hold sample $ts source $path]
}

# Verilator build of a d_cosim library (once per folder): returns
# {so inputs outputs}, ports as {name msb lsb} in the shim's order
# (<top>_obj_dir/inputs.h, outputs.h), each at most 32 bits. Built again
# unless the folder's build.stamp names the same sources (their contents,
# md5), parameters, Verilator and ngspice (its vlnggen): a copy of a folder
# built from the same sources (a planted fault's copy of the gate's build)
# is not built again.
proc cs::build {top files vopts dir} {
    set so [file join $dir $top.so]
    set stamp [file join $dir build.stamp]
    set key [list $top $files $vopts [exec verilator --version] [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]]
    foreach f $files { lappend key [lindex [exec md5sum [file join $::cetaf_root $f]] 0] }
    set fresh 0
    if {[file exists $so] && [file exists $stamp]} {
        set fh [open $stamp]; set old [read $fh]; close $fh
        set fresh [expr {[string trim $old] eq $key}]
    }
    if {!$fresh} {
        file delete -force $dir
        file mkdir $dir
        set abs [lmap f $files { file join $::cetaf_root $f }]
        set here [pwd]; cd $dir
        set t0 [clock milliseconds]
        catch {exec ngspice -- vlnggen --build-jobs 1 --top-module $top {*}$vopts {*}$abs >& build.log}
        cd $here
        if {![file exists $so]} { error "cosim: Verilator/vlnggen did not make $so (see [file join $dir build.log])" }
        set fh [open $stamp w]; puts $fh $key; close $fh
        puts "cosim: built $so ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)"
    }
    set ins  [cosim::ports [file join $dir ${top}_obj_dir inputs.h]]
    set outs [cosim::ports [file join $dir ${top}_obj_dir outputs.h]]
    return [list $so $ins $outs]
}

# bus bit nodes of a port list with a prefix: {x 12 0} -> px_12 .. px_0
proc cs::nodes {ports prefix} {
    set l {}
    foreach p $ports {
        lassign $p name msb lsb
        if {$msb == 0 && $lsb == 0} { lappend l $prefix$name; continue }
        for {set b $msb} {$b >= $lsb} {incr b -1} { lappend l $prefix${name}_$b }
    }
    return $l
}

# XSPICE lines: analog -> digital and digital -> analog bridges at one
# threshold (VDD/2: no 'unknown' state, which the Verilator shim would ignore)
proc cs::adc {name ain dout vdd} {
    return "A$name \[[join $ain]\] \[[join $dout]\] adc_$name\n.model adc_$name adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=1e-12 fall_delay=1e-12)\n"
}
proc cs::dac {name din aout vdd tr} {
    return "A$name \[[join $din]\] \[[join $aout]\] dac_$name\n.model dac_$name dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd/2}] t_rise=$tr t_fall=$tr)\n"
}
proc cs::dut {name ins outs so} {
    return "A$name \[[join $ins]\] \[[join $outs]\] cosim_$name\n.model cosim_$name d_cosim(simulation=\"./[file tail $so]\" delay=1e-12)\n"
}

# a d_cosim run must have loaded its library and matched its ports
proc cs::check_log {log what} {
    foreach pat {{d_cosim failed to load} {mismatched XSPICE/co-simulator} {no entry function}} {
        if {[regexp -line "^.*$pat.*\$" $log line]} { error "cosim: $what: $line" }
    }
}

# wrdata file -> dict column -> values (+ time); cols = the saved vector names
proc cs::waves {file cols} { return [rfb::waves $file $cols] }

# value at t (linear interpolation) with a moving start index for sorted queries
proc cs::at {tl vl t idxVar} {
    upvar $idxVar i
    set n [llength $tl]
    if {$i < 1} { set i 1 }
    while {$i < $n - 1 && [lindex $tl $i] < $t} { incr i }
    set t1 [lindex $tl $i]; set t0 [lindex $tl $i-1]
    while {$i > 1 && $t0 > $t} { incr i -1; set t1 [lindex $tl $i]; set t0 [lindex $tl $i-1] }
    set v0 [lindex $vl $i-1]; set v1 [lindex $vl $i]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The closest-to-threshold margin. A sample v is decided against the
# thresholds thrs (DOUT: VDD/2; the tri-level current: +-I/2); its distance is
# to the nearest threshold, the smallest |v - t|. Unsigned: a sample on the
# wrong side is a bit or symbol error, counted by the runs' own checks.
proc cs::dist {v thrs} {
    set m [expr {abs($v - [lindex $thrs 0])}]
    foreach t [lrange $thrs 1 end] { set m [expr {min($m, abs($v - $t))}] }
    return $m
}

# The run's margin: the sample nearest a threshold is the worst, so the
# smallest distance (1e9 when there is no sample).
proc cs::closest {ds} { return [tcl::mathfunc::min 1e9 {*}$ds] }

# The clock-to-out seen in a run: the latest DOUT crossing after CLK (0 when
# none crossed); it must come before the strobe.
proc cs::latest {ts} { return [tcl::mathfunc::max 0 {*}$ts] }

# {smallest largest} of a list, for the ranges the runs report (levels, codes).
proc cs::span {xs} { return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] }

proc cs::write_tsv {path header rows} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f [join $header \t]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $path.tmp $path
}

# the data words of a $readmemh/$writememh file (comments and @addresses skipped)
proc cs::memh {path} {
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {//[^\n]*} $txt "" txt
    set out {}
    foreach w [regexp -all -inline {\S+} $txt] {
        if {[string index $w 0] eq "@"} continue
        if {![regexp {^[0-9a-fA-F]+$} $w]} { error "$path: '$w' is not a hex word" }
        lappend out $w
    }
    return $out
}

# CPU seconds of this process and its waited-for children (ngspice, Verilator,
# the C++ compiler): /proc/self/stat utime stime cutime cstime, in clock ticks
proc cs::cpu {} {
    set f [open /proc/self/stat]; set s [read $f]; close $f
    set rest [lrange [split [string range $s [expr {[string last ")" $s] + 2}] end] " "] 11 14]
    return [expr {([tcl::mathop::+ {*}$rest]) / 100.0}]
}
