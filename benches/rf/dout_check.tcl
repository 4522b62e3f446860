# benches/rf/dout_check.tcl -- CLK->DOUT of a committed Liberty view against the WORST and the
# BEST bit of the gate's own extracted pattern transient (benches/rf/readwrite.tcl, the check
# <name>-ext-<corner>): a judge that simulates nothing (a minimum written for a maximum must fail).
#
#   tclsh benches/rf/dout_check.tcl -params {..} -corner tt|ss|ff ?-lib FILE? ?-dir FOLDER?
#
# -lib: the Liberty judged (default views/<name>/<name>_<corner>.lib); -dir: the transient's
# records (default build/rf/<name>/readwrite_extracted/<corner>): results.tsv (the bench's
# figures), dout_rw_<corner>.txt (the per-cycle record: which cycles read, the DOUT word
# sampled) and waves_rw_<corner>.txt (the kept waveforms: v(clk), v(dout<b>), i(vdd)).
#
# What is compared. The transient runs at CLK 0.03 ns (20-80 %) and 10 fF on every DOUT bit,
# a grid point of the Liberty's tables (found in the Liberty's own index_1 / index_2; not a
# grid point: cannot judge). For each read cycle of the record, every DOUT bit's LAST 50 %
# crossing in [t(k) - 0.01 T, t(k) + 0.98 T] after the cycle's CLK 50 % rising time t(k)
# (read here from v(clk)), its direction that of the bit's level at the window's end (the
# bench's own definition, re-derived here from the waveforms by this file's own code). Per
# bit, its latest rising and its latest falling edge over the reads; then
#   worst W = the latest bit (the bench's clk_to_out_rise_ns / clk_to_out_fall_ns: the two must
#             agree to 1 ps, else the records are not of one run: cannot judge),
#   best  B = the earliest of the bits' latest edges (the bit a min over bits would give: the
#             analogue of the characterisation's 'ref' figure, where each bit rises once and
#             falls once, if it took its minimum over bits where it takes its maximum).
# Verdict, cell_rise against the rising edges and cell_fall against the falling ones (L: the
# Liberty's entry at the grid point), both terms must hold:
#   (a) |L - W| <= 5 % of W                    (as benches/rf/lib_check.tcl -cq readwrite)
#   (b) f = (L - B) / (W - B) > 0.5            L nearer the worst bit than the best bit
# Why (b): the worst and the best bit lie 2.8-4.8 % apart rising at every corner of rf16x16,
# rf8x32 and rf32x8m2, and 0.8-2.1 % falling (rf32x8m2 at ss and ff: 4.1-4.3 %)
# (reports/views_power_check.md): a Liberty holding the best bit's delay lies inside term (a)'s
# 5 % for cell_rise and cell_fall at every corner, so (a) alone passes a min written for a max
# everywhere. (b) fails it at every corner whatever the spread (f = 0 there). The limit is the
# midpoint: a figure nearer the best bit than the worst is no maximum, and nothing in the
# records singles out another point between the two. The price: where the bits lie close, (b)
# asks the Liberty and the run to agree closely. The committed files lie 0.3-2.0 % below the
# run's worst bit; rf16x16 passes at f = 0.65-0.81, every cell_rise at 0.55-0.81, but rf8x32's
# cell_fall at f = 0.49 / 0.37 / 0.42 (tt / ss / ff) and rf32x8m2's at tt (f = -1.14, below its
# best bit) fail: listed misses, spec/unmet.tsv U51-U54 (a separate characterisation of rf8x32, reported in
# the request 'Every Liberty entry type re-measured by an independent simulation', found rf8x32's cell_fall 1.1-1.2 % faster than simulated at every corner).
# The run's latest falling edge is always a read of word 0 (the pattern's first read), a
# word that the characterisation's 'ref' reads (words A and B) do not contain; the output
# names the word of the worst and the best edge.
# W = B (no spread) leaves (b) undecided: cannot judge, a failure.
# A Liberty with rise and fall exchanged fails (a) (cell_fall lies 10-50 % below cell_rise).
#
# rise_transition / fall_transition: NOT compared. benches/rf/readwrite.tcl records no DOUT
# transition (results.tsv holds the 50 % edges only), and its step (tmax 60 ps at tt, 80 ps
# at ss, 40 ps at ff) is of the order of the transitions themselves (0.05-0.20 ns at the grid
# point): a 20-80 % time read off those samples is no measurement. No measurement is added
# here (spec/unmet.tsv U49).
#
# Exit 0: every term holds; 1: a term fails, or the records or the Liberty cannot be judged
# (a file, a field, a corner or an edge missing or garbled): never a pass without a figure.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval dq {
    variable tol 0.05       ;# term (a): of the worst bit
    variable frac 0.5       ;# term (b): f must exceed this
    variable agree 1e-3     ;# ns: the waveforms' worst against results.tsv's
}

proc dq::rel {path} {
    set r [file normalize $::cetaf_root]/
    set path [file normalize $path]
    return [expr {[string first $r $path] == 0 ? [string range $path [string length $r] end] : $path}]
}
proc dq::slurp {path what} {
    if {![file exists $path]} { error "$what $path missing" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# results.tsv of the transient -> dict of its row of corner c (the fields the judge needs checked)
proc dq::results {path c} {
    dq::slurp $path "the transient's results"
    set rows [spec::read_tsv $path]
    set hdr [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        set d {}
        foreach k $hdr v $r { dict set d $k $v }
        if {![dict exists $d corner] || [dict get $d corner] ne $c} continue
        foreach k {vdd period_ns clk_slew_ns dout_load_pF clk_to_out_rise_ns clk_to_out_fall_ns} {
            if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} {
                error "$path: no number '$k' for corner $c ('[expr {[dict exists $d $k] ? [dict get $d $k] : {}}]')"
            }
        }
        return $d
    }
    error "$path holds no row of corner $c"
}

# dout_rw_<c>.txt -> list of {k re dout raddr} (dout: MSB first, or -)
proc dq::cycles {path bits} {
    set out {}; set n 0
    foreach line [split [dq::slurp $path "the transient's DOUT record"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len != 7} { error "$path: garbled line '$line' (want: k we waddr din re raddr dout)" }
        lassign $line k we wa wd re ra dout
        if {$k != $n || $re ni {0 1} || $we ni {0 1}} { error "$path: garbled line '$line' (cycle $n expected)" }
        if {$dout ne "-" && ![regexp "^\[01x\]{$bits}\$" $dout]} { error "$path: cycle $k: DOUT '$dout' is not $bits bits" }
        lappend out [list $k $re $dout $ra]
        incr n
    }
    if {!$n} { error "$path holds no cycle" }
    return $out
}

# waves_rw_<c>.txt (ngspice wrdata: time value pairs, one pair per vector) -> dict name -> values, time
proc dq::waves {path names} {
    set W {}; foreach nm $names { dict set W $nm {} }
    set t {}; set nn [llength $names]; set ln 0
    foreach line [split [dq::slurp $path "the transient's waveforms"] \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        set fl [regexp -all -inline {\S+} $line]
        if {[llength $fl] != 2 * $nn} { error "$path:$ln: [llength $fl] columns, want [expr {2 * $nn}] ($names)" }
        foreach x $fl { if {![string is double -strict $x]} { error "$path:$ln: '$x' is not a number" } }
        lappend t [lindex $fl 0]
        for {set i 0} {$i < $nn} {incr i} { dict lappend W [lindex $names $i] [lindex $fl [expr {2 * $i + 1}]] }
    }
    if {[llength $t] < 2} { error "$path holds no waveform" }
    dict set W time $t
    return $W
}

# the 50 % rising times of v(clk)
proc dq::clk_edges {tl vl vh} {
    set out {}
    foreach t0 [lrange $tl 0 end-1] t1 [lrange $tl 1 end] v0 [lrange $vl 0 end-1] v1 [lrange $vl 1 end] {
        if {$v0 < $vh && $v1 >= $vh} { lappend out [expr {$t0 + ($vh - $v0) * ($t1 - $t0) / ($v1 - $v0)}] }
    }
    return $out
}

# the last crossing of level v by a waveform in [ta, tb] -> {time final-level-above} or {}
proc dq::last_cross {tl vl v ta tb} {
    set hit {}; set above ""
    set pt ""; set pv ""
    foreach t $tl x $vl {
        if {$t > $tb} break
        if {$pt ne "" && $t >= $ta && (($pv - $v) * ($x - $v) < 0 || ($x == $v && $pv != $v))} {
            set hit [expr {$pt + ($v - $pv) * ($t - $pt) / ($x - $pv)}]
        }
        if {$t >= $ta} { set above [expr {$x > $v}] }
        set pt $t; set pv $x
    }
    if {$hit eq ""} { return {} }
    return [list $hit $above]
}

# The per-bit edges of the transient in folder fd at corner c -> dict
#   rise|fall -> {W wbit B bbit E wword bword} (ns after CLK: worst, its bit, best bit's latest, its
#   bit, the earliest single edge; the words read in the worst and the best bit's latest edge),
#   plus the results row (res) and the count of reads
proc dq::transient {fd c bits} {
    set res [dq::results [file join $fd results.tsv] $c]
    set vdd [dict get $res vdd]; set T [expr {[dict get $res period_ns] * 1e-9}]
    set cyc [dq::cycles [file join $fd dout_rw_$c.txt] $bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [dq::waves [file join $fd waves_rw_$c.txt] $names]
    set tl [dict get $W time]
    set clk [dq::clk_edges $tl [dict get $W clk] [expr {$vdd / 2}]]
    if {[llength $clk] != [llength $cyc]} {
        error "[file join $fd waves_rw_$c.txt]: [llength $clk] CLK rising edges, the DOUT record has [llength $cyc] cycles: not one run"
    }
    set late {}; set word {}; set reads 0; set early {rise "" fall ""}
    foreach cy $cyc tk $clk {
        lassign $cy k re dout ra
        if {!$re || $dout eq "-"} continue
        incr reads
        set ta [expr {$tk - 0.01 * $T}]; set tb [expr {$tk + 0.98 * $T}]
        for {set b 0} {$b < $bits} {incr b} {
            set e [dq::last_cross $tl [dict get $W dout$b] [expr {$vdd / 2}] $ta $tb]
            if {![llength $e]} continue
            lassign $e te up
            set sn [expr {$up ? "rise" : "fall"}]
            set dl [expr {($te - $tk) * 1e9}]
            if {![dict exists $late $sn $b] || $dl > [dict get $late $sn $b]} { dict set late $sn $b $dl; dict set word $sn $b $ra }
            if {[dict get $early $sn] eq "" || $dl < [dict get $early $sn]} { dict set early $sn $dl }
        }
    }
    if {!$reads} { error "the DOUT record of $fd holds no read" }
    set out [dict create res $res reads $reads]
    foreach sn {rise fall} key {clk_to_out_rise_ns clk_to_out_fall_ns} {
        if {![dict exists $late $sn] || [dict size [dict get $late $sn]] < 2} {
            error "fewer than two DOUT bits have a [expr {$sn eq "rise" ? "rising" : "falling"}] edge in the waveforms of $fd: no best bit"
        }
        set wb -1; set bb -1
        dict for {b dl} [dict get $late $sn] {
            if {$wb < 0 || $dl > $w} { set w $dl; set wb $b }
            if {$bb < 0 || $dl < $best} { set best $dl; set bb $b }
        }
        set rec [dict get $res $key]
        if {abs($w - $rec) > $dq::agree} {
            error "the waveforms' latest [expr {$sn eq "rise" ? "rising" : "falling"}] DOUT edge [format %.4f $w] ns (bit $wb) is not results.tsv's $key [format %.4f $rec] ns: the records are not of one run"
        }
        dict set out $sn [list $w $wb $best $bb [dict get $early $sn] [dict get $word $sn $wb] [dict get $word $sn $bb]]
    }
    return $out
}

# the Liberty's CLK->DOUT entries at (slew, load) -> dict cell_rise cell_fall rise_transition fall_transition
proc dq::lib_point {lib n slew load} {
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set cell [lib::group [lib::parse $lib] cell $n]
    set t [lib::timing [lib::group $cell bus DOUT] CLK rising_edge]
    set d {}
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        lassign [lib::table [lib::group $t $tb]] i1 i2 rows
        set si [lsearch -real $i1 $slew]; set li [lsearch -real $i2 $load]
        if {$si < 0 || $li < 0} { error "[file tail $lib] $tb: CLK slew $slew ns / load $load pF is not a grid point (index_1 $i1, index_2 $i2)" }
        # the row as written (lib::table would read digits out of a garbled entry)
        set raw [lindex [lib::complex [lib::group $t $tb] values] $si]
        set v [string trim [lindex [split $raw ,] $li]]
        if {[llength [split $raw ,]] != [llength $i2] || ![string is double -strict $v]} { error "[file tail $lib] $tb: row $si '$raw': entry $li '$v' is not a number" }
        if {[llength $rows] != [llength $i1] || [llength [lindex $rows $si]] != [llength $i2]} {
            error "[file tail $lib] $tb: [llength $rows] rows of [llength [lindex $rows $si]] for an axis of [llength $i1] x [llength $i2]"
        }
        dict set d $tb $v
    }
    return $d
}

# the two terms on one entry -> {ok line}
proc dq::judge {c tb L w wb best bb} {
    variable tol; variable frac
    set dev [expr {($L - $w) / $w}]
    set spread [expr {($w - $best) / $w}]
    set bad {}
    if {abs($dev) > $tol} { lappend bad [format "(a) %+.2f %% from the worst bit, %g %% allowed" [expr {100 * $dev}] [expr {100 * $tol}]] }
    if {$w - $best <= 0} {
        lappend bad "(b) cannot judge: the worst and best bits are equal"
        set f nan
    } else {
        set f [expr {($L - $best) / ($w - $best)}]
        if {!($f > $frac)} { lappend bad [format "(b) f = %.2f: not nearer the worst bit than the best (f > %g required)" $f $frac] }
    }
    if {$f eq "nan"} { set fs "-" } else { set fs [format %.2f $f] }
    set line [format "%-3s %-9s Liberty %.4f ns; transient: worst bit %d %.4f ns, best bit %d %.4f ns (%.2f %% apart); Liberty %+.2f %% from the worst, f = %s" \
        $c $tb $L $wb $w $bb $best [expr {100 * $spread}] [expr {100 * $dev}] $fs]
    return [list [expr {![llength $bad]}] $line [join $bad {; }]]
}

proc dq::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -dir ""]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join [rfb::builddir $p] readwrite_extracted $c] }
    set X [dq::transient $dir $c [dict get $p bits]]
    set res [dict get $X res]
    set slew [dict get $res clk_slew_ns]; set load [dict get $res dout_load_pF]
    set P [dq::lib_point $lib $n $slew $load]
    puts "dout_check: [file tail $lib] against the extracted pattern transient of $n at $c ([dict get $X reads] reads, CLK $slew ns, $load pF; [dq::rel [file join $dir results.tsv]])"
    set bad {}
    foreach tb {cell_rise cell_fall} sn {rise fall} {
        lassign [dict get $X $sn] w wb best bb e ww bw
        lassign [dq::judge $c $tb [dict get $P $tb] $w $wb $best $bb] ok line why
        puts "$line[format {; worst in a read of word %s, best of word %s; earliest single %s edge %.4f ns} $ww $bw [expr {$sn eq "rise" ? "rising" : "falling"}] $e]"
        if {!$ok} { lappend bad "$tb: $why" }
    }
    puts "$c rise_transition / fall_transition (Liberty [dict get $P rise_transition] / [dict get $P fall_transition] ns): not compared, the bench records no DOUT transition (spec/unmet.tsv U49)"
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    puts "dout_check: [file tail $lib] agrees (5 % of the worst bit, nearer the worst bit than the best)"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "dout_check.tcl"} {
    if {[catch {dq::main $::argv} err]} { puts "dout_check: $err"; exit 1 }
}
